# ==============================================================================
# test_model_inputs.py : the model's readers of simulation results and netlists
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from blocks import BlockError, Corner, read_points, read_table, require  # noqa: E402
from mismatch import draw, path_weights  # noqa: E402
from netlist import NetlistError, core_devices, kit_mismatch, mos_devices  # noqa: E402
from run_model import first_of_each_target, solved, unclamped  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
CORE = (ROOT / "cells" / "rufref_core.sp").read_text()


# ------------------------------------------------------------------------------
# Simulation results
# ------------------------------------------------------------------------------
def test_table_reads_appended_blocks_by_name():
    table = read_table(CASES / "table.txt", ["celsius", "ic"])
    assert list(table["celsius"]) == [-40.0, -40.0, 27.0]
    assert table["ic"][2] == pytest.approx(2.5e-9)


@pytest.mark.parametrize("case", ["table_short_row.txt", "table_other_header.txt",
                                  "table_nan.txt", "no_such_table.txt"])
def test_table_refuses_a_garbled_or_missing_file(case):
    with pytest.raises(BlockError):
        read_table(CASES / case, ["celsius", "ic"])


def test_table_refuses_a_missing_column():
    with pytest.raises(BlockError):
        read_table(CASES / "table.txt", ["celsius", "ib"])


def test_points_keep_only_values_between_marker_and_end():
    points = read_points((CASES / "points.log").read_text())
    assert sorted(points) == [-40.0, 27.0]
    assert points[-40.0]["vsettled"] == pytest.approx(1.196932)
    assert points[27.0]["r3_current"] == pytest.approx(1.93e-8)
    assert "corner_hz" not in points[-40.0]


@pytest.mark.parametrize("case", ["points_open.log", "points_twice.log"])
def test_points_refuse_an_open_block_or_a_value_given_twice(case):
    with pytest.raises(BlockError):
        read_points((CASES / case).read_text())


def test_points_refuse_a_log_without_points():
    with pytest.raises(BlockError):
        read_points("Circuit: * nothing\nNote: Simulation executed\n")


def test_require_names_what_is_missing():
    with pytest.raises(BlockError, match="va"):
        require({"vsettled": 1.2}, ["vsettled", "va"], "sweep")


