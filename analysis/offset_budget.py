"""Input-referred offset budget of the buffer by matched group, at tt.

Each transistor of the input, summing and output stages gets a 1 mV source in series with its gate, stepped on
in a window of its own while the buffer follows a fixed input at unity gain in the low range. The step in OUT-INP
is the device's sensitivity s (its gm against the input pair's). The kit gives each device a threshold sigma of
A_VT / sqrt(W L), so its share of the offset sigma is s A_VT / sqrt(W L), and a group's share is the root sum of
squares of its devices'. The step at the hand-over is the difference between the offsets at the two ends.
"""
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
CELLS = ["input_stage", "summing_stage", "output_stage"]
WINDOW = 200e-6
SETTLE = 3e-3
VDD = 1.8
LEVELS = {"150 mV": 0.15, "mid-supply": VDD / 2, "VDD-150 mV": VDD - 0.15}
GROUPS = {
    "pair 1 (M11, M12)": ["xinput.XM11", "xinput.XM12"],
    "pair 2 (M13, M14)": ["xinput.XM13", "xinput.XM14"],
    "followers (M9, M10)": ["xinput.XM9", "xinput.XM10"],
    "follower sinks (M4, M5)": ["xinput.XM4", "xinput.XM5"],
    "folding sinks (MFSP, MFSN)": ["xsumming.XMFSP", "xsumming.XMFSN"],
    "PMOS mirror (MM1, MM2)": ["xsumming.XMM1", "xsumming.XMM2"],
    "PMOS cascodes (MK1, MK2)": ["xsumming.XMK1", "xsumming.XMK2"],
    "folding cascodes (MCCP, MCCN)": ["xsumming.XMCCP", "xsumming.XMCCN"],
}
DEVICE = re.compile(r"^(XM\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) (.*)$", re.M)


def matching_constants():
    text = (PDK / "continuous" / "models_global.spice").read_text()
    return {name: float(value) for name, value in re.findall(r"sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([\d.eE+-]+)", text)}


def stepped_netlists(folder):
    """Write the three cells with a stepped gate source on every device; return the devices in window order."""
    devices = []
    for cell, instance in zip(CELLS, ["xinput", "xsumming", "xoutput"]):
        text = (ROOT / "build" / "netlist" / f"{cell}.spice").read_text().replace("\n+", " ")

        def stepped(match):
            name, drain, gate, source, body, model, rest = match.groups()
            on = SETTLE + 2 * len(devices) * WINDOW
            width = float(re.search(r"\bW=([\d.]+)", rest)[1])
            length = float(re.search(r"\bL=([\d.]+)", rest)[1])
            devices.append((f"{instance}.{name}", model, width, length, on))
            return (f"v_{name} g_{name} {gate} pwl(0 0 {on} 0 {on + 1e-6} 1m {on + WINDOW} 1m {on + WINDOW + 1e-6} 0)\n"
                    f"{name} {drain} g_{name} {source} {body} sky130_fd_pr__{model} {rest}")

        (folder / f"{cell}.spice").write_text(DEVICE.sub(stepped, text))
    return devices


def sensitivities(level, folder, devices):
    end = SETTLE + 2 * len(devices) * WINDOW + WINDOW
    buffer = (ROOT / "cells" / "buffer.spice").read_text().replace("../build/netlist/reference", f"{ROOT}/build/netlist/reference")
    buffer = buffer.replace("../build/netlist/", f"{folder}/")
    deck = folder / "budget.sp"
    deck.write_text(f"""* offset sensitivities at {level} V
.lib {PDK}/sky130.lib.spice tt
.temp 27
.param vdd={VDD}
{buffer}
vsupply vdd 0 pwl(0 0 10u {VDD})
vmid mid 0 pwl(0 0 10u {VDD / 2})
vsignal signal 0 pwl(0 0 10u {level})
rsource signal inp 10k
vrange rangesrc 0 0
rrange rangesrc range 1k
xdut vdd 0 inp out out range en buffer
ren vdd en 1k
rload out mid 1meg
cload out mid 10p
.control
save v(out) v(inp)
tran 5u {end} 0 5u
let err = v(out) - v(inp)
wrdata {folder}/err.txt err
.endc
.end
""")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    result = folder / "err.txt"
    if done.returncode != 0 or not result.is_file():
        sys.exit(f"offset budget: ngspice failed at {level} V\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    time, error = np.loadtxt(result, unpack=True)

    def error_at(moment):
        return np.interp(moment, time, error)

    found = {}
    for name, _, _, _, on in devices:
        baseline = (error_at(on - 1e-6) + error_at(on + 2 * WINDOW - 1e-6)) / 2
        found[name] = (error_at(on + WINDOW - 1e-6) - baseline) / 1e-3
    return found


def main():
    constants = matching_constants()
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        devices = stepped_netlists(folder)
        sigma_vt = {name: constants[model] / math.sqrt(width * length) for name, model, width, length, _ in devices}
        slopes = {label: sensitivities(level, folder, devices) for label, level in LEVELS.items()}

    low, high = slopes["150 mV"], slopes["VDD-150 mV"]

    def share(names, slope):
        return 1e3 * math.sqrt(sum((slope[name] * sigma_vt[name]) ** 2 for name in names))

    grouped = [name for names in GROUPS.values() for name in names]
    others = [name for name in sigma_vt if name not in grouped]
    rows = list(GROUPS.items()) + [("every other device", others), ("total", list(sigma_vt))]
    step = {name: high[name] - low[name] for name in sigma_vt}
    print("group | sigma VT of one device (mV) | " + " | ".join(f"at {label} (mV)" for label in LEVELS) + " | hand-over step (mV)")
    for label, names in rows:
        one = f"{1e3 * sigma_vt[names[0]]:.2f}" if label in GROUPS else ""
        shares = " | ".join(f"{share(names, slopes[level]):.2f}" for level in LEVELS)
        print(f"{label} | {one} | {shares} | {share(names, step):.2f}")


if __name__ == "__main__":
    main()
