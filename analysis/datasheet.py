import json
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
LEAVES = [("reference", "Reference"), ("input_stage", "Input stage"), ("summing_stage", "Summing stage"),
          ("output_stage", "Output stage")]
SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"(\w+)=(\S+?)(?:,|$)")

# parameter, condition, bench.figure, unit, source, which value of a corner's cases counts
ROWS = [
    ("Supply current", "low range, INP at mid-supply", "supply.idd_low_ua", "uA", "extracted", "max"),
    ("Supply current", "high range, INP at mid-supply", "supply.idd_high_ua", "uA", "extracted", "max"),
    ("Output quiescent current", "low range", "supply.iq_low_na", "nA", "extracted", "max"),
    ("Output quiescent current", "high range", "supply.iq_high_ua", "uA", "extracted", "max"),
    ("Follow error", "1 Vpp, 100 Hz, both ranges", "follow.error_mv", "mV", "extracted", "max"),
    ("Error change, 100 mV to VDD-100 mV", "low range, 1 MOhm", "error_sweep.error_pp_mv", "mV", "extracted", "max"),
    ("Error change, 150 mV to VDD-150 mV", "high range, 5 kOhm, ramp", "tracking.error_mv", "mV", "extracted", "max"),
    ("Error change, static", "low range, 1 MOhm", "model.error_span_low_mv", "mV", "extracted", "max"),
    ("Error change, static", "high range, 5 kOhm", "model.error_span_high_mv", "mV", "extracted", "max"),
    ("Model against transistors", "every input level, both ranges", "model.agreement_mv", "mV", "model", "max"),
    ("THD", "1 Vpp, 200 Hz, 5 kOhm, high range", "model.thd_db", "dB", "model", "max"),
    ("THD", "the same from a transient of the whole buffer", "model.thd_transistor_db", "dB", "extracted", "max"),
    ("THD", "1.4 Vpp, 200 Hz, 5 kOhm, high range", "model.thd_wide_db", "dB", "model", "max"),
    ("THD", "the same from a transient of the whole buffer", "model.thd_wide_transistor_db", "dB", "extracted", "max"),
    ("Dynamic range", "1.2 Vpp against noise, 10 Hz to 1 kHz, low range", "model.dynamic_range_db", "dB", "model", "min"),
    ("Dynamic range", "the same from the whole buffer's .noise", "model.dynamic_range_transistors_db", "dB", "extracted", "min"),
    ("Input noise, 10 Hz to 1 kHz", "input stage's own, low range", "model.noise_input_stage_uv", "uV rms", "model", "max"),
    ("Input noise, 10 Hz to 1 kHz", "summing stage's, referred to the input, low range", "model.noise_summing_stage_uv", "uV rms", "model", "max"),
    ("Transconductance Gm", "mid-supply, low range", "model.gm_low_us", "uS", "extracted", "min"),
    ("Transconductance Gm", "mid-supply, high range", "model.gm_high_us", "uS", "extracted", "min"),
    ("Loop gain at 200 Hz", "mid-supply, high range, 5 kOhm", "model.loop_gain_high_200hz_db", "dB", "model", "min"),
    ("Loop gain at 200 Hz", "largest over OUT within 0.55 V of mid-supply, high range, 5 kOhm", "model.loop_gain_high_200hz_most_db", "dB", "model", "max"),
    ("Unity-gain frequency", "both ranges and three input levels, the low range lowest", "stability.fu_khz", "kHz", "extracted", "min"),
    ("Phase margin", "low range, 1 MOhm and 10 pF, three input levels", "stability.pm_low_deg", "deg", "extracted", "min"),
    ("Phase margin", "high range, 5 kOhm and 10 pF, three input levels", "stability.pm_high_deg", "deg", "extracted", "min"),
    ("Settling to 1%", "1 V step, high range, 5 kOhm and 10 pF", "settling.settle_high_us", "us", "extracted", "max"),
    ("Settling to 1%", "100 mV step, low range, 1 MOhm and 10 pF", "settling.settle_low_us", "us", "extracted", "max"),
    ("Start-up", "after the supply reaches 90%, 10 us and 1 ms ramps, both ranges", "startup.start_us", "us", "extracted", "max"),
    ("RANGE glitch", "RANGE rising at the positive sine peak and falling at the negative one, 1 kOhm and 1 ns edge", "follow.glitch_mv", "mV", "extracted", "max"),
    ("RANGE recovery", "back within 5 mV, the same edges", "follow.recovery_us", "us", "extracted", "max"),
    ("RANGE join", "RANGE rising until the output stage and then the class-AB stacks have joined", "follow.join_us", "us",
     "extracted", "max"),
    ("Supply rejection", "100 Hz, low range", "psrr.psrr_low_100hz_db", "dB", "extracted", "min"),
    ("Supply rejection", "10 kHz, low range", "psrr.psrr_low_10khz_db", "dB", "extracted", "min"),
    ("Supply rejection", "100 Hz, high range", "psrr.psrr_high_100hz_db", "dB", "extracted", "min"),
    ("Supply rejection", "10 kHz, high range", "psrr.psrr_high_10khz_db", "dB", "extracted", "min"),
    ("Supply rejection", "lowest from 0.1 Hz to 100 MHz, low range", "psrr.psrr_low_min_db", "dB", "extracted", "min"),
    ("Supply rejection", "lowest from 0.1 Hz to 100 MHz, high range", "psrr.psrr_high_min_db", "dB", "extracted", "min"),
    ("Frequency of the lowest rejection", "low range", "psrr.psrr_low_min_khz", "kHz", "extracted", "min"),
    ("Frequency of the lowest rejection", "high range", "psrr.psrr_high_min_khz", "kHz", "extracted", "min"),
]

