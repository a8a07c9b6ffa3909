import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .compose import THD_POINTS
from .measure import MeasureError, harmonics
from .raw import read_raw

DECKS = Path(__file__).parent / "decks"
TOP = Path(__file__).parent.parent / "cells" / "buffer.spice"

RANGES = {
    "low": {"high": 0, "load": 1e6, "span": 0.10, "servo": 1e-6, "step": 0.5e-9, "settle": 200e-6, "hold": 100e-6},
    "high": {"high": 1, "load": 5e3, "span": 0.15, "servo": 10e-6, "step": 5e-9, "settle": 300e-6, "hold": 150e-6},
}
LEVEL_STEP = 0.025
POWER_UP = 400e-6
EDGE = 1e-6
LOOKBACK = 20e-6
# output levels of the transfer deck about mid-supply, closest near it, where the class-AB current turns
# from sourcing to sinking within some 15 mV at 5 kOhm
TRANSFER_STEPS = np.array([0.0043, 0.0086, 0.017, 0.034, 0.069, 0.1375, 0.275, 0.41, 0.55, 0.65])
# the rated swing ends this far from each rail; the transfer's last level lies beyond it, so that an output a
# few millivolts past the rated swing is still inside the transfer
SWING_MARGIN = 0.15
TRANSFER_MARGIN = 0.1
# the transistors' sine: periods let settle, periods taken, and time steps a period
THD_SETTLE_CYCLES = 2
THD_CYCLES = 5
THD_STEPS = 2500
# a running reference draws 0.46 uA or more in the low range; a dead one draws leakage
SUPPLY_FLOOR_UA = 0.1


class SimulationError(RuntimeError):
    pass


def levels(vdd, span):
    count = int(round((vdd - 2 * span) / LEVEL_STEP)) + 1
    return np.round(span + LEVEL_STEP * np.arange(count), 6)


@dataclass
class Staircase:
    """Piecewise-linear sources that hold each level, with the times at which each hold ends."""
    sources: dict = field(default_factory=dict)
    ends: list = field(default_factory=list)

    def build(self, names, steps, hold):
        time = POWER_UP
        points = {name: [(0.0, steps[0][index])] for index, name in enumerate(names)}
        for values, length in zip(steps, hold):
            for name, value in zip(names, values):
                points[name] += [(time, points[name][-1][1]), (time + EDGE, value)]
            time += length
            self.ends.append(time)
        self.sources = {name: " ".join(f"{t:.9g} {v:.9g}" for t, v in pwl) for name, pwl in points.items()}
        return time


def top_level(folder):
    """The buffer's top level as written, with GP and GN made ports so the decks can reach them."""
    text = TOP.read_text()
    body = re.search(r"^\.subckt buffer .*?^\.ends buffer", text, re.S | re.M)
    if not body:
        raise SimulationError(f"{TOP}: no .subckt buffer found")
    probe = body.group(0).replace(".subckt buffer VDD VSS INP INN OUT RANGE EN", ".subckt buffer_probe VDD VSS INP INN OUT RANGE EN GP GN", 1)
    probe = probe.replace(".ends buffer", ".ends buffer_probe")

    # the same again with the input stage's outputs apart from the folding nodes, for the block noise decks
    split, count = re.subn(r"^(xinput .*) foldp foldn input_stage$", r"\1 foldp_in foldn_in input_stage", probe, flags=re.M)
    if count != 1:
        raise SimulationError(f"{TOP}: the input stage's instance does not end in foldp foldn input_stage")
    split = split.replace("buffer_probe VDD VSS INP INN OUT RANGE EN GP GN", "buffer_split VDD VSS INP INN OUT RANGE EN GP GN foldp_in foldn_in foldp foldn", 1)
    split = split.replace(".ends buffer_probe", ".ends buffer_split")

    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    miller = " + ".join(f"@c.xdut.xoutput.{name}.c1[capacitance]" for name in miller_capacitors(Path(netlist)))
    (folder / "model.inc").write_text(f'.include "{header}"\n.include "{netlist}"\n{probe}\n{split}\n'
                                      f'.control\nset miller = "{miller}"\n.endc\n')


