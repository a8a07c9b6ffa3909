import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))
import datasheet  # noqa: E402


EVERY_ROW = datasheet.ROWS + [row for rows in datasheet.CORNER_TABLES.values() for row in rows]


def summaries(folder, corners=datasheet.CORNERS, offsets=(0, 1, 2)):
    # every figure of a corner spans 10..20 plus that corner's offset; the whole layout's runs have files of their own
    for offset, corner in zip(offsets, corners):
        for stem in ("", "drawn_"):
            lines = []
            for bench in sorted({row[2].split(".")[0] for row in EVERY_ROW}):
                if bench.startswith("drawn_") != bool(stem):
                    continue
                figures = ", ".join(f"{name.split('.')[1]}={10 + offset}..{20 + offset}"
                                    for _, _, name, *_ in EVERY_ROW if name.startswith(f"{bench}."))
                lines.append(f"{bench.removeprefix(stem)} {corner}: {figures}")
            (folder / f"{stem}{corner}.log").write_text("\n".join(lines) + "\nrow thd_high, met on the schematic\n")


def reports(folder, areas=(1000, 200, 30, 4, 1500)):
    cells = [(cell, cell) for cell, _ in datasheet.LEAVES] + [("buffer", "buffer_drawn")]
    for (cell, configuration), area in zip(cells, areas):
        (folder / "signoff" / configuration).mkdir(parents=True)
        figures = {f"{cell}.area_um2": area + 0.4, f"{cell}.wiring_fF": area / 10}
        (folder / "signoff" / configuration / "report.json").write_text(
            json.dumps({"verdict": "PARTIAL", "figures": figures}))


def generate(folder):
    if not (folder / "signoff").exists():
        reports(folder)
    return subprocess.run([sys.executable, str(ROOT / "analysis" / "datasheet.py"), str(folder),
                           str(folder / "table.rst"), str(folder / "signoff")], capture_output=True, text=True)


def cells_of(text):
    return [[cell.strip() for cell in row.split("     - ")] for row in text.split("   * - ")[2:]]


@pytest.mark.parametrize("offsets", [(1, 2, 0), (2, 0, 1)])
def test_minimum_typical_and_maximum_over_the_corners(tmp_path, offsets):
    # the least and greatest figures lie at other corners than tt and ff_hot, in either order
    summaries(tmp_path, offsets=offsets)
    text = datasheet.table(datasheet.read_summaries(tmp_path))
    rows = text.split("   * - ")[2:]
    assert len(rows) == len(datasheet.ROWS)
    typical = offsets[datasheet.CORNERS.index("tt")]
    for row, (_, _, _, _, _, worst) in zip(rows, datasheet.ROWS):
        cells = [cell.strip() for cell in row.split("     - ")]
        assert cells[2] == "10"
        assert cells[3] == str((20 if worst == "max" else 10) + typical)
        assert cells[4] == "22"


def test_a_missing_corner_stops_the_table(tmp_path):
    summaries(tmp_path, ["tt", "ss_cold"])
    done = generate(tmp_path)
    assert done.returncode != 0
    assert "ff_hot.log is missing" in done.stderr
    assert not (tmp_path / "table.rst").exists()


def test_a_figure_printed_as_failed_stops_the_table(tmp_path):
    summaries(tmp_path)
    log = tmp_path / "tt.log"
    log.write_text(log.read_text().replace("thd_db=10..20", "thd_db=failed", 1))
    done = generate(tmp_path)
    assert done.returncode != 0
    assert "thd_db printed 'failed'" in done.stderr


def test_the_corner_tables_give_each_corner(tmp_path):
    summaries(tmp_path)
    figures = datasheet.read_summaries(tmp_path) | datasheet.read_summaries(tmp_path, "drawn_")
    for rows in datasheet.CORNER_TABLES.values():
        text = datasheet.corner_table(figures, rows)
        assert text.count("   * - ") == len(rows) + 1
        for cells, (_, _, _, unit, source, worst) in zip(cells_of(text), rows):
            assert cells[2:5] == (["20", "21", "22"] if worst == "max" else ["10", "11", "12"])
            assert cells[5:] == [unit, source]


