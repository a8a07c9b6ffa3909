import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model.compose import (FrontEnd, OutputStage, OutputTransfer, distortion, input_noise, output_noise,  # noqa: E402
                           sine_response, unity_gain_error)
from model.measure import (Curve, MeasureError, dynamic_range_db, harmonics, rms_noise, thd_db,  # noqa: E402
                           worst_difference)
from model.raw import RawError, read_raw  # noqa: E402

VECTORS = ["time", "v(inp)", "v(out)", "i(vmeter)", "i(vsupply)"]


# distortion

def sine(cycles=3, points=3000, second=0.0, third=0.0, phase=0.0):
    angle = 2 * np.pi * cycles * np.arange(points) / points
    return 0.9 + 0.5 * (np.sin(angle) + second * np.sin(2 * angle + phase) + third * np.sin(3 * angle))


def test_thd_of_known_harmonics():
    expected = 20 * np.log10(np.hypot(0.01, 0.003))
    assert thd_db(sine(second=0.01, third=0.003), 3) == pytest.approx(expected, abs=0.01)
    assert thd_db(sine(second=0.01, third=0.003, phase=1.0), 3) == pytest.approx(expected, abs=0.01)


def test_thd_of_one_harmonic_alone():
    assert thd_db(sine(second=0.02), 3) == pytest.approx(20 * np.log10(0.02), abs=0.01)
    assert thd_db(sine(third=0.001), 3) == pytest.approx(-60.0, abs=0.01)


def test_thd_of_pure_sine():
    assert thd_db(sine(), 3) < -200


def test_thd_needs_resolvable_harmonics():
    with pytest.raises(MeasureError):
        thd_db(sine(cycles=3, points=40), 3, count=10)


# offset curve and the unity-gain error

class LinearLoad:
    """I_needed = slope (Vout - mid), so the error has a closed form."""

    def __init__(self, slope, mid):
        self.slope, self.mid = slope, mid

    def needed(self, vout):
        return self.slope * (np.asarray(vout) - self.mid)


def front_end(order):
    level = np.array([0.1, 0.5, 0.9, 1.3, 1.7])
    offset = np.array([-30e-6, 12e-6, 40e-6, -5e-6, 90e-6])
    gm = np.array([-1.0e-6, -1.1e-6, -0.9e-6, -1.2e-6, -1.05e-6])
    return FrontEnd({"level": level[order], "offset": offset[order], "gm": gm[order]})


def test_error_is_the_same_for_either_order_of_input():
    vin = np.linspace(0.1, 1.7, 33)
    load = LinearLoad(2e-9, 0.9)
    rising = unity_gain_error(vin, front_end([0, 1, 2, 3, 4]), load)
    falling = unity_gain_error(vin, front_end([4, 3, 2, 1, 0]), load)
    shuffled = unity_gain_error(vin, front_end([2, 0, 4, 1, 3]), load)
    assert np.array_equal(rising, falling)
    assert np.array_equal(rising, shuffled)

    reference = np.zeros_like(vin)
    assert worst_difference(vin, rising, reference) == worst_difference(vin[::-1], falling[::-1], reference)
    assert worst_difference(vin, rising, reference)[1] == pytest.approx(0.1)


def test_error_matches_its_closed_form():
    vin = np.array([0.1, 0.5, 0.9, 1.3, 1.7])
    end = front_end([0, 1, 2, 3, 4])
    load = LinearLoad(2e-9, 0.9)
    offset, gm = end.offset(vin), end.gm(vin)
    # e = offset + k (Vin - e - mid) / gm, solved for e
    expected = (offset + load.slope * (vin - 0.9) / gm) / (1 + load.slope / gm)
    assert unity_gain_error(vin, end, load, iterations=40) == pytest.approx(expected, abs=1e-12)
    assert expected[0] > 0 > expected[-1]


def test_curve_refuses_a_repeated_input_and_a_point_outside():
    with pytest.raises(MeasureError):
        Curve([0.1, 0.5, 0.5], [1, 2, 3])
    with pytest.raises(MeasureError):
        Curve([0.1, 0.5], [1, 2])(0.6)


