# ==============================================================================
# test_results_table.py : sign-off tables, row sources and margins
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

def copy_build(tmp_path):
    build = tmp_path / "build"
    for name in ("rufref", "rufref_core"):
        (build / name / "spec").mkdir(parents=True)
        for part in ("report.json", "spec/table.md"):
            (build / name / part).write_text((CASES / "signoff_build" / name / part).read_text())
    return build


def test_missing_report_fails(tmp_path):
    assert run(tmp_path, build="no_such_build") == 1


def test_row_outside_the_configuration_fails(tmp_path):
    build = copy_build(tmp_path)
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


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def shown(limit, worst):
    found = results_table.margin("row", limit, worst)
    return results_table.unit_text(found), results_table.percent_text(found)


def test_min_row_margin():
    assert shown("at least 40", "52.607") == ("+12.607", "+31.5")


def test_max_row_margin():
    assert shown("at most 50", "49.411") == ("+0.589", "+1.2")


def test_two_sided_row_takes_the_nearer_limit():
    assert shown("at least 1.14, at most 1.26", "1.2076") == ("+0.0524", "+4.2")
    assert shown("at least 1.14, at most 1.26", "1.15") == ("+0.01", "+0.88")


@pytest.mark.parametrize("limit, worst, expected", [
    ("at least 40", "52.607", ("+12.607", "+31.5")),
    ("at least 40", "28.308", ("-11.692", "-29.2")),
    ("at most 50", "49.411", ("+0.589", "+1.2")),
    ("at most 50", "75.169", ("-25.169", "-50.3")),
    ("at least -5, at most 5", "2.077", ("+2.923", "+58.5")),
    ("at least -5, at most 5", "-4.5", ("+0.5", "+10.0")),
    ("at least -5, at most 5", "6", ("-1", "-20.0")),
    ("at least -5, at most 5", "-7", ("-2", "-40.0")),
    ("at most 1", "1", ("0", "0")),
])
def test_margin_sign_on_either_side_of_the_limit(limit, worst, expected):
    assert shown(limit, worst) == expected


def test_zero_limit_gives_no_percent():
    assert shown("at most 0", "0") == ("0", "limit is 0")
    assert shown("at least 0", "0.1136") == ("+0.1136", "limit is 0")
    assert shown("at most 0", "3") == ("-3", "limit is 0")


@pytest.mark.parametrize("limit", [
    "", "at most", "at most abc", "below 5", "at most 5, at most 6", "at most nan",
    "at least 1 2", "at least 1; at most 2", "at most inf",
])
def test_missing_or_garbled_limit_raises(limit):
    with pytest.raises(results_table.TableError):
        results_table.margin("row", limit, "1")


def test_garbled_worst_figure_raises():
    with pytest.raises(results_table.TableError):
        results_table.margin("row", "at most 5", "n/a")


def test_ranking_names_missed_rows_then_the_thinnest_met():
    margins = [
        results_table.margin("typical", "at least 1.185, at most 1.215", "1.2041", "met"),
        results_table.margin("current", "at most 13", "4.805", "met"),
        results_table.margin("ramp", "at most 50", "49.411", "met"),
        results_table.margin("enable", "at most 50", "49.42", "met"),
        results_table.margin("stretch", "at most 30", "40.678", "missed (stretch)"),
        results_table.margin("samples", "at least 40", "28.308", "missed"),
        results_table.margin("firings", "at most 1", "1", "met"),
        results_table.margin("hold", "at least 0", "0.1136", "met"),
    ]
    assert results_table.ranking(margins) == (
        'Two rows have a negative margin: "stretch" (-35.6%, stretch) and "samples" (-29.2%). '
        'One row stands at the limit, with no margin: "firings". '
        'Of the rows inside their limits, the least margin in percent is in "typical" (+0.90%), '
        '"enable" (+1.2%) and "ramp" (+1.2%).'
    )


def test_tables_carry_margins_beside_the_worst_figure(tmp_path):
    assert run(tmp_path) == 0
    text = (tmp_path / "README.md").read_text()
    assert "| Row | Limit | Worst | Margin | Margin, % | Unit |" in text
    assert "| Settling after EN rises | at most 50 | 75.169 | -25.169 | -50.3 | us |" in text
    assert "| logic_reset | at most 0 | 0 | 0 | limit is 0 |  |" in text
    assert "| Routing violations | at most 0 |  | not measured | not measured |" in text
    assert "| dVBE of the 1:8 array | at least 2.07, at most 2.21 | 2.1749 | +0.0351 | +1.6 |" in text
    assert 'One row has a negative margin: "Settling after EN rises" (-50.3%).' in text


def test_garbled_limit_in_a_run_fails_and_writes_nothing(tmp_path):
    build = copy_build(tmp_path)
    table = build / "rufref" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| at most 2 |", "| at most two |"))
    readme = tmp_path / "kept.md"
    readme.write_text("# Top\n\n" + "\n".join(results_table.MARKERS["readme"]) + "\n")
    before = readme.read_text()
    assert run(tmp_path, build=build, readme=readme) == 1
    assert readme.read_text() == before
