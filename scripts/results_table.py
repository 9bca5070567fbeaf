#!/usr/bin/env python3
# ==============================================================================
# results_table.py : sign-off tables into the README and datasheet
# ==============================================================================

import argparse
import json
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal, InvalidOperation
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


def cells_of(row):
    return [cell.strip() for cell in row.strip().strip("|").split("|")]


def table_line(cells):
    return "| " + " | ".join(cells) + " |"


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
# Margins
# ------------------------------------------------------------------------------

NUMBER_WORDS = ["No", "One", "Two", "Three", "Four", "Five", "Six", "Seven", "Eight", "Nine", "Ten"]


@dataclass
class Margin:
    row: str
    value: Decimal
    limit: Decimal
    status: str = ""

    @property
    def percent(self):
        """The margin in percent of its limit, or None for a limit of 0."""
        if self.limit == 0:
            return None
        return self.value / abs(self.limit) * 100

    @property
    def stretch(self):
        return "stretch" in self.status


def number(text, what):
    try:
        value = Decimal(text)
    except InvalidOperation:
        value = None
    if value is None or not value.is_finite():
        raise TableError(f"{what} '{text}' is not a number")
    return value


def read_limit(text):
    """The least and greatest of a Limit cell, either of them None."""
    bounds = {}
    for part in text.split(","):
        words = part.split()
        if (len(words) != 3 or words[:2] not in (["at", "least"], ["at", "most"])
                or words[1] in bounds):
            raise TableError(f"limit '{text}' is not 'at least' or 'at most' a number")
        bounds[words[1]] = number(words[2], "limit")
    return bounds.get("least"), bounds.get("most")


def margin(row, limit, worst, status=""):
    """How far the worst figure lies inside its limit, negative where missed.

    A row with both limits takes the nearer one."""
    try:
        least, most = read_limit(limit)
        figure = number(worst, "worst figure")
    except TableError as error:
        raise TableError(f"row '{row}': {error}") from error
    sides = []
    if least is not None:
        sides.append(Margin(row, figure - least, least, status))
    if most is not None:
        sides.append(Margin(row, most - figure, most, status))
    return min(sides, key=lambda side: side.value)


def unit_text(margin):
    value = margin.value
    if value == 0:
        return "0"
    return ("+" if value > 0 else "-") + format(abs(value).normalize(), "f")


def percent_text(margin):
    percent = margin.percent
    if percent is None:
        return "limit is 0"
    if percent == 0:
        return "0"
    places = Decimal("0.1") if abs(percent) >= 1 else Decimal("0.01")
    rounded = abs(percent).quantize(places, rounding=ROUND_HALF_UP)
    return ("+" if percent > 0 else "-") + str(rounded)


def with_margins(rows):
    """Adds the margin in the row's unit and in percent after Worst.

    Returns the rows and the margin of each measured row."""
    header = cells_of(rows[0])
    try:
        limit_at, worst_at, status_at = (header.index(name) for name in ("Limit", "Worst", "Status"))
    except ValueError as error:
        raise TableError(f"row table has no Limit, Worst or Status column: {rows[0]}") from error
    width = len(header) + 2
    out = [table_line(header[:worst_at + 1] + ["Margin", "Margin, %"] + header[worst_at + 1:]),
           "|" + "---|" * width]
    margins = []
    for row in rows[2:]:
        cells = cells_of(row)
        if len(cells) != len(header):
            raise TableError(f"row '{cells[0]}' has {len(cells)} cells, not {len(header)}")

        # Row not measured, so no worst figure
        if cells[worst_at] == "":
            added = ["not measured", "not measured"]
        else:
            found = margin(cells[0], cells[limit_at], cells[worst_at], cells[status_at])
            margins.append(found)
            added = [unit_text(found), percent_text(found)]
        out.append(table_line(cells[:worst_at + 1] + added + cells[worst_at + 1:]))
    return out, margins


def quoted(margins, label):
    return [f'"{found.row}" ({label(found)})' for found in margins]


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def counted(count, noun):
    words = NUMBER_WORDS[count] if count < len(NUMBER_WORDS) else str(count)
    return f"{words} {noun}" + ("" if count == 1 else "s")


def ranking(margins, count=3):
    """Sentences naming the missed rows, the rows at their limit and the
    thinnest rows inside it, by percent of the limit."""
    def order(found):
        return (found.percent is None, found.percent or 0)

    def label(found):
        text = (f"{percent_text(found)}%" if found.percent is not None
                else f"{unit_text(found)} against a limit of 0")
        return text + (", stretch" if found.stretch else "")

    missed = sorted((found for found in margins if found.value < 0), key=order)
    at_limit = [found for found in margins if found.value == 0 and found.limit != 0]
    inside = sorted((found for found in margins if found.value > 0 and found.limit != 0),
                    key=order)[:count]
    sentences = []
    if missed:
        verb = "has" if len(missed) == 1 else "have"
        sentences.append(f"{counted(len(missed), 'row')} {verb} a negative margin: "
                         f"{listed(quoted(missed, label))}.")
    else:
        sentences.append("No row has a negative margin.")
    if at_limit:
        names = listed([f'"{found.row}"' for found in at_limit])
        verb = "stands" if len(at_limit) == 1 else "stand"
        sentences.append(f"{counted(len(at_limit), 'row')} {verb} at the limit, with no "
                         f"margin: {names}.")
    if inside:
        sentences.append(f"Of the rows inside their limits, the least margin in percent "
                         f"{'is that of' if len(inside) == 1 else 'is in'} "
                         f"{listed(quoted(inside, label))}.")
    return " ".join(sentences)


# ------------------------------------------------------------------------------
# Section text
# ------------------------------------------------------------------------------

def section(date, commit, top, core, top_margins):
    top_verdict, top_rows = top
    core_verdict, core_rows = core
    return [
        f"The tables below come from one `make test` of {date} at commit {commit}: "
        f"`signoff run signoff/rufref.toml` ended {top_verdict} and "
        f"`signoff run signoff/rufref_core.toml` ended {core_verdict}.",
        "",
        "A row's margin is how far its worst figure lies inside the limit, in the row's unit "
        "and in percent of the limit, and it is negative where the limit is missed. A row with "
        "two limits takes the nearer one, and a row whose limit is 0 has no percent and is not "
        "ranked.",
        "",
        ranking(top_margins),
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
        top_rows, top_margins = with_margins(top_rows)
        core_rows, _ = with_margins(core_rows)
        lines = section(
            args.date, args.commit or git_commit(),
            (top_verdict, with_sources(top_rows, top_source(benches))),
            (core_verdict, with_sources(core_rows, lambda text: CORE)),
            top_margins,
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
