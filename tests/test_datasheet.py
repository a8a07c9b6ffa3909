import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))
import datasheet  # noqa: E402


def summaries(folder, corners=datasheet.CORNERS):
    for number, corner in enumerate(corners):
        figures = ", ".join(f"{name.split('.')[1]}={10 + number}..{20 + number}" for _, _, name, *_ in datasheet.ROWS)
        lines = [f"{bench} {corner}: {figures}" for bench in {row[2].split(".")[0] for row in datasheet.ROWS}]
        (folder / f"{corner}.log").write_text("\n".join(lines) + "\nrow thd_high, met on the schematic\n")


def test_minimum_typical_and_maximum_over_the_corners(tmp_path):
    summaries(tmp_path)
    text = datasheet.table(datasheet.read_summaries(tmp_path))
    rows = text.split("   * - ")[2:]
    assert len(rows) == len(datasheet.ROWS)
    for row, (_, _, _, _, _, worst) in zip(rows, datasheet.ROWS):
        cells = [cell.strip() for cell in row.split("     - ")]
        assert cells[2] == "10"
        assert cells[3] == ("20" if worst == "max" else "10")
        assert cells[4] == "22"


def test_a_missing_corner_stops_the_table(tmp_path):
    summaries(tmp_path, ["tt", "ss_cold"])
    done = subprocess.run([sys.executable, str(ROOT / "analysis" / "datasheet.py"), str(tmp_path),
                           str(tmp_path / "table.rst")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "ff_hot.log is missing" in done.stderr
    assert not (tmp_path / "table.rst").exists()


def test_a_figure_printed_as_failed_stops_the_table(tmp_path):
    summaries(tmp_path)
    log = tmp_path / "tt.log"
    log.write_text(log.read_text().replace("thd_db=10..20", "thd_db=failed", 1))
    done = subprocess.run([sys.executable, str(ROOT / "analysis" / "datasheet.py"), str(tmp_path),
                           str(tmp_path / "table.rst")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "thd_db printed 'failed'" in done.stderr
