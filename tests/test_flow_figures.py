# ==============================================================================
# test_flow_figures.py : routed logic reports to figures
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "flow_figures.py"
CASES  = ROOT / "tests" / "cases" / "flow"
TIMING = (CASES / "timing.rpt").read_text()


def run(tmp_path, timing=TIMING, route="route.json", finish="finish.json",
        drc="drc_two.lyrdb"):
    report = tmp_path / "timing.rpt"
    report.write_text(timing)
    command = [
        sys.executable, str(SCRIPT),
        "--timing", str(report),
        "--route-metrics", str(CASES / route),
        "--finish-metrics", str(CASES / finish),
        "--drc", str(CASES / drc),
    ]
    return subprocess.run(command, capture_output=True, text=True, timeout=30)


def parsed(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_known_answer(tmp_path):
    figures = parsed(run(tmp_path))
    assert figures == {
        "setup_slack_slow_ns": 9.4569, "setup_slack_fast_ns": 9.7371, "setup_slack_ns": 9.4569,
        "hold_slack_slow_ns": 0.3202, "hold_slack_fast_ns": 0.1144, "hold_slack_ns": 0.1144,
        "route_drc": 2, "antenna_nets": 1, "max_slew": 3, "max_cap": 0, "max_fanout": 0,
        "klayout_drc": 2, "violations": 8, "enable_select_paths": 0,
    }


def test_clean_drc_report(tmp_path):
    figures = parsed(run(tmp_path, drc="drc_clean.lyrdb"))
    assert figures["klayout_drc"] == 0
    assert figures["violations"] == 6


# ------------------------------------------------------------------------------
# Worst of the corners, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("check, slow, fast, worst", [
    ("setup", "-0.2000", "1.5000", -0.2),
    ("setup", "1.5000", "-0.2000", -0.2),
    ("hold", "0.0500", "0.0300", 0.03),
    ("hold", "0.0300", "0.0500", 0.03),
])
def test_worst_corner(tmp_path, check, slow, fast, worst):
    lines = [f"{check} slow {slow}", f"{check} fast {fast}"]
    other = "hold" if check == "setup" else "setup"
    lines += [f"{other} slow 1.0", f"{other} fast 1.0",
              "unconstrained slow 0", "unconstrained fast 0", "enable_select_paths 3"]
    figures = parsed(run(tmp_path, timing="\n".join(lines) + "\n"))
    assert figures[f"{check}_slack_ns"] == worst
    assert figures[f"{check}_slack_slow_ns"] == float(slow)
    assert figures[f"{check}_slack_fast_ns"] == float(fast)
    assert figures["enable_select_paths"] == 3


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def edited(old, new):
    assert old in TIMING
    return TIMING.replace(old, new)


BROKEN_TIMING = [
    ("empty",          "",                                                "missing"),
    ("no_fast_hold",   edited("hold  fast   0.1144\n", ""),              "missing"),
    ("twice",          TIMING + "setup slow 1.0\n",                       "given twice"),
    ("garbled_number", edited("9.7371", "9.73x1"),                        "not a number"),
    ("garbled_line",   edited("enable_select_paths 0", "enable paths 0"), "cannot read"),
    ("no_path",        edited("0.3202", "1000000000000000019884624838656.0000"),
                                                                          "no timed path"),
    ("unconstrained",  edited("unconstrained fast   0", "unconstrained fast   4"),
                                                                          "have no path"),
    ("no_enable",      edited("enable_select_paths 0\n", ""),             "enable_select_paths is missing"),
    ("other_corner",   edited("fast", "typical"),                         "unexpected"),
]


@pytest.mark.parametrize("timing, message",
                         [case[1:] for case in BROKEN_TIMING], ids=[case[0] for case in BROKEN_TIMING])
def test_broken_timing(tmp_path, timing, message):
    result = run(tmp_path, timing=timing)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_timing_report(tmp_path):
    command = [sys.executable, str(SCRIPT), "--timing", str(tmp_path / "absent.rpt"),
               "--route-metrics", str(CASES / "route.json"),
               "--finish-metrics", str(CASES / "finish.json"),
               "--drc", str(CASES / "drc_two.lyrdb")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert "cannot read timing report" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, text, message", [
    ("truncated.json", '{"detailedroute__route__drc_errors": ', "not valid JSON"),
    ("list.json",      "[1, 2]",                                  "not a JSON object"),
    ("absent.json",    None,                                      "cannot read metrics"),
    ("no_key.json",    '{"detailedroute__route__drc_errors": 0}', "violating__nets is missing"),
    ("fraction.json",  '{"detailedroute__route__drc_errors": 0.5, '
                       '"detailedroute__antenna__violating__nets": 0}', "not a count"),
    ("text.json",      '{"detailedroute__route__drc_errors": "0", '
                       '"detailedroute__antenna__violating__nets": 0}', "not a number"),
])
def test_broken_metrics(tmp_path, name, text, message):
    metrics = tmp_path / name
    if text is not None:
        metrics.write_text(text)
    result = run(tmp_path, route=metrics)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("text, message", [
    (None,                                                 "cannot read DRC report"),
    ((CASES / "drc_two.lyrdb").read_text()[:400],          "not a KLayout report"),
    ("<report-database><categories/></report-database>",   "not a KLayout report database"),
    ("<other><categories/><items/></other>",               "not a KLayout report database"),
])
def test_broken_drc(tmp_path, text, message):
    report = tmp_path / "drc.lyrdb"
    if text is not None:
        report.write_text(text)
    result = run(tmp_path, drc=report)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
