#!/usr/bin/env python3
# ==============================================================================
# extracted_tc.py : resistor coefficient in the extracted core
# ==============================================================================
"""Rewrites signoff extract's netlist so that res_xhigh_po follows temperature.

Each res_xhigh_po keeps the kit device and its drawn width, and its body length
is scaled by kres as in the schematic. Every other line, Magic's capacitors
included, is copied unchanged.
"""

import argparse
import re
import sys
from pathlib import Path

from write_core import COEFFICIENT, KIT_END

RESISTOR = "sky130_fd_pr__res_xhigh_po"
LENGTH = re.compile(r"(?<=\s)l=([-+0-9.eE]+)(?=\s|$)")


class ExtractedError(Exception):
    pass


def rewrite(text, source="the netlist"):
    if "kres" in text:
        raise ExtractedError(f"{source} already carries kres")

    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    if len(starts) != 1 or not any(line.lower().startswith(".ends") for line in lines):
        raise ExtractedError(f"{source} holds no single .subckt ... .ends")

    # Resistors
    count = 0
    for i, line in enumerate(lines):
        words = line.split()
        if RESISTOR not in (word.lower() for word in words):
            continue
        lengths = LENGTH.findall(line)
        if len(lengths) != 1:
            raise ExtractedError(f"{source}, line {i + 1}: a {RESISTOR} without one plain l=")
        value = float(lengths[0])
        if value <= KIT_END:
            raise ExtractedError(f"{source}, line {i + 1}: body length {value} is not above the kit's end allowance")
        scaled = f"l={{({lengths[0]} - {KIT_END})*kres + {KIT_END}}}"
        lines[i] = LENGTH.sub(scaled, line)
        count += 1
    if count == 0:
        raise ExtractedError(f"{source} holds no {RESISTOR}")

    # Coefficient ahead of the subcircuit
    header = [
        "* Rewritten by scripts/extracted_tc.py: each res_xhigh_po body length is",
        "* scaled by kres. Generated; do not edit.",
        *COEFFICIENT,
    ]
    lines[starts[0]:starts[0]] = header
    return "\n".join(lines) + "\n", count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="signoff extract's netlist")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)

    try:
        text = args.netlist.read_text()
        result, count = rewrite(text, str(args.netlist))
    except (OSError, ExtractedError) as error:
        print(f"extracted_tc: {error}", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(result)
    print(f"{args.output}: {count} resistors scaled by kres")
    return 0


if __name__ == "__main__":
    sys.exit(main())
