import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))
import plots  # noqa: E402


def test_benches_are_those_with_curves_and_the_model():
    done = subprocess.run([sys.executable, "analysis/plots.py", "benches"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split() == ["stability", "settling", "psrr", "model"]


def test_draw_fails_and_writes_nothing_without_runs(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "analysis" / "plots.py"), "draw", str(tmp_path / "runs"),
                           str(tmp_path / "out")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "spec/stability/tt is missing" in done.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, words", [
    (None, "is missing"),
    ("", "is empty"),
    (" frequency psrr_db\n", "holds 0 row"),
    (" frequency loop_db\n 1 2\n 10 3\n", "has the header"),
    (" frequency psrr_db\n 1 2\n 10 failed\n", "not a row of numbers"),
    (" frequency psrr_db\n 1 2\n 10 nan\n", "not a finite number"),
])
def test_a_curve_that_is_missing_empty_or_garbled_stops_the_plots(tmp_path, text, words):
    path = tmp_path / "psrr_low.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(plots.PlotError, match=words):
        plots.curve(path, ["frequency", "psrr_db"])


def test_a_figure_printed_as_failed_is_read_as_none(tmp_path):
    (tmp_path / "run.log").write_text("fu_khz = 3.1e+01\npm_low_deg = failed\nno figure here\n")
    assert plots.printed(tmp_path) == [("fu_khz", 31.0), ("pm_low_deg", None)]


def psrr_run(folder, least):
    lines = []
    for name, (depth, frequency) in least.items():
        lines += [f"psrr_{name}_100hz_db = 55", f"psrr_{name}_10khz_db = 16", f"psrr_{name}_min_db = {depth}",
                  f"psrr_{name}_min_khz = {frequency}"]
        curve = [" frequency psrr_db"] + [f" {10.0 ** power} {abs(power - 4.5) * 10 + 5}" for power in range(-1, 9)]
        (folder / f"psrr_{name}.dat").write_text("\n".join(curve) + "\n")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_the_psrr_plot_marks_the_lowest_rejection_where_the_bench_printed_it(tmp_path):
    psrr_run(tmp_path, {"low": ("5.61", "44.7"), "high": ("15.2", "562")})
    figure, axes, _ = plots.psrr(tmp_path)
    marks = [value for line in axes[0].lines if line.get_marker() == "v" for value in line.get_xydata()[0]]
    assert marks == pytest.approx([44.7e3, 5.61, 562e3, 15.2])
    labels = axes[0].get_legend_handles_labels()[1]
    assert "lowest 5.6 dB at 44.7 kHz" in labels[0] and "lowest 15.2 dB at 562 kHz" in labels[1]
    plots.plt.close(figure)


def test_the_psrr_plot_marks_no_lowest_rejection_that_failed(tmp_path):
    psrr_run(tmp_path, {"low": ("failed", "failed"), "high": ("15.2", "562")})
    figure, axes, _ = plots.psrr(tmp_path)
    marks = [value for line in axes[0].lines if line.get_marker() == "v" for value in line.get_xydata()[0]]
    assert marks == pytest.approx([562e3, 15.2])
    assert "lowest failed at failed" in axes[0].get_legend_handles_labels()[1][0]
    plots.plt.close(figure)


@pytest.mark.parametrize("heads, says", [
    (["* reference, extracted", "* input_stage, extracted", "* summing_stage, extracted", "* output_stage, extracted"],
     "transistors, extracted netlists of all 4 cells"),
    (["* input_stage, extracted", "** sch_path: cells/reference.sch", "** sch_path: cells/summing_stage.sch",
      "** sch_path: cells/output_stage.sch"], "transistors, schematic netlists with the extracted input stage"),
    (["** sch_path: cells/input_stage.sch", "* summing_stage, extracted", "** sch_path: cells/reference.sch",
      "** sch_path: cells/output_stage.sch"], "transistors, schematic netlists with summing_stage extracted"),
])
def test_the_netlists_are_named_as_they_were_simulated(tmp_path, heads, says):
    cells = ["reference", "input_stage", "summing_stage", "output_stage"]
    order = [next(cell for cell in cells if cell in head) for head in heads]
    text = "".join(f"{head}\n.subckt {cell} VDD VSS\n.ends\n" for head, cell in zip(heads, order))
    (tmp_path / "cells.spice").write_text(text)
    assert plots.netlists(tmp_path) == says
