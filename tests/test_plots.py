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
