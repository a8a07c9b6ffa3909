import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "buffer.toml"
CORNER = "tt"
BENCHES = ["stability", "settling", "psrr", "model"]
MODEL = "model"
USAGE = "usage: python3 analysis/plots.py benches | draw RUNS OUT"
SIZE = (8, 5)
DPI = 100

# the cases of benches/stability.sp, in the order of its loops
RANGES = {"low": "low range, 1 MOhm", "high": "high range, 5 kOhm"}
LEVELS = {0: "INP 150 mV", 1: "INP mid-supply", 2: "INP VDD-150 mV"}
CASES = [(name, level) for name in RANGES for level in LEVELS]
MARGIN = {"low": "pm_low_deg", "high": "pm_high_deg"}

# the edges of benches/settling.sp in the high range: 1 V up at 1 ms, down at 1.1 ms
EDGES = {"rising edge at 1 ms": 1e-3, "falling edge at 1.1 ms": 1.1e-3}
WINDOW = (-2e-6, 20e-6)

# the model bench's archive
MODEL_ARRAYS = {
    "error": ["low_vin", "low_error_transistors_mv", "low_error_model_mv",
              "high_vin", "high_error_transistors_mv", "high_error_model_mv"],
    "noise": ["noise_frequency_hz", "noise_model_v_rthz", "noise_transistors_v_rthz"],
    "thd": ["thd_frequency_hz", "thd_amplitude_v", "thd_amplitude_transistors_v"],
}
MODEL_SCALARS = ["thd_db", "thd_transistor_db", "dynamic_range_db", "dynamic_range_transistors_db", "agreement_mv"]
NOISE_BAND = (10, 1e3)
THD_FUNDAMENTAL = 200

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class PlotError(Exception):
    pass


def say(text):
    print(f"plots.py: {text}", flush=True)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# configuration

def configured_benches():
    if not CONFIG.is_file():
        raise PlotError(f"{shown(CONFIG)} is missing")
    with CONFIG.open("rb") as file:
        names = [bench.get("name") for bench in tomllib.load(file).get("bench", [])]
    missing = [name for name in BENCHES if name not in names]
    if missing:
        raise PlotError(f"{shown(CONFIG)} has no [[bench]] named {', '.join(missing)}")
    return BENCHES


# reading a run folder

def run_folder(runs, bench):
    folder = Path(runs) / "spec" / bench / CORNER
    if not folder.is_dir():
        raise PlotError(f"{shown(folder)} is missing: signoff sim did not run {bench} at {CORNER} into {shown(runs)}")
    return folder


def conditions(folder):
    # a deck's run.sp, or the header that a command bench includes
    for name in ("run.sp", "header.spice"):
        path = folder / name
        if path.is_file():
            text = path.read_text()
            vdd = re.search(r"^\.param vdd=(\S+)", text, re.M)
            temp = re.search(r"^\.temp (\S+)", text, re.M)
            if not (vdd and temp):
                raise PlotError(f"{shown(path)} states no .param vdd or no .temp")
            return f"{CORNER} ({float(vdd[1]):g} V, {float(temp[1]):g} C)"
    raise PlotError(f"{shown(folder)} holds neither run.sp nor header.spice, so its corner cannot be stated")


def netlists(folder):
    path = folder / "cells.spice"
    if not path.is_file() or not path.stat().st_size:
        raise PlotError(f"{shown(path)} is missing or empty, so the source of the transistors cannot be stated")
    text = path.read_text()
    cells = re.findall(r"^\.subckt (\w+)", text, re.M | re.I)
    if not cells:
        raise PlotError(f"{shown(path)} holds no .subckt")
    extracted = re.findall(r"^\* (\w+), extracted", text, re.M)
    if not extracted:
        return "transistors, schematic netlists"
    if extracted == ["input_stage"]:
        return "transistors, schematic netlists with the extracted input stage"
    if len(extracted) == len(cells):
        return f"transistors, extracted netlists of all {len(cells)} cells"
    return f"transistors, schematic netlists with {', '.join(extracted)} extracted"