# noise integration

FREQUENCY = np.logspace(0, 5, 101)


def test_flat_noise():
    assert rms_noise(FREQUENCY, np.full_like(FREQUENCY, 1e-6), 10, 1000) == pytest.approx(1e-6 * np.sqrt(990), rel=1e-9)


def test_flicker_noise():
    density = 2e-6 / np.sqrt(FREQUENCY)
    assert rms_noise(FREQUENCY, density, 10, 1000) == pytest.approx(2e-6 * np.sqrt(np.log(100)), rel=1e-9)


def test_band_edges_between_points():
    density = np.full_like(FREQUENCY, 1e-6)
    assert rms_noise(FREQUENCY, density, 12.3, 987.0) == pytest.approx(1e-6 * np.sqrt(987.0 - 12.3), rel=1e-9)


def test_noise_outside_the_spectrum():
    with pytest.raises(MeasureError):
        rms_noise(FREQUENCY[25:], np.full(76, 1e-6), 10, 1000)


def test_dynamic_range():
    assert dynamic_range_db(1.2, 1e-6) == pytest.approx(20 * np.log10(0.6 / np.sqrt(2) / 1e-6), abs=1e-9)
    assert dynamic_range_db(1.2, 2e-6) == pytest.approx(dynamic_range_db(1.2, 1e-6) - 6.0206, abs=1e-3)


# raw files

