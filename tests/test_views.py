import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPICE = ROOT / "cells" / "buffer.spice"
SYMBOL = ROOT / "cells" / "buffer.sym"
VERILOG = ROOT / "cells" / "buffer.v"
LEF = ROOT / "build" / "layout" / "buffer.lef"
STANDIN_LEF = CASES / "buffer_standin.lef"
INSTANCE = CASES / "buffer_instance.sch"

# the datasheet's pin table
DIRECTIONS = {"VDD": "inout", "VSS": "inout", "INP": "input", "INN": "input", "OUT": "output",
              "RANGE": "input", "EN": "input"}
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}

# the net that tests/cases/buffer_instance.sch ties to each pin of the symbol
INSTANCE_NETS = {"VDD": "SUPPLY", "VSS": "GROUND", "INP": "SENSE", "INN": "FEEDBACK", "OUT": "DRIVE",
                 "RANGE": "HIGH_RANGE", "EN": "ENABLE"}

SYMBOL_DIRECTIONS = {"in": "input", "out": "output", "inout": "inout"}


# readers, one for each view

def spice_ports(path):
    text = Path(path).read_text().replace("\n+", " ")
    headers = re.findall(r"(?mi)^\.subckt\s+buffer\s+([^\n]*)$", text)
    assert len(headers) == 1, f"{path}: {len(headers)} .subckt buffer lines, expected 1"
    ports = [word for word in headers[0].split() if "=" not in word]
    assert ports, f"{path}: .subckt buffer has no ports"
    return ports


def symbol_pins(path):
    text = Path(path).read_text()
    header = re.search(r"(?ms)^K \{(.*?)^\}", text)
    assert header, f"{path}: no K block"
    assert re.search(r"\btype=subcircuit\b", header[1]), f"{path}: not type=subcircuit"
    assert 'format="@name @pinlist @symname"' in header[1], f"{path}: format is not @name @pinlist @symname"
    assert 'template="name=x1"' in header[1], f"{path}: template is not name=x1"
    assert re.search(r"\bspice_primitive=true\b", header[1]), f"{path}: no spice_primitive=true"

    pins = []
    for line in text.splitlines():
        if not line.startswith("B 5 "):
            continue
        properties = re.search(r"\{(.*)\}\s*$", line)
        assert properties, f"{path}: pin box without properties: {line}"
        fields = dict(re.findall(r"(\w+)=(\S+)", properties[1]))
        assert "name" in fields and "dir" in fields, f"{path}: pin box without name or dir: {line}"
        assert fields["dir"] in SYMBOL_DIRECTIONS, f"{path}: pin {fields['name']} has dir={fields['dir']}"
        assert fields.get("pinnumber") == str(len(pins) + 1), \
            f"{path}: pin {fields['name']} has pinnumber {fields.get('pinnumber')}, expected {len(pins) + 1}"
        pins.append((fields["name"], SYMBOL_DIRECTIONS[fields["dir"]]))
    assert pins, f"{path}: no pin boxes"
    return pins


def verilog_ports(path, power_pins, scratch):
    output = Path(scratch) / ("power.json" if power_pins else "plain.json")
    define = "-DUSE_POWER_PINS " if power_pins else ""
    run = subprocess.run(["yosys", "-q", "-p", f"read_verilog {define}{path}; write_json {output}"],
                         capture_output=True, text=True)
    assert run.returncode == 0, f"yosys failed on {path}:\n{run.stdout}{run.stderr}"
    modules = json.loads(output.read_text())["modules"]
    assert list(modules) == ["buffer"], f"{path}: modules {list(modules)}, expected buffer alone"
    module = modules["buffer"]
    assert module["attributes"].get("blackbox") is not None, f"{path}: buffer is not a black box"
    assert not module["cells"], f"{path}: the black box has a body"
    return [(name, port["direction"]) for name, port in module["ports"].items()]


