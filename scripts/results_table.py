#!/usr/bin/env python3
# ==============================================================================
# results_table.py : sign-off tables into the README and datasheet
# ==============================================================================

import argparse
import json
import subprocess
import sys
import tomllib
from pathlib import Path

SCHEMATIC = "blocks: schematic with coefficient; core: extracted with coefficient"
CORE = "core: extracted"
SOURCES = {
    "model": "model against extracted core",
    "logic": "RTL in Icarus",
    "flow":  "routed netlist (stock flow)",
}

# Each document keeps its copy of the tables between its own pair of markers.
MARKERS = {
    "readme":    ("<!-- results: written by scripts/results_table.py -->",
                  "<!-- results: end -->"),
    "datasheet": ("<!-- characteristics: written by scripts/results_table.py -->",
                  "<!-- characteristics: end -->"),
}


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration: the bench behind each row
# ------------------------------------------------------------------------------

def read_config(path, root):
    """Rows of a configuration and of the files it includes."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from error
    rows = list(config.get("spec", []))
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += read_config(Path(root) / include, root)
    return rows


def bench_by_row(rows):
    """The table's row text, which is the row's about or its name, to its bench."""
    benches = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        benches[row.get("about", row["name"])] = bench
    return benches


def source_of(bench):
    return SOURCES.get(bench, SCHEMATIC)


# ------------------------------------------------------------------------------
# A finished run
# ------------------------------------------------------------------------------

def read_run(folder):
    report = folder / "report.json"
    table = folder / "spec" / "table.md"
    if not report.is_file() or not table.is_file():
        raise TableError(f"{folder} holds no finished run; run make test first")
    rows = table.read_text().strip().splitlines()
    if len(rows) < 3 or not rows[0].startswith("| Row |"):
        raise TableError(f"{table} is not a row table")
    try:
        verdict = json.loads(report.read_text())["verdict"]
    except (ValueError, KeyError) as error:
        raise TableError(f"{report} has no verdict") from error
    return verdict, rows


def row_text(row):
    return row.split("|")[1].strip()


def with_sources(rows, source):
    """Adds a Source column, where source maps a row's text to its source."""
    out = [rows[0] + " Source |", rows[1] + "---|"]
    for row in rows[2:]:
        out.append(row + f" {source(row_text(row))} |")
    return out


def top_source(benches):
    def source(text):
        if text not in benches:
            raise TableError(f"row '{text}' is in no [[spec]] of the configuration")
        return source_of(benches[text])
    return source


# ------------------------------------------------------------------------------
# Section text
# ------------------------------------------------------------------------------

def section(date, commit, top, core):
    top_verdict, top_rows = top
    core_verdict, core_rows = core
    return [
        f"The tables below come from one `make test` of {date} at commit {commit}: "
        f"`signoff run signoff/rufref.toml` ended {top_verdict} and "
        f"`signoff run signoff/rufref_core.toml` ended {core_verdict}.",
        "",
        *top_rows,
        "",
        "The drawn core alone, with DRC, LVS and extraction, is judged by this row.",
        "",
        *core_rows,
    ]


def with_section(path, markers, lines):
    """The document's text with the lines between its markers replaced."""
    begin, end = markers
    text = Path(path).read_text() if Path(path).is_file() else ""
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"{path} needs exactly one section between {begin} and {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + "\n".join([begin, *lines, end]) + tail


def git_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        raise TableError("not a git checkout; give --commit")
    return result.stdout.strip()


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the sign-off tables into the documents.")
    parser.add_argument("--build", default="build/signoff")
    parser.add_argument("--config", default="signoff/rufref.toml")
    parser.add_argument("--root", default=".")
    parser.add_argument("--date", required=True)
    parser.add_argument("--commit")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)

    try:
        benches = bench_by_row(read_config(args.config, args.root))
        top_verdict, top_rows = read_run(Path(args.build) / "rufref")
        core_verdict, core_rows = read_run(Path(args.build) / "rufref_core")
        lines = section(
            args.date, args.commit or git_commit(),
            (top_verdict, with_sources(top_rows, top_source(benches))),
            (core_verdict, with_sources(core_rows, lambda text: CORE)),
        )
        documents = {getattr(args, name): with_section(getattr(args, name), MARKERS[name], lines)
                     for name in ("readme", "datasheet")}
        for path, text in documents.items():
            Path(path).write_text(text)
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
