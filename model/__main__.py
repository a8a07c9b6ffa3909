import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks
from .compose import (NOISE_BAND, THD_HARMONICS, THD_SINES, FrontEnd, Loop, OutputStage, OutputTransfer,
                      distortion, dynamic_range, input_noise, miller_pole, output_noise, sine_response,
                      unity_gain_error)
from .measure import MeasureError, harmonics, rms_noise, thd_db, worst_difference
from .raw import RawError


# half the agreement limit: a level that has not settled this far is too short to be compared
SETTLED_MV = 0.15
LOOP_GAIN_FREQUENCY = 200.0
# the loop gain's least and largest are quoted over the transfer's levels within 0.55 V of mid-supply; a
# measured level lies the buffer's error, under a millivolt, off its deck's level
LOOP_GAIN_SPAN = 0.551


def evaluate(results, vdd, sines):
    figures, curves = {}, {}
    residual = max(1e3 * result["moved"] for result in results.values() if "moved" in result)
    if residual > SETTLED_MV:
        raise MeasureError(f"a level moved {residual:.3g} mV in its last 20 us, so the staircase is too short")
    figures["settling_residual_mv"] = residual
    cc = results[("input_noise", "low")]["cc"]
    figures["cc_pf"] = 1e12 * cc
    agreement = 0.0

    for name in blocks.RANGES:
        front_end = FrontEnd(results[("front_end", name)])
        output_stage = OutputStage(results[("open", name)], results[("loaded", name)])
        transistors = results[("buffer", name)]
        model = unity_gain_error(transistors["level"], front_end, output_stage)
        difference, where = worst_difference(transistors["level"], model, transistors["error"])
        agreement = max(agreement, difference)

        figures[f"agreement_{name}_mv"] = 1e3 * difference
        curves[f"agreement_{name}_at_v"] = where
        figures[f"error_span_{name}_mv"] = 1e3 * np.ptp(transistors["error"])
        curves[f"{name}_vin"] = transistors["level"]
        curves[f"{name}_error_transistors_mv"] = 1e3 * transistors["error"]
        curves[f"{name}_error_model_mv"] = 1e3 * model

        transfer = OutputTransfer(results[("transfer", name)])
        transfer.cover(blocks.SWING_MARGIN, vdd - blocks.SWING_MARGIN)
        loop = Loop(front_end, transfer, vdd)
        # the outermost levels lie beyond the front end's input span once an offset moves them, so the loop gain
        # is taken over the levels near mid-supply alone
        near = np.abs(transfer.levels - vdd / 2) <= LOOP_GAIN_SPAN
        gain = 20 * np.log10(np.abs(front_end.gm(transfer.levels[near]) * transfer(LOOP_GAIN_FREQUENCY)[near, 0]))
        figures[f"gm_{name}_us"] = 1e6 * abs(loop.gm)
        figures[f"ro_{name}_gohm"] = 1e-9 * output_stage.resistance(vdd)
        figures[f"loop_gain_{name}_200hz_db"] = 20 * np.log10(abs(loop(LOOP_GAIN_FREQUENCY)))
        figures[f"transfer_pole_{name}_hz"] = loop.pole()
        figures[f"miller_pole_{name}_hz"] = miller_pole(output_stage, cc, vdd)
        curves[f"{name}_transfer_level_v"] = transfer.levels[near]
        curves[f"{name}_loop_gain_200hz_db"] = gain

        if name == "high":
            # each sine's swing and frequency come with its transient, so the model composes the same sine
            for suffix in sines:
                out = results[("thd", suffix)]
                _, vout = sine_response(vdd, front_end, output_stage, transfer, out["swing"], out["frequency"])
                frequency, amplitude, thd = distortion(vout, out["frequency"])
                figures[f"thd{suffix}_db"] = thd
                figures[f"thd{suffix}_transistor_db"] = thd_db(out["out"], out["cycles"], THD_HARMONICS)
                figures[f"thd_gap{suffix}_db"] = abs(thd - figures[f"thd{suffix}_transistor_db"])
                curves[f"thd{suffix}_frequency_hz"] = frequency
                curves[f"thd{suffix}_amplitude_v"] = amplitude
                curves[f"thd{suffix}_amplitude_transistors_v"] = harmonics(out["out"], out["cycles"], THD_HARMONICS)

            figures["loop_gain_high_200hz_least_db"] = gain.min()
            figures["loop_gain_high_200hz_most_db"] = gain.max()
        else:
            stage = results[("input_noise", name)]
            summing = results[("summing_noise", name)]
            transistors = results[("buffer_noise", name)]
            for other in (summing, transistors):
                if not np.array_equal(other["frequency"], stage["frequency"]):
                    raise MeasureError("the noise runs have different frequencies")
            frequency = stage["frequency"]
            referred = summing["current"] / stage["gm"]
            density = input_noise(stage["input"], stage["gm"], summing["current"])
            output = output_noise(frequency, density, loop)
            figures["dynamic_range_db"] = dynamic_range(frequency, output)
            figures["dynamic_range_transistors_db"] = dynamic_range(frequency, transistors["output"])
            figures["noise_gap_db"] = abs(figures["dynamic_range_db"] - figures["dynamic_range_transistors_db"])
            figures["noise_input_stage_uv"] = 1e6 * rms_noise(frequency, stage["input"], *NOISE_BAND)
            figures["noise_summing_stage_uv"] = 1e6 * rms_noise(frequency, referred, *NOISE_BAND)
            curves["noise_frequency_hz"] = frequency
            curves["noise_model_v_rthz"] = output
            curves["noise_transistors_v_rthz"] = transistors["output"]
            curves["noise_input_stage_v_rthz"] = stage["input"]
            curves["noise_summing_stage_v_rthz"] = referred

    figures["agreement_mv"] = 1e3 * agreement
    return figures, curves


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("--evaluate", metavar="FOLDER", help="read the block simulations kept in FOLDER, simulate nothing")
    parser.add_argument("--vdd", type=float, help="the supply of the corner that FOLDER was simulated at")
    arguments = parser.parse_args()

    try:
        if arguments.evaluate:
            if arguments.vdd is None:
                parser.error("--evaluate needs --vdd")
            folder, vdd = Path(arguments.evaluate), arguments.vdd
            results = blocks.read_all(folder, vdd, THD_SINES)
        else:
            folder = Path(os.environ["SIGNOFF_DIR"])
            vdd = float(os.environ["SIGNOFF_VDD"])
            results = blocks.simulate_all(folder, vdd, THD_SINES)
        figures, curves = evaluate(results, vdd, THD_SINES)
    except (blocks.SimulationError, RawError, MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    np.savez(folder / "model.npz", **curves, **figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


sys.exit(main())