LOADS = [("mid_1meg", "1 MOhm to mid-supply"), ("mid_5k", "5 kOhm to mid-supply"), ("vss_5k", "5 kOhm to VSS"),
         ("vdd_5k", "5 kOhm to VDD")]
RANGES = [("low", "low range"), ("high", "high range")]

# the figures given at each corner, each table in a file of its own beside the main one, with the rows of ROWS
CORNER_TABLES = {
    "psrr": [
        ("Lowest supply rejection", f"{range_text}, 0.1 Hz to 100 MHz", f"psrr.psrr_{range_name}_min_db", "dB",
         "extracted", "min")
        for range_name, range_text in RANGES
    ] + [
        ("Frequency of the lowest rejection", range_text, f"psrr.psrr_{range_name}_min_khz", "kHz", "extracted", "min")
        for range_name, range_text in RANGES
    ] + [
        ("Highest corner of a first-order VDD filter", f"{range_text}, OUT within a tenth of the ripple",
         f"psrr.psrr_{range_name}_filter_khz", "kHz", "extracted", "min")
        for range_name, range_text in RANGES
    ] + [
        ("Supply rejection at 100 MHz", f"{range_text}, {load_text}", f"psrr.psrr_{range_name}_100mhz{suffix}_db", "dB",
         "extracted", "min")
        for range_name, range_text in RANGES
        for suffix, load_text in (("", "10 pF"), ("_1pf", "1 pF"))
    ],
    "swing": [
        row
        for range_name, range_text in RANGES
        for load, load_text in LOADS
        for row in (
            ("VDD minus highest OUT", f"{range_text}, {load_text}", f"swing.swing_{range_name}_{load}_top_mv", "mV",
             "extracted", "max"),
            ("Lowest OUT", f"{range_text}, {load_text}", f"swing.swing_{range_name}_{load}_bottom_mv", "mV",
             "extracted", "max"),
        )
    ] + [
        row
        for range_name, range_text in RANGES
        for row in (
            ("Output current, sourced", f"{range_text}, OUT held at mid-supply", f"output_current.iout_{range_name}_source_ua",
             "uA", "extracted", "min"),
            ("Output current, sunk", f"{range_text}, OUT held at mid-supply", f"output_current.iout_{range_name}_sink_ua",
             "uA", "extracted", "min"),
        )
    ],
    "load_step": [
        row
        for step, step_text in (("connect", "connected"), ("disconnect", "disconnected"))
        for side in ("above", "below")
        for row in (
            ("Peak error", f"5 kOhm {step_text}, OUT 0.5 V {side} mid-supply", f"load_step.peak_{step}_{side}_mv",
             "mV", "extracted", "max"),
            ("Recovery to within 1 mV", f"5 kOhm {step_text}, OUT 0.5 V {side} mid-supply",
             f"load_step.recovery_{step}_{side}_us", "us", "extracted", "max"),
        )
    ],
    "power": [
        ("Shutdown current", "EN low, both ranges, INP at 0.1 V, mid-supply and VDD-0.1 V", "shutdown.idd_off_na", "nA",
         "extracted", "max"),
        ("OUT leakage", "EN low, OUT held at 0.1 V and VDD-0.1 V", "shutdown.out_leak_na", "nA", "extracted", "max"),
        ("Wake time to within 1 mV", "low range, 1 MOhm and 10 pF", "wake.wake_low_us", "us", "extracted", "max"),
        ("Wake time to within 1 mV", "high range, 5 kOhm and 10 pF", "wake.wake_high_us", "us", "extracted", "max"),
        ("Energy of one reading", "low range, 1 MOhm, EN rising until OUT is within 1 mV", "wake.energy_low_nj", "nJ",
         "extracted", "max"),
        ("Energy of one reading", "high range, 5 kOhm, EN rising until OUT is within 1 mV", "wake.energy_high_nj", "nJ",
         "extracted", "max"),
        ("Wake time", "EN low for 200 us, low range", "mode.toggle_low_us", "us", "extracted", "max"),
        ("Wake time", "EN low for 200 us, high range", "mode.toggle_high_us", "us", "extracted", "max"),
        ("Wake time", "EN low for 2 us, high range", "mode.pulse_us", "us", "extracted", "max"),
        ("Wake time", "EN and RANGE rising together, high range", "mode.together_us", "us", "extracted", "max"),
        ("Wake time", "EN raised 2 ms after a 10 us supply ramp made with EN low", "mode.ramp_fast_us", "us",
         "extracted", "max"),
        ("Wake time", "EN raised 2 ms after a 1 ms supply ramp made with EN low", "mode.ramp_slow_us", "us",
         "extracted", "max"),
        ("Shutdown current", "EN low, after RANGE was raised or lowered", "mode.range_off_na", "nA", "extracted", "max"),
        ("Shutdown current", "EN low since a 10 us supply ramp", "mode.ramp_fast_off_na", "nA", "extracted", "max"),
        ("Shutdown current", "EN low since a 1 ms supply ramp", "mode.ramp_slow_off_na", "nA", "extracted", "max"),
    ] + [
        (gate_text, edge_text, f"out_edge.{gate}_excursion{edge}_mv", "mV", "extracted", "max")
        for edge, edge_text in [("", "EN low, OUT moved 1.6 V in 100 ns by another driver"),
                                ("_30ns", "the same in 30 ns"), ("_10ns", "the same in 10 ns")]
        for gate, gate_text in [("gp", "GP away from VDD"), ("gn", "GN away from VSS")]
    ],
    "drawn": [
        ("Phase margin", f"{range_text}, {netlist_text}", f"{stem}stability.pm_{range_name}_deg", "deg", source, "min")
        for range_name, range_text in RANGES
        for stem, netlist_text, source in (("", "four extracted leaves", "extracted"),
                                           ("drawn_", "whole extracted layout", "layout"))
    ],
    "pins": [
        ("Supply current", "RANGE at 0, EN high, INP at mid-supply", "pins.idd_range_low_ua", "uA", "extracted", "max"),
        ("Supply current", "RANGE at 0.35 VDD, EN high", "pins.idd_range_035_ua", "uA", "extracted", "max"),
        ("Supply current", "RANGE at VDD/2, EN high", "pins.idd_range_mid_ua", "uA", "extracted", "max"),
        ("Supply current", "RANGE at VDD, EN high", "pins.idd_range_high_ua", "uA", "extracted", "max"),
        ("Supply current", "EN at VDD/2, RANGE low", "pins.idd_en_mid_ua", "uA", "extracted", "max"),
        ("Supply current", "EN at 0.35 VDD, RANGE low", "pins.idd_en_035_ua", "uA", "extracted", "max"),
        ("Peak supply current", "RANGE rising in 1 ms, INP 0.5 V above mid-supply", "pins.idd_range_slow_peak_ua", "uA",
         "extracted", "max"),
        ("Mean supply current", "over the same 1 ms", "pins.idd_range_slow_avg_ua", "uA", "extracted", "max"),
        ("Peak error", "5 kOhm connected 50 us after RANGE rises, OUT 0.5 V above mid-supply",
         "pins.join_error_mv", "mV", "extracted", "max"),
        ("Peak error", "5 kOhm connected as RANGE rises, OUT 0.5 V above mid-supply", "pins.sag_mv", "mV", "extracted",
         "max"),
        ("Back within 5 mV", "the same", "pins.sag_recover_us", "us", "extracted", "max"),
    ],
}