def lef_pins(path):
    text = Path(path).read_text()
    macro = re.search(r"(?ms)^MACRO buffer\s*$(.*?)^END buffer\s*$", text)
    assert macro, f"{path}: no MACRO buffer"
    pins = {}
    for name, body, end in re.findall(r"(?ms)^\s*PIN (\S+)\s*$(.*?)^\s*END (\S+)\s*$", macro[1]):
        assert name == end, f"{path}: PIN {name} closed by END {end}"
        assert name not in pins, f"{path}: PIN {name} twice"
        direction = re.search(r"(?m)^\s*DIRECTION (\w+)", body)
        use = re.search(r"(?m)^\s*USE (\w+)", body)
        assert direction, f"{path}: PIN {name} has no DIRECTION"
        assert use, f"{path}: PIN {name} has no USE"
        pins[name] = (direction[1].lower(), use[1])
    assert pins, f"{path}: MACRO buffer has no PIN"
    return pins


# the rule that every view must meet

def check_views(spice, symbol, verilog, lef, scratch):
    ports = spice_ports(spice)
    assert set(ports) == set(DIRECTIONS), f"subcircuit ports {ports}, expected {sorted(DIRECTIONS)}"
    assert len(ports) == len(set(ports)), f"subcircuit ports repeat: {ports}"
    expected = [(name, DIRECTIONS[name]) for name in ports]

    assert symbol_pins(symbol) == expected, "symbol pins differ from the subcircuit's ports"

    assert verilog_ports(verilog, True, scratch) == expected, \
        "black box ports (USE_POWER_PINS) differ from the subcircuit's"
    signal_ports = [port for port in expected if port[0] not in SUPPLY_USE]
    assert verilog_ports(verilog, False, scratch) == signal_ports, \
        "black box ports (no USE_POWER_PINS) differ from the subcircuit's signal ports"

    pins = lef_pins(lef)
    assert set(pins) == set(ports), f"LEF pins {sorted(pins)}, subcircuit ports {sorted(ports)}"
    for name in ports:
        direction, use = pins[name]
        assert direction == DIRECTIONS[name], f"LEF PIN {name} is {direction.upper()}, expected {DIRECTIONS[name]}"
        if name in SUPPLY_USE:
            assert use == SUPPLY_USE[name], f"LEF PIN {name} has USE {use}, expected {SUPPLY_USE[name]}"
        else:
            assert use in ("SIGNAL", "ANALOG"), f"LEF PIN {name} has USE {use}"


def netlist_instance(library, scratch):
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    assert rcfile.is_file(), f"{rcfile} is missing: PDK_ROOT must point at the kit"

    # an empty HOME of its own, as in CI
    home = Path(scratch) / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    output = Path(scratch) / "netlist"
    output.mkdir(exist_ok=True)

    # the library folder goes first, so that no symbol of the same name elsewhere shadows it
    tcl = f"set top_is_subckt 1; set undo_type memory; set XSCHEM_LIBRARY_PATH {library}:$XSCHEM_LIBRARY_PATH"
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", tcl,
                          "-o", str(output), "-N", "buffer_instance.spice", str(INSTANCE)],
                         capture_output=True, text=True, env=dict(os.environ, HOME=str(home)), cwd=ROOT)
    netlist = output / "buffer_instance.spice"
    assert run.returncode == 0, f"xschem exited with {run.returncode}:\n{run.stdout}{run.stderr}"
    assert netlist.is_file(), "xschem wrote no netlist"
    return netlist.read_text()


def check_instance(netlist, ports):
    # an empty .subckt buffer from the symbol would shadow the real one
    assert not re.search(r"(?mi)^\.subckt\s+buffer\s", netlist), "the symbol's netlist defines .subckt buffer"
    lines = [line for line in netlist.replace("\n+", " ").splitlines() if line.lower().startswith("x1 ")]
    assert len(lines) == 1, f"{len(lines)} x1 lines in the netlist:\n{netlist}"
    words = lines[0].split()
    assert words[-1] == "buffer", f"x1 instantiates {words[-1]}, not buffer"
    assert words[1:-1] == [INSTANCE_NETS[name] for name in ports], \
        f"x1 nets {words[1:-1]} are not the subcircuit's port order {ports}"