def miller_capacitors(netlist):
    """The output stage's MIM capacitors from OUT to GP and to GN, found by their nets, because an extracted
    netlist numbers its devices."""
    body = re.search(r"^\.subckt output_stage .*?^\.ends", netlist.read_text(), re.S | re.M | re.I)
    if not body:
        raise SimulationError(f"{netlist}: no .subckt output_stage found")
    names = [fields[0].lower() for fields in map(str.split, body.group(0).splitlines())
             if len(fields) > 3 and fields[3].lower() == "sky130_fd_pr__cap_mim_m3_1"
             and {fields[1].lower(), fields[2].lower()} in ({"out", "gp"}, {"out", "gn"})]
    if len(names) != 2:
        raise SimulationError(f"{netlist}: the output stage has {len(names)} MIM capacitors from OUT to GP or GN, not 2")
    return names


def run_deck(folder, deck, case):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder.parent / "model.inc", folder / "model.inc")
    shutil.copy(DECKS / deck, folder / deck)
    (folder / "case.inc").write_text(case)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=900)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.match(r"\s*(error|fatal)\b", line, re.I) or "simulation(s) aborted" in line or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{folder / deck}: ngspice failed ({'; '.join(bad[:3]) or f'exit code {done.returncode}'})")
    return log


def params(**values):
    return "".join(f".param {name}={value:.9g}\n" for name, value in values.items())


def pwl(name, nodes, points):
    return f"{name} {nodes} pwl({points})\n"


def sample(vectors, times, name):
    return np.interp(times, vectors["time"], vectors[name])


def settled(vectors, ends, name):
    """Each hold's last value and how far it moved in the 20 us before."""
    ends = np.asarray(ends)
    last = sample(vectors, ends - EDGE, name)
    return last, np.abs(last - sample(vectors, ends - EDGE - LOOKBACK, name))


def alive(vectors, folder):
    """The self-biased reference must be running at every point that is used."""
    supply = -1e6 * vectors["i(vsupply)"][vectors["time"] > POWER_UP]
    if supply.min() < SUPPLY_FLOOR_UA:
        raise SimulationError(f"{folder}: supply current fell to {supply.min():.3g} uA, so the reference did not start")


def front_end_case(vdd, name):
    setting = RANGES[name]
    inputs = levels(vdd, RANGES["low"]["span"])
    steps, holds = [], []
    for level in inputs:
        steps += [(level, 0.0), (level, setting["step"]), (level, -setting["step"])]
        holds += [setting["settle"], setting["hold"], setting["hold"]]
    stairs = Staircase()
    stop = stairs.build(["signal", "inject"], steps, holds)
    case = (params(high=setting["high"], tstop=stop, tmax=10e-6)
            + pwl("vsignal", "signal 0", stairs.sources["signal"]) + pwl("iinj", "0 injected", stairs.sources["inject"]))
    return f"front_end_{name}", "front_end.sp", case, (inputs, stairs)


def front_end(folder, shape):
    inputs, stairs = shape
    vectors = read_raw(folder / "front_end.raw", ["time", "v(inp)", "v(out)", "i(vmeter)", "i(vsupply)"])
    alive(vectors, folder)

    vectors["difference"] = vectors["v(inp)"] - vectors["v(out)"]
    difference, moved = settled(vectors, stairs.ends, "difference")
    injected, _ = settled(vectors, stairs.ends, "i(vmeter)")
    difference = difference.reshape(-1, 3)
    injected = injected.reshape(-1, 3)
    return {
        "level": inputs,
        "offset": difference[:, 0],
        "gm": -(injected[:, 1] - injected[:, 2]) / (difference[:, 1] - difference[:, 2]),
        "moved": moved.max(),
    }


def output_stage_case(vdd, name, load):
    setting = RANGES[name]
    # one level beyond the input sweep at each end, since OUT sits an error below the input
    outputs = levels(vdd, RANGES["low"]["span"] - LEVEL_STEP)
    stairs = Staircase()
    stop = stairs.build(["level"], [(level,) for level in outputs], [setting["settle"]] * len(outputs))
    case = (params(high=setting["high"], tstop=stop, tmax=10e-6, rload=setting["load"] if load else 1e15,
                   gservo=setting["servo"])
            + pwl("vlevel", "level 0", stairs.sources["level"]))
    return f"output_stage_{name}_{'loaded' if load else 'open'}", "output_stage.sp", case, stairs