def read_summaries(folder, stem=""):
    """Figures from the summary lines that signoff sim printed, one file for each corner. The whole layout's runs
    are in files of their own, whose stem their figures' names take too."""
    figures = {}
    for corner in CORNERS:
        path = Path(folder) / f"{stem}{corner}.log"
        if not path.is_file():
            sys.exit(f"datasheet.py: {path} is missing; make datasheet writes it")
        for line in path.read_text().splitlines():
            match = SUMMARY.match(line)
            if not match or match[2] != corner:
                continue
            # signoff shows the first 30 figures of a bench alone, so a longer list would lose the rest
            if re.search(r" and \d+ more$", match[3]):
                sys.exit(f"datasheet.py: {path}: {match[1]} printed more figures than its summary line shows")
            for name, value in FIGURE.findall(match[3]):
                low, _, high = value.partition("..")
                try:
                    figures[(f"{stem}{match[1]}.{name}", corner)] = (float(low), float(high or low))
                except ValueError:
                    sys.exit(f"datasheet.py: {path}: {match[1]}.{name} printed '{value}', not a number")
    return figures


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def worst_at(figures, figure, corner, worst):
    if (figure, corner) not in figures:
        sys.exit(f"datasheet.py: no figure {figure} at {corner}")
    low, high = figures[(figure, corner)]
    return high if worst == "max" else low


