#!/usr/bin/env python3
# ==============================================================================
# results_table.py : sign-off tables into the README
# ==============================================================================
"""Rewrites the results section of README.md from the last signoff runs."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

BEGIN = "<!-- results: written by scripts/results_table.py -->"
END = "<!-- results: end -->"
SOURCE = "blocks: schematic with coefficient; core: extracted with coefficient"


def read_run(folder):
    report = folder / "report.json"
    table = folder / "spec" / "table.md"
    if not report.is_file() or not table.is_file():
        sys.exit(f"results_table: {folder} holds no finished run; run make test first")
    rows = table.read_text().strip().splitlines()
    if len(rows) < 3 or not rows[0].startswith("| Row |"):
        sys.exit(f"results_table: {table} is not a row table")
    return json.loads(report.read_text())["verdict"], rows


def with_source(rows, source):
    out = [rows[0] + " Source |", rows[1] + "---|"]
    out += [row + f" {source} |" for row in rows[2:]]
    return out


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit("results_table: not a git checkout")
    return result.stdout.strip()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default="build/signoff")
    parser.add_argument("--date", required=True)
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args()

    top_verdict, top_rows = read_run(Path(args.build) / "rufref")
    core_verdict, core_rows = read_run(Path(args.build) / "rufref_core")

    section = [
        BEGIN,
        f"The tables below come from one `make test` of {args.date} at commit {commit()}: "
        f"`signoff run signoff/rufref.toml` ended {top_verdict} and "
        f"`signoff run signoff/rufref_core.toml` ended {core_verdict}.",
        "",
        *with_source(top_rows, SOURCE),
        "",
        "The drawn core alone, with DRC, LVS and extraction, is judged by this row.",
        "",
        *with_source(core_rows, "core: extracted"),
        END,
    ]

    readme = Path(args.readme)
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit(f"results_table: {readme} needs exactly one results section")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    readme.write_text(head + "\n".join(section) + tail)


if __name__ == "__main__":
    main()
