import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


def run(tmp_path, bench, case, vdd=1.8, stands_for="cells/buffer.spice", others=None, params=None):
    """Run a bench deck with test cases standing in for the netlists that it includes, without the kit's models;
    params set a stand-in's own parameters, after the bench so that they replace its defaults."""
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "benches" / f"{bench}.sp", tmp_path / "benches")
    stand_ins = dict(others or {})
    if case:
        stand_ins[stands_for] = case
    for path, name in stand_ins.items():
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / f"{name}.spice", tmp_path / path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck = tmp_path / "run.sp"
    settings = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    deck.write_text(f"* {bench} with {case}\n.param vdd={vdd}\n.include benches/{bench}.sp\n{settings}.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=600, env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    figures = {}
    for name, value in FIGURE.findall(done.stdout):
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError:
            figures.setdefault(name, []).append(math.nan)
    return done, figures


def one(figures, name):
    assert name in figures, f"{name} was not printed"
    assert len(figures[name]) == 1, f"{name} printed {len(figures[name])} times"
    return figures[name][0]


# follow

@pytest.mark.parametrize("case, error", [("offset_plus_2mv", 2.0), ("offset_minus_3mv", 3.0)])
def test_follow_error_is_the_offset(tmp_path, case, error):
    _, figures = run(tmp_path, "follow", case)
    assert one(figures, "error_mv") == pytest.approx(error, abs=0.05)


@pytest.mark.parametrize("case, glitch, recovery", [("glitch_up", 14.0, 46.05), ("glitch_down", 12.0, 13.86)])
def test_follow_takes_the_worse_range_and_edge(tmp_path, case, glitch, recovery):
    # glitch_up: 4 mV + 10 mV on the rising edge; glitch_down: 4 mV - 16 mV on the falling one
    _, figures = run(tmp_path, "follow", case)
    assert one(figures, "error_mv") == pytest.approx(4.0, abs=0.1)
    assert one(figures, "glitch_mv") == pytest.approx(glitch, abs=0.3)
    assert one(figures, "recovery_us") == pytest.approx(recovery, abs=1.0)


def test_follow_gives_no_recovery_when_the_error_stays_out(tmp_path):
    _, figures = run(tmp_path, "follow", "stuck_after_range")
    assert one(figures, "error_mv") == pytest.approx(8.0, abs=0.05)
    assert math.isnan(one(figures, "recovery_us"))


@pytest.mark.parametrize("output_tau, stacks_tau", [(20, 30), (30, 20)])
def test_follow_times_the_later_join(tmp_path, output_tau, stacks_tau):
    # each join signal follows RANGE through 1 MOhm and 1 kOhm into tau / 1 MOhm, so it passes VDD/2 after
    # tau x 1.001 x ln 2
    _, figures = run(tmp_path, "follow", "joins_after_range",
                     params={"output_tau": f"{output_tau}u", "stacks_tau": f"{stacks_tau}u"})
    assert one(figures, "join_output_us") == pytest.approx(output_tau * 1.001 * math.log(2), abs=0.05)
    assert one(figures, "join_stacks_us") == pytest.approx(stacks_tau * 1.001 * math.log(2), abs=0.05)
    assert one(figures, "join_us") == pytest.approx(30 * 1.001 * math.log(2), abs=0.05)


def test_follow_gives_no_join_time_without_join_signals(tmp_path):
    _, figures = run(tmp_path, "follow", "offset_plus_2mv")
    for name in ("join_output_us", "join_stacks_us", "join_us"):
        assert math.isnan(one(figures, name)), name


# error sweep and tracking

@pytest.mark.parametrize("case", ["bow_linear_plus", "bow_linear_minus"])
def test_error_sweep_peak_to_peak(tmp_path, case):
    # 2 mV/V2 x^2 +- 1 mV/V x over x = -0.8 .. 0.8 V: 2.08 mV at one end, -0.125 mV at the vertex
    _, figures = run(tmp_path, "error_sweep", case)
    assert one(figures, "error_pp_mv") == pytest.approx(2.205, abs=0.03)


@pytest.mark.parametrize("case", ["bow_linear_plus", "bow_linear_minus"])
def test_tracking_takes_the_worse_end(tmp_path, case):
    # x = +-0.75 V: 1.125 mV + 0.75 mV on one side, 1.125 mV - 0.75 mV on the other
    _, figures = run(tmp_path, "tracking", case)
    assert one(figures, "error_mv") == pytest.approx(1.875, abs=0.03)


def test_tracking_gives_no_error_when_the_output_falls_short(tmp_path):
    _, figures = run(tmp_path, "tracking", "clipped_at_1v5")
    assert math.isnan(one(figures, "error_mv"))


# stability

def test_stability_phase_margin_of_two_poles(tmp_path):
    _, figures = run(tmp_path, "stability", "two_pole")
    assert len(figures["pm_low_deg"]) == 3 and len(figures["pm_high_deg"]) == 3
    for value in figures["pm_low_deg"] + figures["pm_high_deg"]:
        assert value == pytest.approx(84.4, abs=0.3)
    for value in figures["fu_khz"]:
        assert value == pytest.approx(158.4, rel=0.02)


def test_stability_gives_no_margin_where_the_loop_gain_stays_below_1(tmp_path):
    # only the high range at mid-supply, the fifth of six cases, has no crossing
    _, figures = run(tmp_path, "stability", "no_crossing_high_mid")
    assert figures["pm_low_deg"] == pytest.approx([84.4] * 3, abs=0.3)
    assert figures["pm_high_deg"] == pytest.approx([84.4, math.nan, 84.4], abs=0.3, nan_ok=True)
    assert figures["fu_khz"] == pytest.approx([158.4] * 4 + [math.nan, 158.4], rel=0.02, nan_ok=True)


# settling

@pytest.mark.parametrize("case", ["slow_rise", "slow_fall"])
def test_settling_takes_the_slower_edge(tmp_path, case):
    # 2 us time constant: ln(100) x 2 us to 1%
    _, figures = run(tmp_path, "settling", case)
    assert one(figures, "settle_high_us") == pytest.approx(9.21, abs=0.15)
    assert one(figures, "settle_low_us") == pytest.approx(9.21, abs=0.15)


@pytest.mark.parametrize("case", ["lag_low_range", "ripple_low_range"])
def test_settling_gives_no_time_when_the_low_range_never_settles(tmp_path, case):
    # 1 us time constant in the high range: ln(100) x 1 us to 1%
    _, figures = run(tmp_path, "settling", case)
    assert one(figures, "settle_high_us") == pytest.approx(4.61, abs=0.1)
    assert math.isnan(one(figures, "settle_low_us"))


# input stage

def test_input_share_gives_no_headroom_where_pair_2_never_takes_99_percent(tmp_path):
    # 20 nA: 99% at 1.4 V + 20 mV x ln(99) = 1.492 V, where the tail VSD is 1.2 V - 1.492 V / 2 = 454 mV;
    # 400 nA: pair 2 stops at 98%
    _, figures = run(tmp_path, "input_share", "steering_short_at_high_bias",
                     stands_for="build/netlist/input_stage.spice")
    assert figures["steer_vsd_mv"] == pytest.approx([454.05, math.nan], abs=1, nan_ok=True)
    assert figures["share2_high_end"] == pytest.approx([1.0, 0.98], abs=0.001)


def test_input_gm_is_taken_in_each_range(tmp_path):
    # 1 mV across a gm of 4 I_B / 50 mV at 20 nA and 400 nA, flat across the span, with the
    # summing stage's stand-in holding the folding nodes at 100 mV
    _, figures = run(tmp_path, "input_gm", "steering_short_at_high_bias",
                     stands_for="build/netlist/input_stage.spice",
                     others={"build/netlist/reference.spice": "legs_20n_400n",
                             "build/netlist/summing_stage.spice": "summing_at_100mv",
                             "build/netlist/output_stage.spice": "output_follows_gp"})
    assert figures["gm_mid"] == pytest.approx([1.6e-6, 3.2e-5], rel=0.01)
    assert figures["gm_min_rel"] == pytest.approx([1.0, 1.0], abs=0.001)
    assert figures["gm_max_rel"] == pytest.approx([1.0, 1.0], abs=0.001)
    assert figures["foldp_mv"] == pytest.approx([100, 100], abs=0.01)


@pytest.mark.parametrize("slope, least, most", [(0.5, 0.6, 1.4), (-0.25, 0.8, 1.2)])
def test_input_gm_takes_the_least_and_most_against_mid_supply(tmp_path, slope, least, most):
    # gm changes by slope x its mid-supply value a volt of INP, so over 0.1 V to 1.7 V it ends 0.8 V from
    # mid-supply at either side
    _, figures = run(tmp_path, "input_gm", "input_gm_sloped", stands_for="build/netlist/input_stage.spice",
                     others={"build/netlist/reference.spice": "legs_20n_400n",
                             "build/netlist/summing_stage.spice": "summing_at_100mv",
                             "build/netlist/output_stage.spice": "output_follows_gp"},
                     params={"gm_slope": slope})
    assert figures["gm_mid"] == pytest.approx([1.6e-6, 3.2e-5], rel=0.01)
    assert figures["gm_min_rel"] == pytest.approx([least, least], abs=0.001)
    assert figures["gm_max_rel"] == pytest.approx([most, most], abs=0.001)


def test_input_gm_gives_no_figure_without_a_reference(tmp_path):
    _, figures = run(tmp_path, "input_gm", "steering_short_at_high_bias",
                     stands_for="build/netlist/input_stage.spice",
                     others={"build/netlist/reference.spice": "legs_dead",
                             "build/netlist/summing_stage.spice": "summing_at_100mv",
                             "build/netlist/output_stage.spice": "output_follows_gp"})
    assert len(figures["gm_min_rel"]) == 2
    assert all(math.isnan(value) for value in figures["gm_min_rel"] + figures["gm_max_rel"])


# reference load

@pytest.mark.parametrize("tail, cascode", [(19, 21), (21, 19)])
def test_reference_load_takes_the_lowest_and_highest_leg_ratio(tmp_path, tail, cascode):
    # the other four legs at 20, the lowest and highest in either order
    _, figures = run(tmp_path, "reference_load", "legs_unequal_ratios", stands_for="build/netlist/reference.spice",
                     params={"tail_ratio": tail, "cascode_ratio": cascode})
    assert figures["ib_low_na"] == pytest.approx([20] * 6, rel=0.01)
    assert one(figures, "ratio_min") == pytest.approx(19, rel=0.005)
    assert one(figures, "ratio_max") == pytest.approx(21, rel=0.005)


def test_reference_load_gives_no_ratio_when_a_leg_is_dead(tmp_path):
    _, figures = run(tmp_path, "reference_load", "legs_fold_dead", stands_for="build/netlist/reference.spice")
    assert math.isnan(one(figures, "ratio_min"))
    assert math.isnan(one(figures, "ratio_max"))


# reference legs in the buffer

STAGES = {"build/netlist/input_stage.spice": "steering_short_at_high_bias",
          "build/netlist/summing_stage.spice": "summing_at_100mv",
          "build/netlist/output_stage.spice": "output_follows_gp"}


# legs_20n_400n: each leg feeds 15 fF beside the stand-in stage's 1 MOhm, so its current lags RANGE by 15 ns:
# 10-90% in 2.2 x 15 ns, and in the 10 us ramp 98% of 400 nA at 9.79 us + 15 ns, 0.80 us after 90% of the ramp;
# with RANGE low the legs hold 20 nA from the start, so they have settled when the slow ramp reaches 90%.
# legs_dead: 1 nA in every leg in either range, a ratio of 1, and no start or edge to time
@pytest.mark.parametrize("case, low, high, edge, starts", [
    ("legs_20n_400n", 20, 400, 0.033, [0, 0.805]),
    ("legs_dead", 1, 1, None, None),
])
def test_reference_legs_of_known_legs(tmp_path, case, low, high, edge, starts):
    _, figures = run(tmp_path, "reference_legs", case, stands_for="build/netlist/reference.spice", others=STAGES)
    assert figures["ib_low_na"] == pytest.approx([low] * 6, rel=1e-3)
    assert figures["ib_high_na"] == pytest.approx([high] * 6, rel=1e-3)
    assert one(figures, "ratio_min") == pytest.approx(high / low, rel=1e-3)
    assert one(figures, "ratio_max") == pytest.approx(high / low, rel=1e-3)
    for name in ("edge_rise_us", "edge_fall_us"):
        if edge is None:
            assert math.isnan(one(figures, name)), name
        else:
            assert one(figures, name) == pytest.approx(edge, abs=0.005), name
    if starts is None:
        assert len(figures["start_us"]) == 2 and all(math.isnan(value) for value in figures["start_us"])
    else:
        assert figures["start_us"] == pytest.approx(starts, abs=0.01)
        assert one(figures, "core_na") == pytest.approx(0, abs=0.01)


def test_reference_legs_give_no_ratio_edge_or_start_when_a_leg_carries_nothing(tmp_path):
    # the folding leg's measures find 0 A, so none of its figures may be printed as numbers
    _, figures = run(tmp_path, "reference_legs", "legs_fold_dead", stands_for="build/netlist/reference.spice",
                     others=STAGES)
    assert len(figures["ib_low_na"]) == 5
    for name in ("ratio_min", "ratio_max", "edge_rise_us", "edge_fall_us"):
        assert math.isnan(one(figures, name)), name
    assert len(figures["start_us"]) == 2 and all(math.isnan(value) for value in figures["start_us"])


def test_reference_legs_give_no_ratio_when_the_run_stops_before_the_high_range(tmp_path):
    # a measure over a window past the run's end gives 0 A, which no leg may be printed as
    _, figures = run(tmp_path, "reference_legs", "legs_stop_at_1m35", stands_for="build/netlist/reference.spice",
                     others=STAGES)
    assert "ib_high_na" not in figures
    for name in ("ratio_min", "ratio_max", "edge_rise_us", "edge_fall_us"):
        assert math.isnan(one(figures, name)), name


# supply and offset

def test_supply_and_quiescent_currents(tmp_path):
    # the reference's 0.8 uA counts in the supply current only; the output stage's two supply currents differ by
    # the 0.5 uA in the load, so taking either alone misses their mean by 8% or more
    _, figures = run(tmp_path, "supply", "output_quiescent_by_range", stands_for="build/netlist/output_stage.spice",
                     others={"build/netlist/reference.spice": "reference_drawing_0u8",
                             "build/netlist/input_stage.spice": "input_passes_inp",
                             "build/netlist/summing_stage.spice": "summing_passes_foldp"})
    assert one(figures, "idd_low_ua") == pytest.approx(4.05, rel=0.01)
    assert one(figures, "idd_high_ua") == pytest.approx(7.3, rel=0.01)
    assert one(figures, "iq_low_na") == pytest.approx(3000, rel=0.01)
    assert one(figures, "iq_high_ua") == pytest.approx(6.25, rel=0.01)


@pytest.mark.parametrize("case, offset", [("offset_plus_2mv", 2.0), ("offset_minus_3mv", -3.0)])
def test_offset_keeps_its_sign(tmp_path, case, offset):
    _, figures = run(tmp_path, "offset", case)
    assert one(figures, "offset_mv") == pytest.approx(offset, abs=0.01)


# supply rejection

def test_psrr_of_a_high_pass_from_the_supply(tmp_path):
    # 100 kHz high-pass onto OUT: 60.0 dB at 100 Hz, 20 + 10 log10(1.01) dB at 10 kHz, in each range
    _, figures = run(tmp_path, "psrr", "supply_high_pass")
    for name in ("low", "high"):
        assert one(figures, f"psrr_{name}_100hz_db") == pytest.approx(60.0, abs=0.05)
        assert one(figures, f"psrr_{name}_10khz_db") == pytest.approx(20.04, abs=0.05)
        rows = (tmp_path / f"psrr_{name}.dat").read_text().split("\n")
        assert rows[0].split() == ["frequency", "psrr_db"]
        curve = {round(float(f), 3): float(db) for f, db in (row.split() for row in rows[1:] if row.strip())}
        assert curve[100.0] == pytest.approx(60.0, abs=0.05)


def test_psrr_finds_the_notch_of_a_band_pass(tmp_path):
    # 100 kHz high-pass then 100 kHz low-pass: a gain of 1/2 at 100 kHz, 6.02 dB of rejection
    _, figures = run(tmp_path, "psrr", "supply_band_pass")
    for name in ("low", "high"):
        assert one(figures, f"psrr_{name}_min_db") == pytest.approx(6.02, abs=0.05)
        assert one(figures, f"psrr_{name}_min_khz") == pytest.approx(100, rel=0.01)


def test_psrr_gives_the_filter_corner_that_keeps_a_tenth_of_the_ripple(tmp_path):
    # 100 kHz high-pass onto OUT: the corner is the least of f / sqrt(100 g^2 - 1) over the sweep's points
    _, figures = run(tmp_path, "psrr", "supply_high_pass")
    frequency = 0.1 * 10 ** (np.arange(0, 181) / 20)
    ratio = frequency / 100e3
    excess = 100 * ratio ** 2 / (1 + ratio ** 2) - 1
    expected = np.min(frequency[excess > 0] / np.sqrt(excess[excess > 0])) / 1000
    for name in ("low", "high"):
        assert one(figures, f"psrr_{name}_filter_khz") == pytest.approx(expected, rel=1e-3)
    assert 10 < expected < 12


def test_psrr_gives_no_notch_when_the_rejection_falls_to_the_end_of_the_sweep(tmp_path):
    _, figures = run(tmp_path, "psrr", "supply_high_pass")
    for name in ("psrr_low_min_db", "psrr_low_min_khz", "psrr_high_min_db", "psrr_high_min_khz"):
        assert math.isnan(one(figures, name))


def test_psrr_at_100_mhz_with_each_load_capacitance(tmp_path):
    # 1 pF from VDD onto OUT against 100 kOhm in parallel with the range's load and the load capacitance
    _, figures = run(tmp_path, "psrr", "supply_through_1pf")
    omega = 2 * math.pi * 100e6
    for name, load in (("low", 1e6), ("high", 5e3)):
        resistance = 1 / (1 / 100e3 + 1 / load)
        for suffix, capacitance in (("", 10e-12), ("_1pf", 1e-12)):
            parallel = 1 / (1 / resistance + 1j * omega * capacitance)
            gain = abs(parallel / (parallel + 1 / (1j * omega * 1e-12)))
            assert one(figures, f"psrr_{name}_100mhz{suffix}_db") == pytest.approx(-20 * math.log10(gain), abs=0.01)


def test_psrr_gives_no_figure_when_the_operating_point_draws_nothing(tmp_path):
    _, figures = run(tmp_path, "psrr", "dead")
    for name in ("psrr_low_100hz_db", "psrr_low_10khz_db", "psrr_high_100hz_db", "psrr_high_10khz_db",
                 "psrr_low_min_db", "psrr_low_min_khz", "psrr_high_min_db", "psrr_high_min_khz",
                 "psrr_low_filter_khz", "psrr_high_filter_khz", "psrr_low_100mhz_db", "psrr_high_100mhz_db",
                 "psrr_low_100mhz_1pf_db", "psrr_high_100mhz_1pf_db"):
        assert math.isnan(one(figures, name))
    assert not list(tmp_path.glob("psrr_*.dat"))



# swing and output current

def test_swing_of_a_clamped_and_current_limited_follower(tmp_path):
    # stops at VDD-60 mV and 40 mV; 0.2 mA sourced holds 1 V on 5 kOhm to VSS, 0.3 mA sunk holds 0.3 V on 5 kOhm to VDD
    _, figures = run(tmp_path, "swing", "swing_limits")
    expected = {"mid_1meg": (60, 40), "mid_5k": (60.17, 40.17), "vss_5k": (800, 40), "vdd_5k": (60, 300)}
    for name in ("low", "high"):
        for load, (top, bottom) in expected.items():
            assert one(figures, f"swing_{name}_{load}_top_mv") == pytest.approx(top, abs=0.2)
            assert one(figures, f"swing_{name}_{load}_bottom_mv") == pytest.approx(bottom, abs=0.2)


def test_swing_gives_no_figure_when_the_output_never_follows(tmp_path):
    _, figures = run(tmp_path, "swing", "dead")
    for name in ("low", "high"):
        for load in ("mid_1meg", "mid_5k", "vss_5k", "vdd_5k"):
            assert math.isnan(one(figures, f"swing_{name}_{load}_top_mv"))
            assert math.isnan(one(figures, f"swing_{name}_{load}_bottom_mv"))


def test_output_current_of_a_current_limited_follower(tmp_path):
    _, figures = run(tmp_path, "output_current", "swing_limits")
    for name in ("low", "high"):
        assert one(figures, f"iout_{name}_source_ua") == pytest.approx(200, rel=0.001)
        assert one(figures, f"iout_{name}_sink_ua") == pytest.approx(300, rel=0.001)


def test_output_current_gives_no_figure_when_the_output_never_drives(tmp_path):
    _, figures = run(tmp_path, "output_current", "dead")
    for name in ("low", "high"):
        assert math.isnan(one(figures, f"iout_{name}_source_ua"))
        assert math.isnan(one(figures, f"iout_{name}_sink_ua"))


# load step

STEPS = [f"{step}_{side}" for step in ("connect", "disconnect") for side in ("above", "below")]


def test_load_step_of_an_integrating_follower(tmp_path):
    # 100 Ohm against 5 kOhm: connecting drops OUT by 0.5 V x 100/5100 = 9.80 mV, which the integrator takes back
    # with 1 us x 5100/5000; disconnecting lifts it by 100 Ohm x 0.5 V/5000 Ohm = 10.0 mV, taken back with 1 us;
    # each within 1 mV after ln(peak/1 mV) time constants, from the switch's change 50 ns into its edge
    _, figures = run(tmp_path, "load_step", "integrating_follower")
    for step in STEPS:
        peak, tau = (9.80, 1.02) if step.startswith("connect") else (10.0, 1.0)
        assert one(figures, f"peak_{step}_mv") == pytest.approx(peak, abs=0.1), step
        assert one(figures, f"recovery_{step}_us") == pytest.approx(0.05 + tau * math.log(peak), abs=0.05), step


def test_load_step_takes_an_overshoot_larger_than_the_droop(tmp_path):
    # the error is 3.0 mV x exp(-x) (1 - 5x): a droop of 3.0 mV, then an overshoot of 5 exp(-1.2) x 3.0 mV =
    # 4.52 mV at x = 1.2, within 1 mV for good at x = 4.06, 50 ns into the switch's edge
    _, figures = run(tmp_path, "load_step", "overshooting_follower")
    for step in STEPS:
        assert one(figures, f"peak_{step}_mv") == pytest.approx(5 * math.exp(-1.2) * 3.0, abs=0.06), step
        assert one(figures, f"recovery_{step}_us") == pytest.approx(4.11, abs=0.05), step


def test_load_step_gives_no_figure_when_the_output_never_follows(tmp_path):
    _, figures = run(tmp_path, "load_step", "dead_beside_switches")
    for step in STEPS:
        assert math.isnan(one(figures, f"peak_{step}_mv")), step
        assert math.isnan(one(figures, f"recovery_{step}_us")), step


# start-up

def test_startup_times_a_late_start(tmp_path):
    # the follower wakes 100 us after VDD passes 1.6 V; 90% of 1.8 V comes 11 us (1 ms ramp) or 0.1 us (10 us ramp) later
    _, figures = run(tmp_path, "startup", "late_start")
    assert len(figures["start_us"]) == 4
    expected = [89.0, 99.9, 89.0, 99.9]
    # the bench's 2 us time step bounds the resolution
    for value, wanted in zip(sorted(figures["start_us"]), sorted(expected)):
        assert value == pytest.approx(wanted, abs=3)


def test_startup_finds_a_crossing_in_the_first_step_after_the_supply_is_up(tmp_path):
    # within 10 mV from 900.3 us: 891.3 us after a 10 us ramp is up, 0.3 us after a 1 ms ramp, in each range
    _, figures = run(tmp_path, "startup", "clears_after_supply_up")
    assert figures["start_us"] == pytest.approx([891.3, 0.3, 891.3, 0.3], abs=0.05)


@pytest.mark.parametrize("case", ["dead", "no_bias"])
def test_startup_that_never_happens_gives_no_value(tmp_path, case):
    _, figures = run(tmp_path, "startup", case)
    assert len(figures["start_us"]) == 4
    assert all(math.isnan(value) for value in figures["start_us"])


# missing and garbled inputs

@pytest.mark.parametrize("bench, figure", [("follow", "error_mv"), ("stability", "pm_low_deg"), ("startup", "start_us"),
                                           ("shutdown", "idd_off_na"), ("wake", "wake_high_us"),
                                           ("out_edge", "rail_excursion_mv"), ("mode", "together_us"),
                                           ("pins", "sag_mv")])
@pytest.mark.parametrize("case", [None, "garbled"])
def test_missing_or_garbled_buffer_gives_no_figure(tmp_path, bench, figure, case):
    done, figures = run(tmp_path, bench, case)
    assert re.search(r"(?i)error", done.stdout + done.stderr)
    assert not [value for value in figures.get(figure, []) if not math.isnan(value)]


# power-down mode and the logic pins

@pytest.mark.parametrize("leak_order, low, high", [(1, 5.0, 7.0), (-1, 7.0, 5.0)])
def test_shutdown_current_and_out_leakage_of_an_enabled_follower(tmp_path, leak_order, low, high):
    # with EN low the stand-in draws one current in the low range and another in the high range; the bench prints
    # the 3 low-range and 3 high-range cases, then the 2 held ones (low range); 1 GOhm from OUT to VSS takes 0.1 nA
    # at 0.1 V and 1.7 nA at 1.7 V
    _, figures = run(tmp_path, "shutdown", "enabled_follower", params={"leak_order": leak_order})
    assert figures["idd_off_na"] == pytest.approx([low] * 3 + [high] * 3 + [low] * 2, abs=0.05)
    assert sorted(figures["out_leak_na"]) == pytest.approx([0.1, 1.7], abs=0.01)


def test_shutdown_gives_no_figure_when_the_buffer_never_ran(tmp_path):
    # a current drawn with EN low means nothing unless the buffer was live before EN fell
    _, figures = run(tmp_path, "shutdown", "dead")
    assert len(figures["idd_off_na"]) == 8
    assert all(math.isnan(value) for value in figures["idd_off_na"])
    assert "out_leak_na" not in figures


def test_wake_times_and_energy_of_an_enabled_follower(tmp_path):
    # OUT is connected 51 us after EN rises; into 5 kOhm it then recovers 0.4 V x 100/5100 = 7.8 mV to 1 mV in
    # about 3 us; the energy is 1.8 V x (1.805 uA low, 11.805 uA high) x the wake time
    _, figures = run(tmp_path, "wake", "enabled_follower")
    low = one(figures, "wake_low_us")
    high = one(figures, "wake_high_us")
    assert low == pytest.approx(51.0, abs=1.0)
    assert high == pytest.approx(54.0, abs=1.5)
    assert one(figures, "energy_low_nj") == pytest.approx(1.8 * 1.805e-6 * low * 1e3, rel=0.02)
    assert one(figures, "energy_high_nj") == pytest.approx(1.8 * 11.805e-6 * high * 1e3, rel=0.02)


def test_wake_gives_no_figure_when_the_buffer_ignores_en(tmp_path):
    # a buffer that never turns off has no wake to time
    _, figures = run(tmp_path, "wake", "offset_plus_2mv")
    assert math.isnan(one(figures, "wake_low_us"))
    assert math.isnan(one(figures, "wake_high_us"))
    assert "energy_low_nj" not in figures and "energy_high_nj" not in figures


@pytest.mark.parametrize("leak_order, low", [(1, 5.0), (-1, 7.0)])
def test_mode_cases_of_an_enabled_follower(tmp_path, leak_order, low):
    _, figures = run(tmp_path, "mode", "enabled_follower", params={"leak_order": leak_order})
    for name in ["toggle_low_us", "ramp_fast_us", "ramp_slow_us"]:
        assert one(figures, name) == pytest.approx(51.0, abs=1.0), name
    # the high range's cases add the recovery from the 5 kOhm load
    for name in ["toggle_high_us", "together_us", "pulse_us"]:
        assert one(figures, name) == pytest.approx(54.0, abs=1.5), name
    # the larger of the currents after RANGE rose (first) and after it fell (second): 7 nA either way round
    assert one(figures, "range_off_na") == pytest.approx(7.0, abs=0.05)
    # the ramps are made in the low range
    for name in ["ramp_fast_off_na", "ramp_slow_off_na"]:
        assert one(figures, name) == pytest.approx(low, abs=0.05), name


def test_mode_gives_no_figure_when_the_buffer_ignores_en(tmp_path):
    # it follows INP with EN low, so it has started where it must not, and has no wake to time
    _, figures = run(tmp_path, "mode", "offset_plus_2mv")
    names = ["toggle_low_us", "toggle_high_us", "range_off_na", "together_us", "pulse_us", "ramp_fast_off_na",
             "ramp_fast_us", "ramp_slow_off_na", "ramp_slow_us"]
    for name in names:
        assert math.isnan(one(figures, name)), name


def test_out_edge_of_gates_coupled_to_out(tmp_path):
    # 1 pF from OUT into 1 kOhm: 1.6 V in 100, 30 and 10 ns moves a gate by 16, 53 and 160 mV, and into 2 kOhm by
    # twice that, less the time constant's share at the start of each edge; GN has the 2 kOhm in the low range
    # (printed first), GP in the high range
    _, figures = run(tmp_path, "out_edge", "enabled_follower")
    for suffix, wanted in [("", 16.0), ("_30ns", 53.3), ("_10ns", 160.0)]:
        assert figures[f"gp_excursion{suffix}_mv"] == pytest.approx([wanted, 2 * wanted], rel=0.1), suffix
        assert figures[f"gn_excursion{suffix}_mv"] == pytest.approx([2 * wanted, wanted], rel=0.1), suffix
    # the larger of the two in each range: GN's in the low range, GP's in the high range
    assert figures["rail_excursion_mv"] == pytest.approx([32.0, 32.0], rel=0.1)
    assert figures["rail_excursion_mv"][0] == pytest.approx(figures["gn_excursion_mv"][0], rel=1e-6)
    assert figures["rail_excursion_mv"][1] == pytest.approx(figures["gp_excursion_mv"][1], rel=1e-6)


def test_out_edge_gives_no_figure_when_the_buffer_never_ran(tmp_path):
    _, figures = run(tmp_path, "out_edge", "dead")
    assert not [value for value in figures.get("rail_excursion_mv", []) if not math.isnan(value)]


def test_pins_currents_and_load_cases_of_an_enabled_follower(tmp_path):
    # with EN at VDD or RANGE at 0 the supply current is 5 nA + EN/VDD x (1.8 uA + 10 uA x RANGE/VDD); the 5 kOhm
    # load drops OUT by 0.5 V x 100/5100 = 9.8 mV, back within 5 mV after 1.02 us x ln(9.8/5) = 0.69 us
    _, figures = run(tmp_path, "pins", "enabled_follower")
    currents = {"idd_range_low_ua": 1.805, "idd_range_035_ua": 5.305, "idd_range_mid_ua": 6.805,
                "idd_range_high_ua": 11.805, "idd_en_mid_ua": 0.905, "idd_en_035_ua": 0.635,
                "idd_range_slow_peak_ua": 11.805, "idd_range_slow_avg_ua": 6.805}
    for name, wanted in currents.items():
        assert one(figures, name) == pytest.approx(wanted, rel=0.01), name
    assert one(figures, "join_error_mv") == pytest.approx(9.8, abs=0.5)
    assert one(figures, "sag_mv") == pytest.approx(9.8, abs=0.5)
    assert one(figures, "sag_recover_us") == pytest.approx(0.69, abs=0.2)


def test_pins_give_no_figure_when_the_buffer_never_follows(tmp_path):
    _, figures = run(tmp_path, "pins", "dead")
    for name in ["idd_range_slow_peak_ua", "join_error_mv", "sag_mv", "sag_recover_us"]:
        assert math.isnan(one(figures, name)), name
