# ==============================================================================
# test_logic_to_spice.py : gate netlist to SPICE converter
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
SCRIPT    = ROOT / "scripts" / "logic_to_spice.py"
CASES     = ROOT / "tests" / "cases"
NETLIST   = CASES / "tiny_gates.v"
EXPECTED  = CASES / "tiny_gates.sp"
PINS      = "vdd vss a b[1:0] y[0:1] z"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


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
    lines = {line.split()[0]: line.split()[1:] for line in output.read_text().splitlines()
             if line.startswith("X")}

    # a21oi_1 is A1 A2 B1 VGND VNB VPB VPWR Y in the kit
    assert lines["X1"] == ["a", "b1", "b0", "vss", "vss", "vdd", "vdd", "n_mid_net_0",
                           "sky130_fd_sc_hd__a21oi_1"]

    # buf_1 is A VGND VNB VPB VPWR X in the kit
    assert lines["X4"] == ["n_3", "vss", "vss", "vdd", "vdd", "y1", "sky130_fd_sc_hd__buf_1"]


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


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_netlist(kit, tmp_path):
    output = tmp_path / "out.sp"
    result = convert(tmp_path / "absent.v", kit, output)
    assert result.returncode != 0
    assert "cannot read netlist" in result.stderr
    assert not output.exists()


def test_missing_kit(tmp_path):
    output = tmp_path / "out.sp"
    result = convert(NETLIST, tmp_path / "absent.spice", output)
    assert result.returncode != 0
    assert "cannot read kit cells" in result.stderr
    assert not output.exists()


BROKEN = [
    ("garbled",       ".A(_3_),",               "@@ .A(_3_) ??",           "cannot parse"),
    ("missing_comma", ".B1(b[0]),",             ".B1(b[0])",               "expected ','"),
    ("unknown_cell",  "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__frob_1", "no SPICE subcircuit"),
    ("foreign_pin",   ".X(y[1]),",              ".Q(y[1]),",               "not a port of"),
    ("unconnected",   ".A(_3_),",               ".A(),",                   "unconnected"),
    ("missing_pin",   ".B1(b[0]),",             "",                        "port B1"),
    ("constant",      ".A(b[1]),",              ".A(1'b0),",               "tie cell"),
    ("port_short",    "assign z = _5_;",        "assign z = a;",           "shorts ports"),
]


@pytest.mark.parametrize("old, new, message",
                         [case[1:] for case in BROKEN], ids=[case[0] for case in BROKEN])
def test_broken_netlist(kit, tmp_path, old, new, message):
    text = NETLIST.read_text()
    assert old in text
    broken = tmp_path / "broken.v"
    broken.write_text(text.replace(old, new, 1))
    output = tmp_path / "out.sp"

    result = convert(broken, kit, output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
