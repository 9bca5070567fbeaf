# ==============================================================================
# test_extracted_tc.py : resistor coefficient rewrite of the extracted core
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import extracted_tc  # noqa: E402

CASES = ROOT / "tests" / "cases" / "extracted_tc"


def evaluate(text, celsius):
    """Body lengths of the rewritten netlist at one resistor_temp, in line order."""
    params = dict(re.findall(r"^\.param (\w+) = (.+)$", text, re.M))
    kres = eval(params["kres"].strip("{}").replace("resistor_temp", repr(celsius)))
    lengths = re.findall(r"\sl=\{(.+?)\}", text)
    return [eval(length.replace("kres", repr(kres))) for length in lengths]


def rewritten(tmp_path, case="small.spice"):
    output = tmp_path / "out.spice"
    assert extracted_tc.main([str(CASES / case), str(output)]) == 0
    return output.read_text()


# ------------------------------------------------------------------------------
# Known lengths
# ------------------------------------------------------------------------------
# kres is 0.880 at 125 C and 1.1069575 at -40 C. A body of 10 um drawn keeps its
# 0.0592 um kit end and scales the rest.

@pytest.mark.parametrize("celsius, expected", [
    (25, [10.0, 3.6, 10.0]),
    (125, [8.807104, 3.175104, 8.807104]),
    (-40, [11.063243, 3.978715, 11.063243]),
])
def test_lengths_at_temperature(tmp_path, celsius, expected):
    assert evaluate(rewritten(tmp_path), celsius) == pytest.approx(expected, abs=2e-6)


def test_hot_is_shorter_than_cold(tmp_path):
    text = rewritten(tmp_path)
    assert evaluate(text, 125)[0] < evaluate(text, 25)[0] < evaluate(text, -40)[0]


def test_default_is_the_match_temperature(tmp_path):
    text = rewritten(tmp_path)
    assert ".param resistor_temp = 25" in text
    assert text.index(".param kres") < text.index(".subckt")


# ------------------------------------------------------------------------------
# Everything else unchanged
# ------------------------------------------------------------------------------

def test_other_lines_kept(tmp_path):
    source = (CASES / "small.spice").read_text().splitlines()
    result = rewritten(tmp_path).splitlines()
    kept = [line for line in source if "res_xhigh_po" not in line]
    assert [line for line in result if line in kept] == kept
    assert "C0 mid vss 1.25e-15" in result
    assert "Cw1 top vss 2.5e-15" in result
    resistors = [line for line in result if line.startswith("X") and "res_xhigh_po" in line]
    assert [line.split()[:5] for line in resistors] == [
        ["X0", "top", "mid", "vss", "sky130_fd_pr__res_xhigh_po"],
        ["X1", "mid", "bottom", "vss", "sky130_fd_pr__res_xhigh_po"],
        ["X3", "vss", "vss", "vss", "sky130_fd_pr__res_xhigh_po"],
    ]
    assert all(" w=1 " in line for line in resistors)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["no_length.spice", "no_resistor.spice", "missing.spice"])
def test_bad_input_fails(tmp_path, case):
    output = tmp_path / "out.spice"
    assert extracted_tc.main([str(CASES / case), str(output)]) == 1
    assert not output.exists()


def test_second_rewrite_fails(tmp_path):
    first = tmp_path / "first.spice"
    first.write_text(rewritten(tmp_path))
    assert extracted_tc.main([str(first), str(tmp_path / "second.spice")]) == 1


def test_garbled_text_fails():
    with pytest.raises(extracted_tc.ExtractedError):
        extracted_tc.rewrite("X0 a b vss sky130_fd_pr__res_xhigh_po w=1 l=10\n")