def output_stage(folder, stairs):
    vectors = read_raw(folder / "output_stage.raw", ["time", "v(out)", "v(gp)", "i(vmeter)", "i(vsupply)"])
    alive(vectors, folder)

    out, moved = settled(vectors, stairs.ends, "v(out)")
    gate, _ = settled(vectors, stairs.ends, "v(gp)")
    injected, _ = settled(vectors, stairs.ends, "i(vmeter)")
    return {"out": out, "gate": gate, "injected": injected, "moved": moved.max()}


def whole_buffer_case(vdd, name):
    setting = RANGES[name]
    inputs = levels(vdd, setting["span"])
    stairs = Staircase()
    stop = stairs.build(["signal"], [(level,) for level in inputs], [setting["settle"]] * len(inputs))
    case = (params(high=setting["high"], tstop=stop, tmax=10e-6, rload=setting["load"])
            + pwl("vsignal", "signal 0", stairs.sources["signal"]))
    return f"buffer_{name}", "buffer.sp", case, (inputs, stairs)


def whole_buffer(folder, shape):
    inputs, stairs = shape
    vectors = read_raw(folder / "buffer.raw", ["time", "v(inp)", "v(out)", "i(vsupply)"])
    alive(vectors, folder)

    vectors["error"] = vectors["v(inp)"] - vectors["v(out)"]
    error, moved = settled(vectors, stairs.ends, "error")
    return {"level": inputs, "error": error, "moved": moved.max()}


def operating_point(folder, names):
    """Figures that a deck printed at its operating point; the reference must be running."""
    log = folder / "ngspice.log"
    printed = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log.read_text(), re.M)) if log.is_file() else {}
    if not set(names) <= set(printed):
        raise SimulationError(f"{folder}: the operating point printed no {', '.join(sorted(set(names) - set(printed)))}")
    for name in names:
        if name.startswith("supply_ua") and float(printed[name]) < SUPPLY_FLOOR_UA:
            raise SimulationError(f"{folder}: the operating point has the reference off ({name} = {printed[name]} uA)")
    return {name: float(printed[name]) for name in names}


def loaded_case(stem, name):
    setting = RANGES[name]
    return f"{stem}_{name}", f"{stem}.sp", params(high=setting["high"], rload=setting["load"]), None


def spectrum(folder, stem, vector):
    operating_point(folder, ["supply_ua"])
    vectors = read_raw(folder / f"{stem}.raw", ["frequency", vector])
    return np.real(vectors["frequency"]), vectors[vector]


def input_noise(folder, _):
    printed = operating_point(folder, ["supply_ua", "cc_pf"])
    vectors = read_raw(folder / "input_noise.raw", ["frequency", "onoise_spectrum", "inoise_spectrum"])
    voltage = np.abs(vectors["inoise_spectrum"])
    return {"frequency": np.real(vectors["frequency"]), "input": voltage,
            "gm": np.abs(vectors["onoise_spectrum"]) / voltage, "cc": printed["cc_pf"] * 1e-12}


def summing_noise(folder, _):
    frequency, current = spectrum(folder, "summing_noise", "inoise_spectrum")
    return {"frequency": frequency, "current": np.abs(current)}


def buffer_noise(folder, _):
    frequency, output = spectrum(folder, "buffer_noise", "onoise_spectrum")
    return {"frequency": frequency, "output": np.abs(output)}


def transfer_offsets(vdd):
    steps = np.append(TRANSFER_STEPS, vdd / 2 - TRANSFER_MARGIN)
    return np.concatenate([-steps[::-1], [0.0], steps])


def transfer_case(vdd, name):
    setting = RANGES[name]
    levels = vdd / 2 + transfer_offsets(vdd)
    case = (params(high=setting["high"], rload=setting["load"]) + f".csparam levels={len(levels)}\n"
            + "".join(f".csparam level_{index}={level:.9g}\n" for index, level in enumerate(levels)))
    return f"transfer_{name}", "transfer.sp", case, len(levels)


