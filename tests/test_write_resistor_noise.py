# ==============================================================================
# test_write_resistor_noise.py : xhigh_po body noise writer
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import write_resistor_noise as writer  # noqa: E402

CASES = ROOT / "tests" / "cases"


def heads(width):
    narrow = 0.0672 * max(0.69 - width, 0.0)
    return 2 * 188.2 / (width - 0.056 - narrow + 1.41)


# Whole-resistor values from an operating point of one kit resistor at tt,
# 27 C and 10 mV, typed in here.
@pytest.mark.parametrize("width, length, kit_ohms", [(2.85, 26, 18658.4), (0.35, 65, 479223.0)])
def test_body_matches_kit(width, length, kit_ohms):
    total = writer.body_ohms(width, length) + heads(width)
    assert total == pytest.approx(kit_ohms, rel=1e-3)


def test_nodes_and_cancelling_pairs(tmp_path):
    output = tmp_path / "noise.sp"
    assert writer.main(["--cells", str(CASES / "resistor_noise"), "--output", str(output)]) == 0
    rows = [line.split() for line in output.read_text().splitlines() if line and not line.startswith("*")]
    resistors = [row for row in rows if row[0].startswith("rnoise_")]
    conductances = [row for row in rows if row[0].startswith("gnoise_")]
    assert [row[0] for row in resistors] == ["rnoise_one_ra", "rnoise_one_rb", "rnoise_two_ra", "rnoise_two_rb"]
    assert resistors[0][1:3] == ["vdd", "xdut.xone.mid"]
    assert resistors[1][1:3] == ["xdut.xone.mid", "xdut.inner"]
    assert resistors[3][1:3] == ["xdut.xtwo.mid", "vref"]
    for resistor, conductance in zip(resistors, conductances):
        assert conductance[1:5] == resistor[1:3] * 2
        assert float(conductance[5]) * float(resistor[3]) == pytest.approx(-1.0)
    assert float(resistors[1][3]) > 20 * float(resistors[0][3])


def test_missing_folder_fails(tmp_path):
    assert writer.main(["--cells", str(tmp_path / "none"), "--output", str(tmp_path / "x.sp")]) == 1


def test_unclosed_subcircuit_fails(tmp_path):
    output = tmp_path / "x.sp"
    assert writer.main(["--cells", str(CASES / "resistor_noise_broken"), "--output", str(output)]) == 1
    assert not output.exists()


def test_resistor_without_length_fails(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "top.sp").write_text(".subckt rufref vdd vss en vref\n"
                                  "xra vdd vref vss sky130_fd_pr__res_xhigh_po w=2.85\n.ends rufref\n")
    assert writer.main(["--cells", str(cells), "--output", str(tmp_path / "x.sp")]) == 1



def one_leaf(folder, length):
    folder.mkdir()
    (folder / "top.sp").write_text(".subckt leaf p q vss\n"
                                   f"xra p q vss sky130_fd_pr__res_xhigh_po w=2.85 l={length}\n.ends leaf\n"
                                   ".subckt rufref vdd vss en vref\nxone vdd vref vss leaf\n.ends rufref\n")
    return folder


def test_scaled_length_reads_as_drawn(tmp_path):
    outputs = []
    for index, length in enumerate(["26", "{(26 - 0.0592)*kres + 0.0592}"]):
        output = tmp_path / f"x{index}.sp"
        assert writer.main(["--cells", str(one_leaf(tmp_path / f"cells{index}", length)), "--output", str(output)]) == 0
        outputs.append(output.read_text())
    assert outputs[0] == outputs[1]
    assert " 18568.93343\n" in outputs[1]


def test_other_length_expression_fails(tmp_path):
    output = tmp_path / "x.sp"
    assert writer.main(["--cells", str(one_leaf(tmp_path / "cells", "{26*kres}")), "--output", str(output)]) == 1
    assert not output.exists()
