# ==============================================================================
# test_logic_to_spice.py : gate netlist to SPICE converter
# ==============================================================================

import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
SCRIPT    = ROOT / "scripts" / "logic_to_spice.py"
CASES     = ROOT / "tests" / "cases"
NETLIST   = CASES / "tiny_gates.json"
EXPECTED  = CASES / "tiny_gates.sp"
PINS      = "vdd vss a b[1:0] y[0:1] z"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODULE    = ("modules", "tiny_gates")
DELETE    = object()

# tiny_gates.json is written by Yosys from tiny_gates.v (make logic-case). The
# failure cases below edit a copy of it.


@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / KIT_SPICE
    assert path.is_file(), f"kit cells not found: {path}"
    return path


def convert(netlist, kit, output):
    command = [
        sys.executable, str(SCRIPT),
        "--netlist", str(netlist),
        "--kit", str(kit),
        "--output", str(output),
        "--pins", PINS,
        "--source", "tests/cases/tiny_gates.v",
        "--description", "converter test case",
    ]
    return subprocess.run(command, capture_output=True, text=True, timeout=30)


def edited_case(folder, changes):
    design = json.loads(NETLIST.read_text())
    for path, value in changes:
        entry = design
        for key in path[:-1]:
            entry = entry[key]
        if value is DELETE:
            assert path[-1] in entry
            del entry[path[-1]]
        else:
            entry[path[-1]] = copy.deepcopy(value)
    netlist = folder / "edited.json"
    netlist.write_text(json.dumps(design, indent=2))
    return netlist


def renamed(entries, names):
    return {names.get(name, name): entry for name, entry in entries.items()}


