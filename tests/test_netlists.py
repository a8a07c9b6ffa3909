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