def test_the_notch_as_psrr_prints_it(tmp_path):
    summaries(tmp_path)
    for corner, depth, frequency in (("tt", "5.5851", "50.119"), ("ss_cold", "4.91", "44.668"),
                                     ("ff_hot", "6.2", "56.234")):
        log = tmp_path / f"{corner}.log"
        log.write_text(log.read_text() + f"psrr {corner}: idd_op_ua=0.59803..11.517, psrr_low_min_db={depth}, "
                       f"psrr_low_min_khz={frequency}, psrr_high_min_db=15.035, psrr_high_min_khz=630.96\n")
    text = datasheet.corner_table(datasheet.read_summaries(tmp_path), datasheet.CORNER_TABLES["psrr"])
    rows = {cells[0] + ", " + cells[1]: cells[2:5] for cells in cells_of(text)}
    assert rows["Lowest supply rejection, low range, 0.1 Hz to 100 MHz"] == ["5.59", "4.91", "6.2"]
    assert rows["Frequency of the lowest rejection, low range"] == ["50.1", "44.7", "56.2"]
    assert rows["Lowest supply rejection, high range, 0.1 Hz to 100 MHz"] == ["15", "15", "15"]


def test_every_table_is_written_beside_the_main_one(tmp_path):
    summaries(tmp_path)
    done = generate(tmp_path)
    assert done.returncode == 0, done.stderr
    for name in [*datasheet.CORNER_TABLES, "area"]:
        assert (tmp_path / f"table_{name}.rst").read_text().startswith(".. generated by analysis/datasheet.py")


def test_the_area_table_gives_each_leaf_the_top_level_and_the_whole(tmp_path):
    summaries(tmp_path)
    reports(tmp_path, (4000, 11764, 3000, 9000, 31000))
    assert generate(tmp_path).returncode == 0
    rows = cells_of((tmp_path / "table_area.rst").read_text())
    assert rows == [["Reference", "4000", "400"], ["Input stage", "11764", "1176"], ["Summing stage", "3000", "300"],
                    ["Output stage", "9000", "900"], ["Four leaves", "27766", "2776"],
                    ["Top level, placement and wiring", "3235", "324"], ["Whole buffer", "31000", "3100"]]


def test_a_missing_whole_layout_run_stops_every_table(tmp_path):
    summaries(tmp_path)
    (tmp_path / "drawn_ss_cold.log").unlink()
    done = generate(tmp_path)
    assert done.returncode != 0
    assert "drawn_ss_cold.log is missing" in done.stderr
    assert not list(tmp_path.glob("*.rst"))


def test_the_whole_layout_is_set_beside_the_four_leaves(tmp_path):
    summaries(tmp_path)
    log = tmp_path / "drawn_tt.log"
    log.write_text(log.read_text().replace("pm_high_deg=10..20", "pm_high_deg=7..20", 1))
    text = datasheet.corner_table(datasheet.read_summaries(tmp_path) | datasheet.read_summaries(tmp_path, "drawn_"),
                                  datasheet.CORNER_TABLES["drawn"])
    rows = {cells[1]: cells[2:] for cells in cells_of(text)}
    assert rows["high range, whole extracted layout"] == ["7", "11", "12", "deg", "layout"]
    assert rows["high range, four extracted leaves"] == ["10", "11", "12", "deg", "extracted"]


def test_a_leaf_without_an_area_stops_every_table(tmp_path):
    summaries(tmp_path)
    reports(tmp_path)
    path = tmp_path / "signoff" / "summing_stage" / "report.json"
    path.write_text(json.dumps({"verdict": "FAIL", "figures": {}}))
    done = generate(tmp_path)
    assert done.returncode != 0
    assert "gives no summing_stage.area_um2" in done.stderr
    assert not list(tmp_path.glob("*.rst"))


@pytest.mark.parametrize("corner, printed, changed, says", [
    ("ss_cold", "swing_low_vss_5k_top_mv=11..21, ", "", "no figure swing.swing_low_vss_5k_top_mv at ss_cold"),
    ("ff_hot", "recovery_disconnect_below_us=12..22", "recovery_disconnect_below_us=failed",
     "load_step.recovery_disconnect_below_us printed 'failed'"),
    ("tt", "recovery_disconnect_below_us=10..20", "recovery_disconnect_below_us=10..20 and 4 more",
     "load_step printed more figures than its summary line shows"),
])
def test_a_missing_failed_or_cut_short_figure_stops_every_table(tmp_path, corner, printed, changed, says):
    summaries(tmp_path)
    log = tmp_path / f"{corner}.log"
    assert printed in log.read_text()
    log.write_text(log.read_text().replace(printed, changed, 1))
    done = generate(tmp_path)
    assert done.returncode != 0
    assert says in done.stderr
    assert not list(tmp_path.glob("*.rst"))