# the product's views

def test_symbol_netlists_to_the_subcircuit_in_port_order(tmp_path):
    check_instance(netlist_instance(ROOT / "cells", tmp_path), spice_ports(SPICE))


def test_black_box_reads_in_yosys_with_and_without_power_pins(tmp_path):
    ports = spice_ports(SPICE)
    assert verilog_ports(VERILOG, True, tmp_path) == [(name, DIRECTIONS[name]) for name in ports]
    assert verilog_ports(VERILOG, False, tmp_path) == [(name, DIRECTIONS[name]) for name in ports
                                                       if name not in SUPPLY_USE]


def test_views_agree_with_the_drawn_lef(tmp_path):
    assert LEF.is_file(), f"{LEF} is missing: make build/layout/buffer.gds writes it"
    check_views(SPICE, SYMBOL, VERILOG, LEF, tmp_path)


def test_views_agree_with_the_standin_lef(tmp_path):
    check_views(SPICE, SYMBOL, VERILOG, STANDIN_LEF, tmp_path)


# renamed, reordered and redirected copies, each of which must fail

def mutate(source, pattern, replacement, folder):
    text = Path(source).read_text()
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count, f"the mutation {pattern!r} does not apply to {source}"
    target = Path(folder) / Path(source).name
    target.write_text(changed)
    return target


MUTATIONS = {
    "spice renamed": ("spice", r"^(\.subckt buffer .*) RANGE ", r"\1 RANGE_SEL "),
    "spice reordered": ("spice", r"^(\.subckt buffer .*) INP INN ", r"\1 INN INP "),
    "symbol renamed": ("symbol", r"\{name=RANGE ", "{name=RANGE_SEL "),
    "symbol direction": ("symbol", r"\{name=OUT dir=out ", "{name=OUT dir=inout "),
    "verilog renamed": ("verilog", r"\bRANGE\b", "RANGE_SEL"),
    "verilog reordered": ("verilog", r"^(\s*)input  INP,\n(\s*)input  INN,", r"\1input  INN,\n\2input  INP,"),
    "verilog power pin outside": ("verilog", r"^\s*inout  VSS,\n`endif", "`endif\n    inout  VSS,"),
    "lef renamed": ("lef", r"^(\s*(?:PIN|END)) RANGE$", r"\1 RANGE_SEL"),
    "lef direction": ("lef", r"(PIN OUT\n\s*DIRECTION) OUTPUT", r"\1 INOUT"),
    "lef supply use": ("lef", r"(PIN VSS\n\s*DIRECTION INOUT ;\n\s*USE) GROUND", r"\1 SIGNAL"),
}


@pytest.mark.parametrize("mutation", MUTATIONS)
def test_a_changed_view_fails(mutation, tmp_path):
    view, pattern, replacement = MUTATIONS[mutation]
    views = {"spice": SPICE, "symbol": SYMBOL, "verilog": VERILOG, "lef": STANDIN_LEF}
    copies = tmp_path / "copies"
    copies.mkdir()
    views[view] = mutate(views[view], pattern, replacement, copies)
    with pytest.raises(AssertionError):
        check_views(views["spice"], views["symbol"], views["verilog"], views["lef"], tmp_path)


def test_reordered_symbol_changes_the_instance(tmp_path):
    library = tmp_path / "library"
    library.mkdir()
    lines = SYMBOL.read_text().splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if "{name=INP " in line)
    second = next(index for index, line in enumerate(lines) if "{name=INN " in line)
    lines[first], lines[second] = lines[second], lines[first]
    (library / "buffer.sym").write_text("".join(lines))
    with pytest.raises(AssertionError):
        check_instance(netlist_instance(library, tmp_path), spice_ports(SPICE))


def test_missing_lef_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        check_views(SPICE, SYMBOL, VERILOG, tmp_path / "buffer.lef", tmp_path)