def list_table(columns):
    return [".. list-table::", "   :header-rows: 1", "   :widths: 22 34 8 8 8 7 13", "",
            f"   * - {columns[0]}"] + [f"     - {column}" for column in columns[1:]]


def table(figures):
    lines = list_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source"])
    for parameter, condition, figure, unit, source, worst in ROWS:
        values = {corner: worst_at(figures, figure, corner, worst) for corner in CORNERS}
        every = [value for (name, _), pair in figures.items() if name == figure for value in pair]
        lines += [
            f"   * - {parameter}",
            f"     - {condition}",
            f"     - {number(min(every))}",
            f"     - {number(values['tt'])}",
            f"     - {number(max(every))}",
            f"     - {unit}",
            f"     - {source}",
        ]
    return "\n".join(lines) + "\n"


def corner_table(figures, rows):
    lines = list_table(["Parameter", "Conditions", *CORNERS, "Unit", "Source"])
    for parameter, condition, figure, unit, source, worst in rows:
        lines += [f"   * - {parameter}", f"     - {condition}"]
        lines += [f"     - {number(worst_at(figures, figure, corner, worst))}" for corner in CORNERS]
        lines += [f"     - {unit}", f"     - {source}"]
    return "\n".join(lines) + "\n"


def read_areas(folder):
    """Each leaf's and the whole buffer's area and wiring capacitance, from the report of signoff's LVS and extraction
    of its layout."""
    areas = {}
    for cell, configuration in [(cell, cell) for cell, _ in LEAVES] + [("buffer", "buffer_drawn")]:
        path = Path(folder) / configuration / "report.json"
        if not path.is_file():
            sys.exit(f"datasheet.py: {path} is missing; make datasheet writes it")
        figures = json.loads(path.read_text()).get("figures", {})
        for name in ("area_um2", "wiring_fF"):
            if f"{cell}.{name}" not in figures:
                sys.exit(f"datasheet.py: {path} gives no {cell}.{name}")
        areas[cell] = (figures[f"{cell}.area_um2"], figures[f"{cell}.wiring_fF"])
    return areas


def area_table(areas):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 40 30 30", "",
             "   * - Block", "     - Area (um2)", "     - Wiring capacitance (fF)"]
    leaves = [sum(areas[cell][kind] for cell, _ in LEAVES) for kind in (0, 1)]
    whole = areas["buffer"]
    rows = [(name, *areas[cell]) for cell, name in LEAVES] + [
        ("Four leaves", *leaves),
        ("Top level, placement and wiring", whole[0] - leaves[0], whole[1] - leaves[1]),
        ("Whole buffer", *whole),
    ]
    for name, area, wiring in rows:
        lines += [f"   * - {name}", f"     - {area:.0f}", f"     - {wiring:.0f}"]
    return "\n".join(lines) + "\n"


def beside(path, name):
    path = Path(path)
    return path.with_name(f"{path.stem}_{name}{path.suffix}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 analysis/datasheet.py RUNS TABLE REPORTS")
    header = (".. generated by analysis/datasheet.py (make datasheet) from signoff sim of the buffer's benches at tt,\n"
              "   ss_cold and ff_hot; do not edit by hand\n\n")
    figures = read_summaries(sys.argv[1]) | read_summaries(sys.argv[1], "drawn_")
    areas = read_areas(sys.argv[3])

    # every table is made before any is written, so a missing figure leaves no file half updated
    texts = {Path(sys.argv[2]): header + table(figures)}
    for name, rows in CORNER_TABLES.items():
        texts[beside(sys.argv[2], name)] = header + corner_table(figures, rows)
    texts[beside(sys.argv[2], "area")] = (".. generated by analysis/datasheet.py (make datasheet) from signoff's LVS and\n"
                                          "   extraction of each leaf's layout and the whole buffer's; do not edit by hand\n\n" + area_table(areas))
    for path, text in texts.items():
        path.write_text(text)
        print(f"datasheet.py: generated {path} from the runs in {sys.argv[1]}")