@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(ROOT / "tests" / "cases" / "model_raw.sp", folder)
    done = subprocess.run(["ngspice", "-b", "model_raw.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr
    data = (folder / "front_end.raw").read_bytes()
    (folder / "cut.raw").write_bytes(data[: len(data) * 6 // 10])
    return folder


def test_raw_file_reads(raw_files):
    vectors = read_raw(raw_files / "front_end.raw", VECTORS)
    assert vectors["time"][-1] == pytest.approx(1e-3)
    assert vectors["v(inp)"][-1] == pytest.approx(1.7)


@pytest.mark.parametrize("name, says", [
    ("missing.raw", "no such raw file"),
    ("cut.raw", "cut short or garbled"),
    ("no_meter.raw", "has no vector i(vmeter)"),
])
def test_bad_raw_file_fails(raw_files, name, says):
    with pytest.raises(RawError, match=says.replace("(", r"\(").replace(")", r"\)")):
        read_raw(raw_files / name, VECTORS)


@pytest.mark.parametrize("name, says", [
    (None, "no such raw file"),
    ("cut.raw", "cut short or garbled"),
    ("no_meter.raw", "has no vector i(vmeter)"),
])
def test_model_prints_no_figure_from_a_bad_raw_file(raw_files, tmp_path, name, says):
    folder = tmp_path / "front_end_low"
    folder.mkdir()
    if name:
        shutil.copy(raw_files / name, folder / "front_end.raw")
    done = subprocess.run([sys.executable, "-m", "model", "--evaluate", str(tmp_path), "--vdd", "1.8"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert says in done.stderr
    assert "=" not in done.stdout


# block readers on known circuits: behavioural decks driven by the model's own staircases

KNOWN_FRONT_END = {"offset_at_mid": 0.4e-3, "offset_curve": 2e-3, "gm_at_mid": 1e-6, "gm_slope": 0.2}
KNOWN_OUTPUT = {"drive_slope": 2e-9, "gate_ohms": 2e5}


def run_known(folder, deck, case, known):
    folder.mkdir()
    shutil.copy(ROOT / "tests" / "cases" / deck, folder)
    (folder / "case.inc").write_text(case)
    (folder / "known.inc").write_text("".join(f".param {name}={value!r}\n" for name, value in known.items()))
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr


def test_front_end_reads_offset_and_gm(tmp_path):
    _, _, case, shape = blocks.front_end_case(1.8, "low")
    run_known(tmp_path / "front_end", "front_end_known.sp", case, KNOWN_FRONT_END)
    result = blocks.front_end(tmp_path / "front_end", shape)

    level = result["level"] - 0.9
    offset = KNOWN_FRONT_END["offset_at_mid"] + KNOWN_FRONT_END["offset_curve"] * level ** 2
    gm = KNOWN_FRONT_END["gm_at_mid"] * (1 + KNOWN_FRONT_END["gm_slope"] * level)
    assert result["level"][[0, -1]] == pytest.approx([0.1, 1.7])
    assert result["offset"] == pytest.approx(offset, rel=1e-4, abs=1e-9)
    assert result["gm"] == pytest.approx(gm, rel=1e-3)


@pytest.fixture(scope="module")
def known_output_stage(tmp_path_factory):
    folder = tmp_path_factory.mktemp("output_stage")
    stages = {}
    for load, cube in (("open", 0.0), ("loaded", 3e-8)):
        _, _, case, stairs = blocks.output_stage_case(1.8, "high", load == "loaded")
        run_known(folder / load, "output_stage_known.sp", case, KNOWN_OUTPUT | {"drive_cube": cube})
        stages[load] = blocks.output_stage(folder / load, stairs)
    return stages


def test_output_stage_reads_level_drive_and_gate(known_output_stage):
    loaded = known_output_stage["loaded"]
    level = loaded["out"] - 0.9
    assert loaded["out"][[0, -1]] == pytest.approx([0.075, 1.725])
    assert loaded["injected"] == pytest.approx(2e-9 * level + 3e-8 * level ** 3, rel=1e-4, abs=1e-15)
    assert loaded["gate"] == pytest.approx(0.3 + 0.2 * loaded["out"] + 2e5 * 3e-8 * level ** 3, abs=1e-9)


def test_output_stage_composes_needed_current_transfer_and_resistance(known_output_stage):
    stage = OutputStage(known_output_stage["open"], known_output_stage["loaded"])
    vout = np.array([0.3, 0.9, 1.4])
    assert stage.needed(vout) == pytest.approx(3e-8 * (vout - 0.9) ** 3, rel=1e-3, abs=1e-15)
    assert stage.transfer(1.4) == pytest.approx(1 / (2e-9 + 9e-8 * 0.5 ** 2), rel=1e-3)
    assert stage.resistance(1.8) == pytest.approx(2e5, rel=1e-3)


# the loop's drive, the sine response and the output noise against closed forms

def one_pole(resistance, pole, capacitance=0.0, levels=(0.4, 0.9, 1.4)):
    """Zt(f, Vout) = R / (1 + j f / fp (1 + c (Vout - 0.9)^2)), the same pole at every level when c = 0."""
    frequency = np.logspace(-2, 6, 161)
    impedance = [resistance / (1 + 1j * frequency / pole * (1 + capacitance * (level - 0.9) ** 2)) for level in levels]
    return OutputTransfer({"level": np.array(levels), "frequency": frequency, "impedance": np.array(impedance)})


def test_drive_of_a_sine_through_one_pole():
    angle = 2 * np.pi * np.arange(1024) / 1024
    vout = 0.9 + 0.4 * np.sin(angle)
    current = one_pole(1e9, 100.0).drive(vout, 200.0)
    # 1 / Zt(f) - 1 / R = j f / (fp R), so the current leads the output by a quarter period
    peak = 0.4 * 200.0 / (100.0 * 1e9)
    assert current == pytest.approx(peak * np.cos(angle), abs=1e-3 * peak)


def test_drive_needs_levels_that_the_transfer_holds():
    with pytest.raises(MeasureError):
        one_pole(1e9, 100.0).drive(np.full(64, 1.5), 200.0)


class NoLoad:
    def needed(self, vout):
        return np.zeros_like(vout)


def test_sine_response_of_a_level_dependent_drive_has_its_third_harmonic():
    # the drive is j w C (1 + c u^2) with C = 1 / (2 pi fp R), so the error's third harmonic is w C c A^3 / (4 gm)
    resistance, pole, curve, gm = 1e9, 100.0, 2.0, 1e-6
    level = np.array([0.1, 0.9, 1.7])
    end = FrontEnd({"level": level, "offset": np.zeros(3), "gm": np.full(3, gm)})
    vin, vout = sine_response(1.8, end, NoLoad(), one_pole(resistance, pole, curve, levels=np.linspace(0.3, 1.5, 121)),
                              1.0, 200.0)

    amplitude = harmonics(vout, 1, 5)
    swing = 0.5
    third = 2 * np.pi * 200.0 / (2 * np.pi * pole * resistance) * curve * swing ** 3 / (4 * gm)
    assert amplitude[2] == pytest.approx(third, rel=0.02)
    assert amplitude[1] < 1e-3 * third


SINES = [(1.4, 50.0), (0.6, 1000.0)]


@pytest.mark.parametrize("swing, frequency", SINES)
def test_sine_response_takes_its_swing_and_frequency(swing, frequency):
    # one pole at every level makes the loop linear, so Vout = Vin / (1 + j x) with x = f / (fp R gm)
    resistance, pole, gm = 1e9, 100.0, 1e-6
    end = FrontEnd({"level": np.array([0.1, 0.9, 1.7]), "offset": np.zeros(3), "gm": np.full(3, gm)})
    transfer = one_pole(resistance, pole, levels=np.linspace(0.1, 1.7, 9))
    vin, vout = sine_response(1.8, end, NoLoad(), transfer, swing, frequency)

    ratio = frequency / (pole * resistance * gm)
    fundamental = np.fft.rfft(vout)[1] * 2 / len(vout)
    assert harmonics(vin, 1, 1)[0] == pytest.approx(swing / 2, rel=1e-9)
    assert fundamental == pytest.approx(-0.5j * swing / (1 + 1j * ratio), rel=1e-6)
    assert distortion(vout, frequency)[0] == pytest.approx(frequency * np.arange(1, 11))


@pytest.mark.parametrize("swing, frequency", SINES)
def test_transient_runs_the_sine_it_is_given(tmp_path, monkeypatch, swing, frequency):
    # a follower with OUT = Vin + k (Vin - 0.9)^2 gives a second harmonic of k A^2 / 2 on a fundamental of A
    shutil.copy(ROOT / "tests" / "cases" / "thd_follower.inc", tmp_path / "model.inc")
    (folder, deck, case, sine), reader = blocks.cases(1.8, {"_given": (swing, frequency)})[("thd", "_given")]
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    blocks.run_deck(tmp_path / folder, deck, case)
    transient = reader(tmp_path / folder, sine)

    assert (transient["swing"], transient["frequency"]) == (swing, frequency)
    amplitude = harmonics(transient["out"], transient["cycles"], 3)
    assert amplitude[0] == pytest.approx(swing / 2, rel=1e-4)
    assert amplitude[1] == pytest.approx(0.02 * (swing / 2) ** 2 / 2, rel=1e-3)
    assert amplitude[2] < 1e-3 * amplitude[1]


def test_transient_refuses_a_sine_other_than_its_own(tmp_path, monkeypatch):
    shutil.copy(ROOT / "tests" / "cases" / "thd_follower.inc", tmp_path / "model.inc")
    folder, deck, case, (_, frequency, stop) = blocks.thd_case("", 1.0, 200.0)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    blocks.run_deck(tmp_path / folder, deck, case)
    with pytest.raises(MeasureError, match="fundamental"):
        blocks.thd(tmp_path / folder, (1.4, frequency, stop))


@pytest.mark.parametrize("vdd", [1.7, 1.8, 1.95])
def test_transfer_spans_the_rated_swing(vdd):
    _, _, case, count = blocks.transfer_case(vdd, "high")
    levels = np.array([float(value) for value in re.findall(r"^\.csparam level_\d+=(\S+)$", case, re.M)])
    assert len(levels) == count
    assert np.all(np.diff(levels) > 0)
    assert levels[0] < blocks.SWING_MARGIN and levels[-1] > vdd - blocks.SWING_MARGIN
    assert np.min(np.abs(levels - vdd / 2)) == 0 and np.min(np.diff(levels)) < 0.005

    # a 1.4 Vpp sine composes on a transfer measured at those levels, but not without the outermost ones
    end = FrontEnd({"level": np.array([0.1, vdd / 2, vdd - 0.1]), "offset": np.zeros(3), "gm": np.full(3, 1e-5)})
    transfer = one_pole(1e9, 100.0, levels=levels)
    transfer.cover(blocks.SWING_MARGIN, vdd - blocks.SWING_MARGIN)
    _, vout = sine_response(vdd, end, NoLoad(), transfer, 1.4, 200.0)
    assert np.ptp(vout) == pytest.approx(1.4, rel=1e-3)
    with pytest.raises(MeasureError, match="outside the transfer"):
        sine_response(vdd, end, NoLoad(), one_pole(1e9, 100.0, levels=levels[1:-1]), 1.4, 200.0)


def test_transfer_short_of_the_rated_swing_is_refused():
    with pytest.raises(MeasureError, match="short of"):
        one_pole(1e9, 100.0, levels=(0.35, 0.9, 1.45)).cover(0.15, 1.65)


def test_input_noise_adds_the_summing_stage_through_gm():
    assert input_noise(3e-9, 2e-6, 8e-15) == pytest.approx(5e-9, rel=1e-12)
    assert input_noise(np.array([3e-9, 0.0]), 1e-6, np.array([0.0, 2e-15])) == pytest.approx([3e-9, 2e-9], rel=1e-12)


def test_output_noise_of_flat_and_flicker_densities_through_one_pole():
    # a loop L = L0 / (1 + j f / fp) closes to L0 / (1 + L0) / (1 + j f / fc), with fc = (1 + L0) fp
    frequency = np.logspace(0, 5, 501)
    gain, pole = 999.0, 0.5
    corner = (1 + gain) * pole
    closed = gain / (1 + gain)

    flat = output_noise(frequency, np.full_like(frequency, 1e-7), lambda f: gain / (1 + 1j * f / pole))
    expected = 1e-7 * closed * np.sqrt(corner * (np.arctan(1000 / corner) - np.arctan(10 / corner)))
    assert rms_noise(frequency, flat, 10, 1000) == pytest.approx(expected, rel=2e-3)

    flicker = output_noise(frequency, 1e-6 / np.sqrt(frequency), lambda f: gain / (1 + 1j * f / pole))
    integral = np.log(1000 / 10) - 0.5 * np.log((1 + (1000 / corner) ** 2) / (1 + (10 / corner) ** 2))
    assert rms_noise(frequency, flicker, 10, 1000) == pytest.approx(1e-6 * closed * np.sqrt(integral), rel=2e-3)


@pytest.mark.parametrize("lines, names", [
    (["XCCP GP OUT sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1 m=1", "XCCN GN OUT sky130_fd_pr__cap_mim_m3_1 W=35 L=35"],
     ["xccp", "xccn"]),
    (["X12 OUT gn sky130_fd_pr__cap_mim_m3_1 l=35 w=35", "X40 slow VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20",
      "X41 gp OUT sky130_fd_pr__cap_mim_m3_1 l=35 w=35"], ["x12", "x41"]),
])
def test_miller_capacitors_are_found_by_their_nets(tmp_path, lines, names):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt summing_stage VDD VSS GP GN\nX9 GP OUT sky130_fd_pr__cap_mim_m3_1 l=2 w=2\n.ends\n"
                       ".subckt output_stage VDD VSS GP GN RANGE EN OUT\n" + "\n".join(lines) + "\n.ends output_stage\n")
    assert blocks.miller_capacitors(netlist) == names


def test_a_missing_miller_capacitor_stops_the_model(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt output_stage VDD VSS GP GN RANGE EN OUT\n"
                       "X12 OUT gn sky130_fd_pr__cap_mim_m3_1 l=35 w=35\n.ends output_stage\n")
    with pytest.raises(blocks.SimulationError, match="1 MIM capacitors"):
        blocks.miller_capacitors(netlist)