def printed(folder):
    # in order, with None for a figure printed as failed
    path = folder / "run.log"
    if not path.is_file() or not path.stat().st_size:
        raise PlotError(f"{shown(path)} is missing or empty")
    figures = []
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures.append((match[1], float(match[2])))
            except ValueError:
                figures.append((match[1], None))
    return figures


def curve(path, columns):
    # wrdata with wr_singlescale and wr_vecnames: a header line, the scale, then one column a vector
    if not path.is_file():
        raise PlotError(f"{shown(path)} is missing: the bench did not write it")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{shown(path)} is empty")
    if lines[0].split() != columns:
        raise PlotError(f"{shown(path)} has the header {lines[0].split()}, not {columns}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PlotError(f"{shown(path)}, line {number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(words) != len(columns):
            raise PlotError(f"{shown(path)}, line {number}: {len(words)} columns, not {len(columns)}")
    if len(rows) < 2:
        raise PlotError(f"{shown(path)} holds {len(rows)} row of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{shown(path)} holds a value that is not a finite number")
    return dict(zip(columns, data.T))


def model_archive(folder):
    path = folder / "model.npz"
    if not path.is_file() or not path.stat().st_size:
        raise PlotError(f"{shown(path)} is missing or empty: the model bench did not write it")
    try:
        archive = np.load(path, allow_pickle=False)
        data = {name: archive[name] for name in archive.files}
    except (OSError, ValueError) as error:
        raise PlotError(f"{shown(path)} cannot be read: {error}") from None
    wanted = [name for group in MODEL_ARRAYS.values() for name in group] + MODEL_SCALARS
    missing = [name for name in wanted if name not in data]
    if missing:
        raise PlotError(f"{shown(path)} holds no {', '.join(missing)}")
    for group in MODEL_ARRAYS.values():
        for name in group:
            if data[name].ndim != 1 or data[name].size < 2 or not np.all(np.isfinite(data[name])):
                raise PlotError(f"{shown(path)}: {name} is not a row of at least two finite numbers")
    for names in (MODEL_ARRAYS["error"][:3], MODEL_ARRAYS["error"][3:], MODEL_ARRAYS["noise"], MODEL_ARRAYS["thd"]):
        if len({data[name].size for name in names}) != 1:
            raise PlotError(f"{shown(path)}: {', '.join(names)} differ in length")
    for name in MODEL_SCALARS:
        if data[name].size != 1 or not np.isfinite(data[name]).all():
            raise PlotError(f"{shown(path)}: {name} is not one finite number")
        data[name] = float(data[name].reshape(()))
    return data


def number(value, form, unit):
    return "failed" if value is None else f"{value:{form}} {unit}"


# the plots of the transistors

def loop_gain(folder):
    figures = printed(folder)
    fu = [value for name, value in figures if name == "fu_khz"]
    margins = [(name, value) for name, value in figures if name in MARGIN.values()]
    expected = [MARGIN[name] for name, _ in CASES]
    if len(fu) != len(CASES) or [name for name, _ in margins] != expected:
        raise PlotError(f"{shown(folder / 'run.log')} does not print fu_khz and the margin once for each of the "
                        f"{len(CASES)} cases of benches/stability.sp in its order")
    figure, axes = plt.subplots(2, 2, figsize=SIZE, sharex=True)
    for (name, level), fu_khz, (_, margin) in zip(CASES, fu, margins):
        data = curve(folder / f"loop_gain_{name}_{level}.dat", ["frequency", "loop_db", "loop_phase"])
        column = list(RANGES).index(name)
        label = f"{LEVELS[level]}: fu {number(fu_khz, '.3g', 'kHz')}, PM {number(margin, '.1f', 'deg')}"
        line, = axes[0, column].semilogx(data["frequency"], data["loop_db"], lw=1.2, label=label)
        axes[1, column].semilogx(data["frequency"], data["loop_phase"], lw=1.2, color=line.get_color())
        if fu_khz is not None and margin is not None:
            axes[0, column].plot(1e3 * fu_khz, 0, "o", ms=3.5, color=line.get_color())
            axes[1, column].plot(1e3 * fu_khz, margin - 180, "o", ms=3.5, color=line.get_color())
    for column, name in enumerate(RANGES):
        axes[0, column].set_title(f"{RANGES[name]}, 10 pF", fontsize=9)
        axes[0, column].axhline(0, color="0.5", lw=0.6)
        axes[1, column].axhline(-180, color="0.5", lw=0.6)
        # the phase runs on far below -360 degrees above 1 MHz, where the loop gain is long below 1
        axes[1, column].set_ylim(-400, 20)
        axes[0, column].legend(fontsize=6.5, loc="lower left")
        axes[1, column].set_xlabel("frequency (Hz)", fontsize=8)
    axes[0, 0].set_ylabel("loop gain (dB)", fontsize=8)
    axes[1, 0].set_ylabel("loop phase (deg)", fontsize=8)
    title = "Unity-gain loop gain (dots: unity-gain frequency fu and phase margin PM as the bench printed them)"
    return figure, axes.flat, title


def settling(folder):
    figures = printed(folder)
    # the high range runs first: its figures are those before settle_high_us
    high = {}
    for name, value in figures:
        if name == "settle_high_us":
            high[name] = value
            break
        high.setdefault(name, value)
    if "settle_high_us" not in high or any(name not in high for name in ("top", "bottom")):
        raise PlotError(f"{shown(folder / 'run.log')} prints no top, bottom and settle_high_us for the high range")
    data = curve(folder / "settling_high.dat", ["time", "v(out)", "v(inp)"])
    final = {"rising edge at 1 ms": (high["top"], high.get("rise_done")),
             "falling edge at 1.1 ms": (high["bottom"], high.get("fall_done"))}
    if None in (high["top"], high["bottom"]):
        raise PlotError(f"{shown(folder / 'run.log')} prints top or bottom as failed")
    band = 0.01 * abs(high["top"] - high["bottom"])
    figure, axes = plt.subplots(2, 2, figsize=SIZE, sharex="col")
    for column, (edge, start) in enumerate(EDGES.items()):
        time = data["time"]
        near = (time >= start + WINDOW[0]) & (time <= start + WINDOW[1])
        before, after = data["v(inp)"][time < start], data["v(inp)"][(time > start + 1e-6) & (time <= start + WINDOW[1])]
        if not near.sum() or not before.size or not after.size or abs(abs(after[-1] - before[-1]) - 1) > 0.05:
            raise PlotError(f"{shown(folder / 'settling_high.dat')} has no 1 V step of v(inp) at {1e3 * start:g} ms, "
                            "where benches/settling.sp steps it")
        microseconds = 1e6 * (time[near] - start)
        value, done = final[edge]
        axes[0, column].plot(microseconds, data["v(inp)"][near], lw=1.2, label="v(inp)")
        axes[0, column].plot(microseconds, data["v(out)"][near], lw=1.2, label="v(out)")
        axes[1, column].plot(microseconds, 1e3 * (data["v(out)"][near] - value), lw=1.2, color="C1",
                             label="v(out) less its value at the next edge")
        axes[1, column].axhspan(-1e3 * band, 1e3 * band, color="C2", alpha=0.2, label=f"1% band, +-{1e3 * band:.1f} mV")
        axes[1, column].set_ylim(-5e3 * band, 5e3 * band)
        if done is not None:
            axes[1, column].axvline(1e6 * (done - start), color="0.3", lw=0.8, ls="--",
                                    label=f"last entry into the band, {1e6 * (done - start):.2f} us")
        axes[0, column].set_title(edge, fontsize=9)
        axes[0, column].legend(fontsize=6.5)
        axes[1, column].legend(fontsize=6.5, loc="upper right")
        axes[1, column].set_xlabel("time after the edge (us)", fontsize=8)
    axes[0, 0].set_ylabel("voltage (V)", fontsize=8)
    axes[1, 0].set_ylabel("error (mV)", fontsize=8)
    title = (f"1 V step, high range, 5 kOhm and 10 pF: settle_high_us = "
             f"{number(high['settle_high_us'], '.2f', 'us')} (the slower edge, as the bench printed it)")
    return figure, axes.flat, title


def psrr(folder):
    figures = dict(printed(folder))
    figure, axis = plt.subplots(figsize=SIZE)
    for name in RANGES:
        wanted = [f"psrr_{name}_100hz_db", f"psrr_{name}_10khz_db", f"psrr_{name}_min_db", f"psrr_{name}_min_khz"]
        if any(figure_name not in figures for figure_name in wanted):
            raise PlotError(f"{shown(folder / 'run.log')} prints no {' or '.join(wanted)}")
        at_100hz, at_10khz, lowest, lowest_khz = (figures[figure_name] for figure_name in wanted)
        data = curve(folder / f"psrr_{name}.dat", ["frequency", "psrr_db"])
        label = (f"{RANGES[name]}: {number(at_100hz, '.1f', 'dB')} at 100 Hz, {number(at_10khz, '.1f', 'dB')} at 10 kHz, "
                 f"lowest {number(lowest, '.1f', 'dB')} at {number(lowest_khz, '.3g', 'kHz')}")
        line, = axis.semilogx(data["frequency"], data["psrr_db"], lw=1.2, label=label)
        for frequency, value in ((100, at_100hz), (1e4, at_10khz)):
            if value is not None:
                axis.plot(frequency, value, "o", ms=4, color=line.get_color())
        if lowest is not None and lowest_khz is not None:
            axis.plot(1e3 * lowest_khz, lowest, "v", ms=6, color=line.get_color())
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("PSRR, -20 log10 |v(out)/v(vdd)| (dB)", fontsize=8)
    axis.legend(fontsize=7)
    title = ("Supply rejection at unity gain, INP at mid-supply, 10 pF (dots: the figures the bench printed; "
             "triangles: the lowest rejection)")
    return figure, [axis], title


# the plots of the model

def model_error(folder):
    data = model_archive(folder)
    figure, axis = plt.subplots(figsize=SIZE)
    for name in RANGES:
        line, = axis.plot(data[f"{name}_vin"], data[f"{name}_error_transistors_mv"], lw=1.4,
                          label=f"{RANGES[name]}, transistors")
        axis.plot(data[f"{name}_vin"], data[f"{name}_error_model_mv"], lw=1.2, ls="--", color=line.get_color(),
                  label=f"{RANGES[name]}, model")
    axis.set_xlabel("input level (V)", fontsize=8)
    axis.set_ylabel("error (mV)", fontsize=8)
    axis.legend(fontsize=7)
    title = f"Error against input level, model and transistors: agreement_mv = {data['agreement_mv']:.3g} mV"
    return figure, [axis], title


def model_noise(folder):
    data = model_archive(folder)
    for name in ("noise_model_v_rthz", "noise_transistors_v_rthz", "noise_frequency_hz"):
        if np.any(data[name] <= 0):
            raise PlotError(f"{shown(folder / 'model.npz')}: {name} holds a value that is not positive, "
                            "which a log-log plot cannot show")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.axvspan(*NOISE_BAND, color="0.85", label="10 Hz to 1 kHz")
    axis.loglog(data["noise_frequency_hz"], data["noise_transistors_v_rthz"], lw=1.4, label="transistors (.noise)")
    axis.loglog(data["noise_frequency_hz"], data["noise_model_v_rthz"], lw=1.2, ls="--",
                label="model (input and summing stages' .noise)")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("output noise density (V/sqrt(Hz))", fontsize=8)
    axis.legend(fontsize=7)
    title = (f"Output noise density, low range, 1 MOhm: dynamic_range_db = {data['dynamic_range_db']:.1f} dB (model), "
             f"{data['dynamic_range_transistors_db']:.1f} dB (transistors)")
    return figure, [axis], title


def model_thd(folder):
    data = model_archive(folder)
    frequency = data["thd_frequency_hz"]
    at = np.flatnonzero(np.abs(frequency - THD_FUNDAMENTAL) <= 0.01 * THD_FUNDAMENTAL)
    sources = {"model": data["thd_amplitude_v"], "transistors (transient)": data["thd_amplitude_transistors_v"]}
    if at.size != 1 or min(amplitude[at[0]] for amplitude in sources.values()) <= 0:
        raise PlotError(f"{shown(folder / 'model.npz')}: thd_frequency_hz holds no single bin at "
                        f"{THD_FUNDAMENTAL} Hz with a positive amplitude, so no harmonic can be given in dBc")
    harmonics = [index for index in range(frequency.size) if index != at[0]]
    order = frequency[harmonics] / THD_FUNDAMENTAL
    figure, axis = plt.subplots(figsize=SIZE)
    bottom, zero = 0.0, []
    for shift, (name, amplitude) in zip((-0.12, 0.12), sources.items()):
        shown_bins = [index for index in harmonics if amplitude[index] > 0]
        zero += [f"{name} {frequency[index]:g} Hz" for index in harmonics if amplitude[index] <= 0]
        if not shown_bins:
            continue
        level = 20 * np.log10(amplitude[shown_bins] / amplitude[at[0]])
        bottom = min(bottom, np.floor(level.min() / 20) * 20 - 20)
        line = axis.plot(frequency[shown_bins] / THD_FUNDAMENTAL + shift, level, "o", ms=4, label=name)[0]
        axis.vlines(frequency[shown_bins] / THD_FUNDAMENTAL + shift, -200, level, lw=2, color=line.get_color())
    axis.set_ylim(bottom or -120, 0)
    if zero:
        axis.text(0.02, 0.97, f"zero, not drawn: {', '.join(zero)}", transform=axis.transAxes, va="top", fontsize=7)
    axis.set_xticks(order)
    axis.set_xticklabels([f"{value:g}" for value in order], fontsize=7)
    axis.set_xlabel(f"harmonic (multiple of {THD_FUNDAMENTAL} Hz)", fontsize=8)
    axis.set_ylabel("level against the fundamental (dBc)", fontsize=8)
    axis.legend(fontsize=7, loc="upper right")
    title = (f"Output spectrum of a 1 Vpp {THD_FUNDAMENTAL} Hz sine, 5 kOhm: thd_db = {data['thd_db']:.1f} dB (model), "
             f"thd_transistor_db = {data['thd_transistor_db']:.1f} dB")
    return figure, [axis], title


# drawing

PLOTS = {"loop_gain.png": ("stability", loop_gain), "settling.png": ("settling", settling), "psrr.png": ("psrr", psrr)}
MODEL_PLOTS = {"error.png": (MODEL, model_error), "noise.png": (MODEL, model_noise), "thd.png": (MODEL, model_thd)}


def finish(figure, axes, title, bench, folder):
    source = netlists(folder)
    if bench == MODEL:
        source = f"the error-and-noise model against {source}"
    for axis in axes:
        axis.grid(True, which="both", lw=0.3, color="0.85")
        axis.tick_params(labelsize=7)
    figure.suptitle(f"{title}\n{conditions(folder)}; {source}", fontsize=8.5)
    figure.text(0.005, 0.005, f"Generated by analysis/plots.py (make plots) from signoff sim signoff/buffer.toml "
                f"{bench} --corner {CORNER}, run folder {shown(folder)}", fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.025, 1, 1))
    return f"{title}; {conditions(folder)}; {source}; generated by analysis/plots.py from {shown(folder)}"


def draw(runs, out):
    runs, out = Path(runs), Path(out)
    configured_benches()
    plots = PLOTS | MODEL_PLOTS
    say(f"generating {', '.join(shown(out / name) for name in plots)} from the runs in {shown(runs)}")
    # every figure is made before any file is written, so a failed read leaves the folder as it was
    made = []
    for name, (bench, function) in plots.items():
        folder = run_folder(runs, bench)
        figure, axes, title = function(folder)
        made.append((name, bench, figure, finish(figure, axes, title, bench, folder)))
    out.mkdir(parents=True, exist_ok=True)
    for name, bench, figure, description in made:
        path = out / name
        figure.savefig(path, dpi=DPI, metadata={"Software": "analysis/plots.py", "Description": description},
                       pil_kwargs={"optimize": True})
        plt.close(figure)
        say(f"wrote {shown(path)} ({path.stat().st_size // 1024} kB), generated from the {bench} run")


def main(arguments):
    try:
        if arguments == ["benches"]:
            print(" ".join(configured_benches()))
        elif len(arguments) == 3 and arguments[0] == "draw":
            draw(*arguments[1:])
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except PlotError as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        print("plots.py: no plot was written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