def test_corner_needs_signoff_environment(tmp_path):
    with pytest.raises(BlockError):
        Corner({"SIGNOFF_CORNER": "tt"})
    environment = {"SIGNOFF_HEADER": str(tmp_path / "missing.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "missing.spice"),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}
    with pytest.raises(BlockError):
        Corner(environment)


# ------------------------------------------------------------------------------
# Amplifier points with the d2 clamp off
# ------------------------------------------------------------------------------
def test_points_at_and_below_the_clamp_are_left_out():
    target = np.array([0.9, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8])
    gate = np.array([0.70, 0.52, 0.40, 0.52, 0.53, 0.58, 0.63, 0.66])
    clamp = np.array([1e-13, 2e-9, 1e-13, 1e-9, 1e-13, 1e-13, 1e-13, 1e-13])
    rows = unclamped(target, gate, clamp, "test")
    assert list(target[rows]) == [0.5, 0.6, 0.7, 0.8, 0.9]


def test_clamp_points_need_a_rising_gate_line():
    target = np.linspace(0.2, 0.8, 7)
    gate = np.array([0.50, 0.52, 0.55, 0.54, 0.60, 0.62, 0.64])
    with pytest.raises(BlockError):
        unclamped(target, gate, np.full(7, 1e-13), "test")


def test_false_solutions_of_the_master_source_are_left_out():
    gate = np.array([0.58, 0.61, 0.0005, 0.71, 0.60])
    source = np.array([1.595, 1.601, -25924.0, 1.615, 1.65])
    vdd = np.full(5, 1.62)
    d2 = np.full(5, 0.6)
    assert list(solved(gate, source, vdd, d2)) == [True, True, False, True, False]


def test_a_source_below_the_gate_line_is_false():
    assert not solved(np.array([0.7]), np.array([0.6]), np.array([1.8]), np.array([0.6]))[0]
    assert solved(np.array([0.6]), np.array([0.7]), np.array([1.8]), np.array([0.6]))[0]


def test_a_first_stage_output_outside_the_rails_is_false():
    gate = np.full(4, 0.5)
    source = np.full(4, 1.7)
    vdd = np.full(4, 1.8)
    d2 = np.array([0.58, -0.92, 1.85, 0.0])
    assert list(solved(gate, source, vdd, d2)) == [True, False, False, True]


def test_each_target_is_taken_once_in_either_order():
    target = np.array([0.3, 0.2, 0.4, 0.4, 0.3, 0.2])
    assert list(first_of_each_target(target)) == [1, 0, 2]
    assert list(first_of_each_target(target[::-1])) == [0, 1, 2]


def test_clamp_points_must_leave_five():
    target = np.linspace(0.2, 0.8, 7)
    clamp = np.array([1e-9, 1e-9, 1e-9, 1e-13, 1e-13, 1e-13, 1e-13])
    with pytest.raises(BlockError):
        unclamped(target, np.linspace(0.5, 0.8, 7), clamp, "test")


# ------------------------------------------------------------------------------
# Netlist and kit
# ------------------------------------------------------------------------------
def test_core_units_and_paths_of_the_schematic():
    devices = core_devices(CORE)
    assert devices.pnp_units == {"a": 1, "e2": 8, "c": 1}
    assert devices.pair_area == {"a": 4800.0, "b": 4800.0}
    assert len(devices.path("b", "e2")) == 5
    assert len(devices.path("t16", "c")) == 16 + 1 + 37
    assert len(devices.path("top", "c")) == 31 + 1 + 37
    assert len(devices.path("c", "vss", avoid=())) == 24


def test_tap_weights_grow_with_the_code():
    weights = path_weights(core_devices(CORE))
    assert weights.shape[0] == 1 + 32 + 1
    assert np.all(weights.sum(axis=1) < 1.0)
    assert np.count_nonzero(weights[1 + 16]) == 54


def test_core_without_q3_is_refused():
    text = CORE.replace("xq3   vss vss c", "xq3   vss vss a")
    with pytest.raises(NetlistError):
        core_devices(text)


def test_mos_devices_read_width_and_length():
    mirror = mos_devices((ROOT / "cells" / "rufref_mirror.sp").read_text(), "rufref_mirror",
                         ("xm1", "xm3"))
    assert mirror["xm3"] == ("sky130_fd_pr__pfet_01v8", 40.0, 20.0)
    with pytest.raises(NetlistError):
        mos_devices((ROOT / "cells" / "rufref_mirror.sp").read_text(), "rufref_mirror", ("xm9",))


def kit_header(tmp_path, target):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {target}\n.temp 27\n")
    return header.read_text()


def test_kit_coefficients_are_read_from_the_included_file(tmp_path):
    values = kit_mismatch(kit_header(tmp_path, CASES / "models_global.spice"))
    assert values["sw_mm_sky130_fd_pr__res_xhigh_po"] == pytest.approx(0.05)
    assert values["sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"] == pytest.approx(0.01)


def test_kit_file_missing_is_refused(tmp_path):
    with pytest.raises(NetlistError):
        kit_mismatch(kit_header(tmp_path, tmp_path / "models_global.spice"))
    with pytest.raises(NetlistError):
        kit_mismatch("* no kit here\n")


def test_draw_follows_the_kit_sigma_and_the_seed(tmp_path):
    kit = kit_mismatch(kit_header(tmp_path, CASES / "models_global.spice"))
    devices = core_devices(CORE)
    mirror = [("sky130_fd_pr__pfet_01v8", 40.0, 20.0)] * 3
    load = [("sky130_fd_pr__nfet_01v8", 40.0, 4.0)] * 2
    first = draw(devices, mirror, load, kit, 4000, 7)
    again = draw(devices, mirror, load, kit, 4000, 7)
    assert np.array_equal(first.r1, again.r1)
    # Five 1 um x 10 um segments in series
    body_share = (10 - 0.0592) / (1 - 0.056)
    total = 5 * (body_share + 2 * 188.2 / (1 - 0.056 + 1.41) / 2000)
    expected = 0.05 / np.sqrt(10) * np.sqrt(5) * body_share / total
    assert np.std(first.r1) == pytest.approx(expected, rel=0.05)
    assert np.std(first.q1_is) == pytest.approx(0.02, rel=0.05)
    assert np.std(first.q2_is) == pytest.approx(0.02 / np.sqrt(8), rel=0.05)
    assert np.std(first.mirror_vt[:, 2]) == pytest.approx(6e-3 / np.sqrt(800), rel=0.05)
    assert np.std(first.pair_vt) == pytest.approx(1e-2 / np.sqrt(4800) * np.sqrt(2), rel=0.05)


def test_bench_outside_signoff_exits_non_zero(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr
    assert "error_mv" not in result.stdout
