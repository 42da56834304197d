"""Symbol and RTL stub against the macro's netlist"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "cerap.spice"
SYMBOL = ROOT / "xschem" / "cerap.sym"
STUB = ROOT / "rtl" / "cerap.sv"
DATASHEET = ROOT / "doc" / "datasheet.md"

# Datasheet direction to xschem and SystemVerilog direction
DIRECTIONS = {"analog in": "in", "analog inout": "inout", "supply out": "inout", "digital in": "in", "digital out": "out", "ground": "inout"}
SV_DIRECTIONS = {"input": "in", "output": "out", "inout": "inout"}


class ViewError(Exception):
    pass


def netlist_ports(text, name="cerap"):
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise ViewError(f"no .subckt {name}")


def symbol_pins(text):
    pins = []
    for line in text.splitlines():
        if not line.startswith("B 5 "):
            continue
        match = re.search(r"\{name=(\S+) dir=(in|out|inout)\}", line)
        if not match:
            raise ViewError(f"pin without name and direction: {line}")
        pins.append((match.group(1), match.group(2)))
    if not pins:
        raise ViewError("no pins")
    return pins


def stub_ports(text, name="cerap"):
    match = re.search(rf"module\s+{name}\s*\((.*?)\);", text, re.S)
    if not match:
        raise ViewError(f"no module {name}")
    ports = []
    for item in match.group(1).split(","):
        fields = item.split()
        if len(fields) != 3 or fields[0] not in SV_DIRECTIONS or fields[1] != "wire":
            raise ViewError(f"port not in the form 'direction wire NAME': {item.strip()}")
        ports.append((fields[2], SV_DIRECTIONS[fields[0]]))
    return ports


def datasheet_directions(text):
    section = text.split("## Pins", 1)[1].split("\n## ", 1)[0]
    directions = {}
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 2 or cells[1] not in DIRECTIONS:
            continue
        names = cells[0].replace(" to ", ",").split(",")
        names = [name.strip() for name in names]
        if len(names) == 2 and names[0] == "TRIM0" and names[1] == "TRIM4":
            names = [f"TRIM{bit}" for bit in range(5)]
        for name in names:
            directions[name] = DIRECTIONS[cells[1]]
    return directions


def compare(ports, pins, where):
    names = [name for name, _ in pins]
    if names != ports:
        raise ViewError(f"{where} has {' '.join(names)}, the netlist {' '.join(ports)}")


def test_symbol_matches_netlist():
    print("views: xschem/cerap.sym against cells/cerap.spice")
    compare(netlist_ports(NETLIST.read_text()), symbol_pins(SYMBOL.read_text()), "the symbol")


def test_stub_matches_netlist_and_symbol():
    print("views: rtl/cerap.sv against cells/cerap.spice and the symbol")
    ports = stub_ports(STUB.read_text())
    compare(netlist_ports(NETLIST.read_text()), ports, "the stub")
    assert ports == symbol_pins(SYMBOL.read_text())


def test_directions_follow_datasheet():
    print("views: directions against the datasheet's pin table")
    directions = datasheet_directions(DATASHEET.read_text())
    pins = symbol_pins(SYMBOL.read_text())
    assert sorted(directions) == sorted(name for name, _ in pins)
    for name, direction in pins:
        assert direction == directions[name], name


def test_reordered_symbol_is_refused():
    text = SYMBOL.read_text().replace("name=LA dir", "name=TMP dir").replace("name=LB dir", "name=LA dir")
    text = text.replace("name=TMP dir", "name=LB dir")
    with pytest.raises(ViewError, match="the symbol has LB LA"):
        compare(netlist_ports(NETLIST.read_text()), symbol_pins(text), "the symbol")


def test_wrong_direction_is_seen():
    text = STUB.read_text().replace("output wire POR_N", "input  wire POR_N")
    assert stub_ports(text) != symbol_pins(SYMBOL.read_text())


def test_garbled_views_are_refused():
    with pytest.raises(ViewError, match="no pins"):
        symbol_pins("v {xschem}\n")
    with pytest.raises(ViewError, match="without name"):
        symbol_pins("B 5 0 0 1 1 {name=LA}\n")
    with pytest.raises(ViewError, match="no module"):
        stub_ports("module other (input wire A);\nendmodule\n")
    with pytest.raises(ViewError, match="direction wire NAME"):
        stub_ports("module cerap (input A, output wire B);\nendmodule\n")
    with pytest.raises(ViewError, match="no .subckt"):
        netlist_ports("* empty\n")
