import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["reference", "input_stage", "summing_stage", "output_stage"]
ALLOWED = {"nfet_01v8", "pfet_01v8", "pfet_01v8_lvt", "cap_mim_m3_1"}


def elements(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make netlist"
    text = path.read_text().replace("\n+", " ")
    assert re.search(rf"(?m)^\.subckt {cell} ", text), f"{path} holds no .subckt {cell}"
    found = [line for line in text.split("\n") if line[:1].lower() in ("x", "m", "c", "r", "v", "i", "e", "g", "b")]
    assert found, f"{path} holds no device"
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_only_the_kit_devices_of_the_plan(cell):
    for line in elements(cell):
        model = re.search(r"\bsky130_fd_pr__(\w+)", line)
        assert model, f"{cell}: not a kit device: {line[:80]}"
        assert model[1] in ALLOWED, f"{cell}: {model[1]} is not one of {sorted(ALLOWED)}"
        if model[1] == "pfet_01v8_lvt":
            assert cell == "input_stage", f"{cell}: pfet_01v8_lvt belongs to the input pairs alone"


@pytest.mark.parametrize("cell", CELLS)
def test_every_transistor_has_junction_areas_and_one_copy(cell):
    for line in elements(cell):
        if "fet_01v8" in line:
            for key in ("ad", "as", "pd", "ps"):
                assert re.search(rf"\b{key}=\S", line), f"{cell}: no {key} on {line[:60]}"
        for key in ("m", "mult"):
            value = re.search(rf"\b{key}=(\S+)", line)
            assert value is None or value[1] == "1", f"{cell}: {key}={value[1]} on {line[:60]}"


def test_buffer_repeats_instances_instead_of_m():
    text = (ROOT / "cells" / "buffer.spice").read_text()
    instances = [line for line in text.split("\n") if line[:1].lower() == "x"]
    assert len(instances) == 4
    for line in instances:
        assert not re.search(r"\bm\s*=", line), line


# nets that carry RANGE, EN and the logic derived from them in the reference, summing stage and output stage
LOGIC_NETS = {"RANGE", "EN", "RN", "RANGEI", "RANGEB", "ENB", "ENI"}
# the gates that decode a pin: their output nets
FIRST_GATE_OUTPUTS = {"RANGEB", "RN", "RNS", "ENB"}


def transistors(cell):
    for line in elements(cell):
        if "fet_01v8" in line:
            fields = line.split()
            length = re.search(r"\bL=(\S+)", line)
            assert length, f"{cell}: no L on {line[:60]}"
            yield fields[0], fields[1], fields[2], float(length[1])


@pytest.mark.parametrize("cell", ["reference", "summing_stage", "output_stage"])
def test_logic_gates_are_long_enough_to_leak_little(cell):
    # an off pfet_01v8 of L = 0.15 um with VDD across it leaks tens of nA at ff_hot, against a shutdown budget of
    # 100 nA for the whole buffer; every device gated by a logic net is drawn at L = 0.5 um or longer
    gated = [(name, gate, length) for name, drain, gate, length in transistors(cell) if gate in LOGIC_NETS]
    assert gated, f"{cell}: no device is gated by {sorted(LOGIC_NETS)}"
    for name, gate, length in gated:
        assert length >= 0.5, f"{cell}: {name} on {gate} is drawn at L = {length} um"


@pytest.mark.parametrize("cell", ["reference", "summing_stage", "output_stage"])
def test_the_gates_on_the_pins_are_long_channel(cell):
    # RANGE and EN may sit at a mid level for a while; the gates that decode them are drawn at L = 8 um so that
    # they conduct little there
    decoding = [(name, length) for name, drain, gate, length in transistors(cell)
                if gate in ("RANGE", "EN") and drain in FIRST_GATE_OUTPUTS]
    assert decoding, f"{cell}: no gate decodes RANGE or EN"
    for name, length in decoding:
        assert length == 8, f"{cell}: {name} decodes a pin at L = {length} um"


def test_the_supply_bench_wires_the_leaves_as_the_buffer_does():
    # the bench instantiates the leaves itself, for ammeters in the output stage's supplies; past those, the ground
    # node and INN tied to OUT, its instances must be the buffer's
    def instances(text, names):
        found = {}
        for line in text.lower().splitlines():
            fields = line.split()
            if fields and fields[0] in ("xreference", "xinput", "xsumming", "xoutput"):
                found[fields[0]] = [names.get(node, node) for node in fields[1:]]
        return found

    top = (ROOT / "cells" / "buffer.spice").read_text()
    top = re.search(r"(?ms)^\.subckt buffer .*?^\.ends buffer", top).group(0)
    bench = (ROOT / "benches" / "supply.sp").read_text()
    wired = instances(bench, {"0": "vss", "output_vdd": "vdd", "output_vss": "vss"})
    assert len(wired) == 4
    assert wired == instances(top, {"inn": "out"})
