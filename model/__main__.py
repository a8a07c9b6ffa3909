import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks
from .compose import (FrontEnd, Loop, OutputStage, distortion, dynamic_range, miller_pole, output_noise,
                      sine_response, unity_gain_error)
from .measure import MeasureError, worst_difference
from .raw import RawError


# half the agreement limit: a level that has not settled this far is too short to be compared
SETTLED_MV = 0.15


def evaluate(results, vdd):
    figures, curves = {}, {}
    residual = max(1e3 * result["moved"] for result in results.values() if "moved" in result)
    if residual > SETTLED_MV:
        raise MeasureError(f"a level moved {residual:.3g} mV in its last 20 us, so the staircase is too short")
    figures["settling_residual_mv"] = residual
    noise = results[("noise", "low")]
    agreement = 0.0

    for name in blocks.RANGES:
        front_end = FrontEnd(results[("front_end", name)])
        output_stage = OutputStage(results[("open", name)], results[("loaded", name)])
        transistors = results[("buffer", name)]
        model = unity_gain_error(transistors["level"], front_end, output_stage)
        difference, where = worst_difference(transistors["level"], model, transistors["error"])
        agreement = max(agreement, difference)

        figures[f"agreement_{name}_mv"] = 1e3 * difference
        figures[f"agreement_{name}_at_v"] = where
        figures[f"error_span_{name}_mv"] = 1e3 * np.ptp(transistors["error"])
        curves[f"{name}_vin"] = transistors["level"]
        curves[f"{name}_error_transistors_mv"] = 1e3 * transistors["error"]
        curves[f"{name}_error_model_mv"] = 1e3 * model

        loop = Loop(front_end, results[("transfer", name)], vdd)
        figures[f"gm_{name}_us"] = 1e6 * abs(loop.gm)
        figures[f"ro_{name}_gohm"] = 1e-9 * output_stage.resistance(vdd)
        figures[f"loop_gain_{name}_200hz_db"] = 20 * np.log10(abs(loop(200.0)))
        figures[f"transfer_pole_{name}_hz"] = loop.pole()
        figures[f"miller_pole_{name}_hz"] = miller_pole(output_stage, noise["cc"], vdd)

        if name == "high":
            vin, vout = sine_response(vdd, front_end, output_stage, loop)
            frequency, amplitude, thd = distortion(vout)
            figures["thd_db"] = thd
            curves["thd_frequency_hz"] = frequency
            curves["thd_amplitude_v"] = amplitude
        else:
            density = output_noise(noise["frequency"], noise["input"], loop)
            figures["dynamic_range_db"] = dynamic_range(noise["frequency"], density)
            transistors = results[("buffer_noise", name)]
            if not np.array_equal(transistors["frequency"], noise["frequency"]):
                raise MeasureError("the two noise runs have different frequencies")
            figures["dynamic_range_transistors_db"] = dynamic_range(noise["frequency"], transistors["output"])
            curves["noise_frequency_hz"] = noise["frequency"]
            curves["noise_model_v_rthz"] = density
            curves["noise_transistors_v_rthz"] = transistors["output"]

    figures["agreement_mv"] = 1e3 * agreement
    figures["cc_pf"] = 1e12 * noise["cc"]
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
            results = blocks.read_all(folder, vdd)
        else:
            folder = Path(os.environ["SIGNOFF_DIR"])
            vdd = float(os.environ["SIGNOFF_VDD"])
            results = blocks.simulate_all(folder, vdd)
        figures, curves = evaluate(results, vdd)
    except (blocks.SimulationError, RawError, MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    np.savez(folder / "model.npz", **curves, **figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


sys.exit(main())
