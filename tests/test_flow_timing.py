# ==============================================================================
# test_flow_timing.py : slack report of the routed logic
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "scripts" / "flow_timing.tcl"
SDC     = ROOT / "rtl" / "flow" / "rufref_logic.sdc"
CASES   = ROOT / "tests" / "cases" / "flow"
NETLIST = (CASES / "rufref_logic.v").read_text()
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LEFS    = ("platforms/sky130hd/lef/sky130_fd_sc_hd.tlef",
           "platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef")

# The cases place no cells: the design is read from the synthesised netlist
# into a database, and the SPEF holds one lumped net, so the slack differs
# from the routed block's but keeps its order across corners.


@pytest.fixture(scope="module")
def tools():
    for name in ("PDK_ROOT", "FLOW_HOME"):
        assert os.environ.get(name), f"{name} is not set"
    assert shutil.which("openroad"), "openroad is not on PATH"
    return Path(os.environ["PDK_ROOT"]), Path(os.environ["FLOW_HOME"])


def openroad(script, folder, environment=None):
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)]
    return subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=120)


def report(tools, folder, netlist=NETLIST, sdc=None, database=True):
    pdk, flow = tools
    (folder / "rufref_logic.v").write_text(netlist)
    shutil.copy(CASES / "rufref_logic.spef", folder / "6_final.spef")

    if database:
        lines = [f"read_lef {flow / lef}" for lef in LEFS]
        lines += ["read_verilog rufref_logic.v", "link_design rufref_logic",
                  "write_db 6_final.odb"]
        (folder / "database.tcl").write_text("\n".join(lines) + "\n")
        result = openroad("database.tcl", folder)
        assert (folder / "6_final.odb").is_file(), result.stdout + result.stderr

    environment = dict(os.environ)
    environment.update({
        "SCRIPTS_DIR":         str(flow / "scripts"),
        "RESULTS_DIR":         str(folder),
        "REPORTS_DIR":         str(folder),
        "SDC_FILE":            str(sdc or SDC),
        "CORNERS":             "slow fast",
        "SLOW_LIB_FILES":      str(pdk / LIBRARY / "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
        "FAST_LIB_FILES":      str(pdk / LIBRARY / "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
        "LOGIC_TIMING_REPORT": str(folder / "timing.rpt"),
    })
    result = openroad(SCRIPT, folder, environment)
    path = folder / "timing.rpt"
    return result, path.read_text() if path.exists() else None


def entries(text):
    table = {}
    for line in text.splitlines():
        *key, value = line.split()
        table[" ".join(key)] = float(value)
    return table


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_every_entry_once(tools, tmp_path):
    result, text = report(tools, tmp_path)
    assert text is not None, result.stdout + result.stderr
    table = entries(text)
    assert sorted(table) == sorted([
        "setup slow", "hold slow", "unconstrained slow",
        "setup fast", "hold fast", "unconstrained fast", "enable_select_paths"])
    assert table["unconstrained slow"] == table["unconstrained fast"] == 0
    assert table["enable_select_paths"] == 0

    # the slow corner sets setup and the fast corner hold
    assert 0 < table["setup slow"] < table["setup fast"] < 10
    assert 0 < table["hold fast"] < table["hold slow"]


def test_budget_moves_setup_only(tools, tmp_path):
    (tmp_path / "base").mkdir()
    (tmp_path / "longer").mkdir()
    sdc = tmp_path / "longer.sdc"
    text = SDC.read_text()
    assert "set enable_budget 10.0" in text
    sdc.write_text(text.replace("set enable_budget 10.0", "set enable_budget 12.0"))

    base = entries(report(tools, tmp_path / "base")[1])
    longer = entries(report(tools, tmp_path / "longer", sdc=sdc)[1])
    for corner in ("slow", "fast"):
        assert longer[f"setup {corner}"] == pytest.approx(base[f"setup {corner}"] + 2.0, abs=2e-4)
        assert longer[f"hold {corner}"] == pytest.approx(base[f"hold {corner}"], abs=2e-4)


def test_enable_into_decoder(tools, tmp_path):
    # the trim[4] inverter fed from en instead
    old = "  sky130_fd_sc_hd__inv_1 _13_ (\n    .A(trim[4]),"
    assert old in NETLIST
    netlist = NETLIST.replace(old, "  sky130_fd_sc_hd__inv_1 _13_ (\n    .A(en),")
    result, text = report(tools, tmp_path, netlist=netlist)
    assert text is not None, result.stdout + result.stderr
    assert entries(text)["enable_select_paths"] > 0


def test_unconstrained_output(tools, tmp_path):
    sdc = tmp_path / "loose.sdc"
    text = SDC.read_text()
    old = "set_output_delay 0 -clock budget [all_outputs]"
    assert old in text
    sdc.write_text(text.replace(old, "set_output_delay 0 -clock budget [get_ports {sel_n[*] pd_n}]"))
    result, text = report(tools, tmp_path, sdc=sdc)
    assert text is not None, result.stdout + result.stderr
    table = entries(text)
    assert table["unconstrained slow"] == table["unconstrained fast"] == 2


# ------------------------------------------------------------------------------
# Missing input
# ------------------------------------------------------------------------------

def test_missing_database_writes_no_report(tools, tmp_path):
    result, text = report(tools, tmp_path, database=False)
    assert text is None
    assert "6_final.odb" in result.stdout + result.stderr
