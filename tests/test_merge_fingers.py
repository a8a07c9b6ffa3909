import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

EXTRACTED = """* cell, extracted by Magic
.subckt cell VDD VSS A B
X0 A g VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.1 ps=1.1 w=2 l=4
X1 VDD g A VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.4 ps=2.4 w=2 l=4
X2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.2 as=0.2 ps=2.2 w=2 l=4
X3 A g VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.1 ps=1.1 w=1 l=4
X4 B A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=1
X5 A VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=1
C0 A B 1e-15
.ends cell
"""


def fields(line):
    head, *rest = line.split(" ad=")
    return head.split(), dict(item.split("=") for item in ("ad=" + rest[0]).split())


def test_fingers_merge_with_each_side_summed_and_dummies_dropped():
    merged = merge_fingers.merge(EXTRACTED.splitlines())
    devices = [line for line in merged if line.startswith("X")]
    assert len(devices) == 4
    nodes, values = fields(devices[0])
    assert nodes == ["X0", "A", "g", "VDD", "VDD", "sky130_fd_pr__pfet_01v8"]
    # X1 runs the other way, so its source side adds to the drain side on A
    assert float(values["ad"]) == 0.35 and float(values["as"]) == 0.15
    assert float(values["pd"]) == 2.35 and float(values["ps"]) == 1.65
    assert values["w"] == "2" and values["m"] == "2" and values["mult"] == "2"
    # another width is another device
    assert fields(devices[1])[1]["w"] == "1" and fields(devices[1])[1]["m"] == "1"
    assert devices[2].startswith("X4 B A VSS VSS sky130_fd_pr__nfet_01v8")
    assert devices[3] == "X5 A VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10"
    assert "C0 A B 1e-15" in merged and merged[-1] == ".ends cell"


def test_unknown_parameters_stop_the_merge(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(EXTRACTED.replace("w=0.5 l=1\nX5", "w=0.5 l=1 sa=0.3\nX5"))
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source),
                           str(tmp_path / "merged.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "X4 has parameters ['sa']" in done.stderr
    assert not (tmp_path / "merged.spice").exists()


def test_values_with_a_unit_suffix_are_scaled():
    # Magic writes a perimeter of 1053 um as 1.05314k
    lines = ["X0 A g VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=131.00751 ps=1.05314k w=2 l=4",
             "X1 A g VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=500m as=0.4 ps=2.4 w=2 l=4"]
    nodes, values = fields(merge_fingers.merge(lines)[0])
    assert float(values["ps"]) == pytest.approx((1053.14 + 2.4) / 2)
    assert float(values["pd"]) == pytest.approx((2.3 + 0.5) / 2)


def test_a_value_that_is_no_number_stops_the_merge(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(EXTRACTED.replace("ps=1.1 w=2", "ps=1.1x w=2", 1))
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source),
                           str(tmp_path / "merged.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "ps=1.1x is no number" in done.stderr
    assert not (tmp_path / "merged.spice").exists()
