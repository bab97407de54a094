import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["mirror", "comparator", "divider", "delay", "ls_up", "ls_down", "supply_ok"]


def subckt_ports(path):
    lines = path.read_text().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[2:]
    raise ValueError(f"{path}: no .subckt line")


def instances(path):
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in CELLS:
            yield line, words[-1], len(words) - 2


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_netlists_to_a_subckt(cell):
    netlist = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert netlist.exists(), f"{netlist} missing: run make netlists"
    ports = subckt_ports(netlist)
    assert ports and all(re.fullmatch(r"[a-z][a-z0-9_]*", port) for port in ports)


@pytest.mark.parametrize("level", ["core", "monitor"])
def test_levels_above_connect_every_port(level):
    found = 0
    for line, cell, count in instances(ROOT / "spice" / f"{level}.spice"):
        ports = subckt_ports(ROOT / "build" / "xschem" / f"{cell}.spice")
        assert count == len(ports), f"{line!r}: {count} nodes for the {len(ports)} ports of {cell}"
        found += 1
    assert found
