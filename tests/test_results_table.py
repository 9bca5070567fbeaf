# ==============================================================================
# test_results_table.py : sign-off tables with a source for each row
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import results_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "results_table"


def documents(tmp_path):
    readme = tmp_path / "README.md"
    datasheet = tmp_path / "datasheet.md"
    readme.write_text("# Top\n\n" + "\n".join(results_table.MARKERS["readme"]) + "\n\n## Next\n")
    datasheet.write_text("## 2\n" + "\n".join(results_table.MARKERS["datasheet"]) + "\n## 3\n")
    return readme, datasheet


def run(tmp_path, build="signoff_build", readme=None, datasheet=None):
    default_readme, default_datasheet = documents(tmp_path)
    return results_table.main([
        "--build", str(CASES / build), "--config", str(CASES / "top.toml"), "--root", str(CASES),
        "--date", "2026-12-25", "--commit", "abc1234",
        "--readme", str(readme or default_readme), "--datasheet", str(datasheet or default_datasheet),
    ])


def rows_of(text):
    return {row.split("|")[1].strip(): row.split("|")[-2].strip()
            for row in text.splitlines() if row.startswith("| ") and not row.startswith("| Row")}


# ------------------------------------------------------------------------------
# Known rows
# ------------------------------------------------------------------------------

def test_each_row_gets_its_bench_source(tmp_path):
    assert run(tmp_path) == 0
    sources = rows_of((tmp_path / "datasheet.md").read_text())
    assert sources == {
        "Box temperature coefficient": results_table.SCHEMATIC,
        "Model against transistors": "model against extracted core",
        "logic_reset": "RTL in Icarus",
        "Routing violations": "routed netlist (stock flow)",
        "Settling after EN rises": results_table.SCHEMATIC,
        "dVBE of the 1:8 array": "core: extracted",
    }


def test_both_documents_name_the_run(tmp_path):
    assert run(tmp_path) == 0
    readme = (tmp_path / "README.md").read_text()
    datasheet = (tmp_path / "datasheet.md").read_text()
    sentence = "`make test` of 2026-12-25 at commit abc1234: `signoff run signoff/rufref.toml` ended OPEN"
    assert sentence in readme and sentence in datasheet
    assert readme.endswith("\n\n## Next\n") and datasheet.endswith("\n## 3\n")
    assert rows_of(readme) == rows_of(datasheet)


def test_rewrite_is_stable(tmp_path):
    assert run(tmp_path) == 0
    first = (tmp_path / "README.md").read_text()
    readme = tmp_path / "again.md"
    readme.write_text(first)
    assert run(tmp_path, readme=readme) == 0
    assert readme.read_text() == first


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    assert run(tmp_path, build="no_such_build") == 1


def test_row_outside_the_configuration_fails(tmp_path):
    build = tmp_path / "build"
    for name in ("rufref", "rufref_core"):
        (build / name / "spec").mkdir(parents=True)
        for part in ("report.json", "spec/table.md"):
            (build / name / part).write_text((CASES / "signoff_build" / name / part).read_text())
    table = build / "rufref" / "spec" / "table.md"
    table.write_text(table.read_text() + "| Unknown row | at most 1 | 0 |  | tt | 0 | 0 | met |\n")
    assert run(tmp_path, build=build) == 1


def test_datasheet_without_markers_fails_and_writes_nothing(tmp_path):
    readme, _ = documents(tmp_path)
    before = readme.read_text()
    datasheet = tmp_path / "plain.md"
    datasheet.write_text("## 2 Electrical characteristics\n")
    assert run(tmp_path, readme=readme, datasheet=datasheet) == 1
    assert readme.read_text() == before
