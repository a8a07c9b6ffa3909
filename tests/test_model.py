import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.compose import FrontEnd, unity_gain_error  # noqa: E402
from model.measure import Curve, MeasureError, dynamic_range_db, rms_noise, thd_db, worst_difference  # noqa: E402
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