def instance_lines(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line.startswith("X")}


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_known_answer(kit, tmp_path):
    output = tmp_path / "tiny_gates.sp"
    result = convert(NETLIST, kit, output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == EXPECTED.read_text()


def test_kit_port_order_and_supplies(kit, tmp_path):
    output = tmp_path / "tiny_gates.sp"
    assert convert(NETLIST, kit, output).returncode == 0
    lines = instance_lines(output.read_text())

    # a21oi_1 is A1 A2 B1 VGND VNB VPB VPWR Y in the kit
    assert lines["X1"] == ["a", "b1", "b0", "vss", "vss", "vdd", "vdd", "n_mid_net_0",
                           "sky130_fd_sc_hd__a21oi_1"]

    # buf_1 is A VGND VNB VPB VPWR X in the kit
    assert lines["X4"] == ["n_6", "vss", "vss", "vdd", "vdd", "y1", "sky130_fd_sc_hd__buf_1"]


def test_names_are_plain(kit, tmp_path):
    output = tmp_path / "tiny_gates.sp"
    assert convert(NETLIST, kit, output).returncode == 0
    text = output.read_text()
    body = text.split(".subckt", 1)[1]
    assert ".subckt tiny_gates vdd vss a b1 b0 y0 y1 z\n" in text
    for character in "\\[]$":
        assert character not in body
    assert "m=" not in text
    assert ".include" not in text.lower() and ".lib" not in text.lower()


def test_same_bytes_twice(kit, tmp_path):
    first = tmp_path / "first" / "tiny_gates.sp"
    second = tmp_path / "second" / "tiny_gates.sp"
    first.parent.mkdir()
    second.parent.mkdir()
    assert convert(NETLIST, kit, first).returncode == 0
    assert convert(NETLIST, kit, second).returncode == 0
    assert first.read_bytes() == second.read_bytes()


def test_kit_blackboxes_are_skipped(kit, tmp_path):
    blackbox = {"attributes": {"blackbox": "00000000000000000000000000000001"},
                "ports": {}, "cells": {}, "netnames": {}}
    netlist = edited_case(tmp_path, [(("modules", "sky130_fd_sc_hd__inv_1"), blackbox)])
    output = tmp_path / "tiny_gates.sp"
    result = convert(netlist, kit, output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == EXPECTED.read_text()


def test_private_names_are_numbered(kit, tmp_path):
    design = json.loads(NETLIST.read_text())
    module = design["modules"]["tiny_gates"]
    module["netnames"] = renamed(module["netnames"], {
        "_6_": "$abc$9$new_n6", "_7_": "$abc$9$new_n7", "mid.net[0]": "$abc$9$new_n8"})
    module["cells"] = renamed(module["cells"], {
        f"_{number}_": f"$abc$9$auto$blifparse.cc:397:parse_blif${number}"
        for number in range(1, 6)})
    netlist = tmp_path / "private.json"
    netlist.write_text(json.dumps(design))
    output = tmp_path / "tiny_gates.sp"
    result = convert(netlist, kit, output)
    assert result.returncode == 0, result.stderr

    # nets take 0 to 2 in file order and cells 3 to 7; _7_ is the port z
    lines = instance_lines(output.read_text())
    assert list(lines) == ["X3", "X4", "X5", "X6", "X7"]
    assert lines["X3"][-2:] == ["n_2", "sky130_fd_sc_hd__a21oi_1"]
    assert lines["X6"][0] == "n_0"
    assert lines["X7"][-2] == "z"


def test_private_numbers_share_one_width(kit, tmp_path):
    design = json.loads(NETLIST.read_text())
    module = design["modules"]["tiny_gates"]
    module["netnames"] = renamed(module["netnames"], {"_6_": "$abc$9$new_n6"})
    for number in range(10):
        module["netnames"][f"$abc$9$spare{number}"] = {"hide_name": 1, "bits": []}
    netlist = tmp_path / "private.json"
    netlist.write_text(json.dumps(design))
    output = tmp_path / "tiny_gates.sp"
    result = convert(netlist, kit, output)
    assert result.returncode == 0, result.stderr
    assert instance_lines(output.read_text())["X4"][0] == "n_00"


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_netlist(kit, tmp_path):
    output = tmp_path / "out.sp"
    result = convert(tmp_path / "absent.json", kit, output)
    assert result.returncode != 0
    assert "cannot read netlist" in result.stderr
    assert not output.exists()


def test_missing_kit(tmp_path):
    output = tmp_path / "out.sp"
    result = convert(NETLIST, tmp_path / "absent.spice", output)
    assert result.returncode != 0
    assert "cannot read kit cells" in result.stderr
    assert not output.exists()


def test_truncated_json(kit, tmp_path):
    text = NETLIST.read_text()
    netlist = tmp_path / "truncated.json"
    netlist.write_text(text[:len(text) // 2])
    output = tmp_path / "out.sp"
    result = convert(netlist, kit, output)
    assert result.returncode != 0
    assert "not valid JSON" in result.stderr
    assert not output.exists()


EMPTY_MODULE = {"attributes": {}, "ports": {}, "cells": {}, "netnames": {}}
LONE_NET     = {"hide_name": 0, "bits": [50]}

BROKEN = [
    ("no_modules",     [(("modules",), DELETE)],                         "'modules' is missing"),
    ("second_module",  [(("modules", "other"), EMPTY_MODULE)],           "found 2"),
    ("no_type",        [(MODULE + ("cells", "_2_", "type"), DELETE)],    "'type' is missing"),
    ("no_connections", [(MODULE + ("cells", "_2_", "connections"), DELETE)],
                                                                         "'connections' is missing"),
    ("bad_bit",        [(MODULE + ("cells", "_3_", "connections", "A"), [2.5])],
                                                                         "cannot read bit"),
    ("bad_offset",     [(MODULE + ("netnames", "b", "offset"), "1")],    "cannot read 'offset'"),
    ("unknown_cell",   [(MODULE + ("cells", "_4_", "type"), "sky130_fd_sc_hd__frob_1")],
                                                                         "no SPICE subcircuit"),
    ("foreign_pin",    [(MODULE + ("cells", "_4_", "connections", "Q"), [6])],
                                                                         "not a port of"),
    ("supply_pin",     [(MODULE + ("cells", "_2_", "connections", "VPWR"), [2])],
                                                                         "supply pin"),
    ("unconnected",    [(MODULE + ("cells", "_4_", "connections", "A"), [])],
                                                                         "unconnected"),
    ("missing_pin",    [(MODULE + ("cells", "_1_", "connections", "B1"), DELETE)],
                                                                         "port B1"),
    ("wide_pin",       [(MODULE + ("cells", "_3_", "connections", "A"), [3, 4])],
                                                                         "expected one"),
    ("constant",       [(MODULE + ("cells", "_3_", "connections", "A"), ["0"])],
                                                                         "tie cell"),
    ("undefined",      [(MODULE + ("cells", "_3_", "connections", "A"), ["x"])],
                                                                         "undefined"),
    ("unnamed_bit",    [(MODULE + ("cells", "_4_", "connections", "A"), [51])],
                                                                         "no net names"),
    ("lone_net",       [(MODULE + ("cells", "_4_", "connections", "A"), [50]),
                        (MODULE + ("netnames", "lone"), LONE_NET)],      "only one connection"),
    ("constant_port",  [(MODULE + ("ports", "z", "bits"), ["1"])],       "tie cell"),
    ("inout_port",     [(MODULE + ("ports", "a", "direction"), "inout")],
                                                                         "cannot be mapped"),
    ("port_short",     [(MODULE + ("ports", "z", "bits"), [2])],         "shorts ports"),
]


@pytest.mark.parametrize("changes, message",
                         [case[1:] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_broken_netlist(kit, tmp_path, changes, message):
    netlist = edited_case(tmp_path, changes)
    output = tmp_path / "out.sp"

    result = convert(netlist, kit, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert not output.exists()