def transfer(folder, count):
    """Zt(f) at each output level of the deck's list."""
    printed = operating_point(folder, [f"{figure}_{index}" for index in range(count) for figure in ("supply_ua", "out_dc")])
    sweeps = [read_raw(folder / f"transfer_{index}.raw", ["frequency", "v(out)"]) for index in range(count)]
    frequency = np.real(sweeps[0]["frequency"])
    if any(not np.array_equal(np.real(sweep["frequency"]), frequency) for sweep in sweeps):
        raise SimulationError(f"{folder}: the output levels were swept at different frequencies")
    return {"frequency": frequency, "level": np.array([printed[f"out_dc_{index}"] for index in range(count)]),
            "impedance": np.array([sweep["v(out)"] for sweep in sweeps])}


def thd_case(suffix, swing, frequency):
    setting = RANGES["high"]
    period = 1 / frequency
    stop = POWER_UP + (THD_SETTLE_CYCLES + THD_CYCLES) * period
    case = params(rload=setting["load"], swing=swing, frequency=frequency, start=POWER_UP,
                  tstop=stop, tmax=period / THD_STEPS)
    return f"thd_high{suffix}", "thd.sp", case, (swing, frequency, stop)


def thd(folder, sine):
    """OUT over the last whole periods of the sine, resampled evenly for the FFT."""
    swing, frequency, stop = sine
    vectors = read_raw(folder / "thd.raw", ["time", "v(out)", "i(vsupply)"])
    alive(vectors, folder)
    if vectors["time"][-1] < stop * (1 - 1e-9):
        raise SimulationError(f"{folder}: the transient stopped at {vectors['time'][-1]:.4g} s, before {stop:.4g} s")
    count = THD_CYCLES * THD_POINTS
    times = stop - THD_CYCLES / frequency + np.arange(count) / (frequency * THD_POINTS)
    out = sample(vectors, times, "v(out)")

    # a follower at unity gain repeats the sine, so a deck that ran another sine shows here
    fundamental = harmonics(out, THD_CYCLES, 1)[0]
    if abs(fundamental - swing / 2) > 0.01 * swing / 2:
        raise MeasureError(f"{folder}: OUT's fundamental at {frequency:.4g} Hz is {fundamental:.4g} V, "
                           f"not the {swing / 2:.4g} V of the sine")
    return {"out": out, "cycles": THD_CYCLES, "swing": swing, "frequency": frequency}


def cases(vdd, sines):
    """Every block simulation, keyed as the model reads it, with the reader of its results; `sines` maps a
    figure suffix to the swing and frequency of a transient of the whole buffer."""
    table = {}
    for name in RANGES:
        table[("front_end", name)] = (front_end_case(vdd, name), front_end)
        table[("open", name)] = (output_stage_case(vdd, name, False), output_stage)
        table[("loaded", name)] = (output_stage_case(vdd, name, True), output_stage)
        table[("buffer", name)] = (whole_buffer_case(vdd, name), whole_buffer)
        table[("transfer", name)] = (transfer_case(vdd, name), transfer)
    table[("input_noise", "low")] = (loaded_case("input_noise", "low"), input_noise)
    table[("summing_noise", "low")] = (loaded_case("summing_noise", "low"), summing_noise)
    table[("buffer_noise", "low")] = (loaded_case("buffer_noise", "low"), buffer_noise)
    for suffix, (swing, frequency) in sines.items():
        table[("thd", suffix)] = (thd_case(suffix, swing, frequency), thd)
    return table


def read_all(root, vdd, sines):
    root = Path(root)
    return {key: reader(root / case[0], case[3]) for key, (case, reader) in cases(vdd, sines).items()}


def simulate_all(root, vdd, sines, workers=3):
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    top_level(root)
    # the transients of the whole buffer and the high range's transfer are the longest runs, so they start first
    table = sorted(cases(vdd, sines).values(),
                   key=lambda entry: (entry[0][1] != "thd.sp", entry[0][0] != "transfer_high"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = [pool.submit(run_deck, root / folder, deck, case) for (folder, deck, case, _), _ in table]
        for run in runs:
            run.result()
    return read_all(root, vdd, sines)
