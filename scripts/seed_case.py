#!/usr/bin/env python3
# ==============================================================================
# seed_case.py : tempco bench on one chosen mismatch seed
# ==============================================================================
"""Reruns a tempco sample deck that signoff sim wrote, on another seed.

signoff sim numbers its samples from seed 1 and cannot be given one seed, so
the deck of sample 1 is copied and only its seed line is changed. The script
prints the tempco figure and the state of every temperature point, and exits
non-zero unless every point regulated and the figure was printed.
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

SAMPLE = "spec/tempco/tt_sample_1"
SEED_LINE = re.compile(r"^\.option seed=\d+[ \t]*$", re.MULTILINE)
POINTS = re.compile(r"^foreach celsius ((?:-?\d+ ?)+)$", re.MULTILINE)
TRIMMED = re.compile(r"^trimmed to code (\d+),? error (\S+) mV$", re.MULTILINE)
POINT = re.compile(r"^temp (-?\d+) vref (\S+)$", re.MULTILINE)
LOST = re.compile(r"^error: no regulating core at (-?\d+) C", re.MULTILINE)
FIGURE = re.compile(r"^tc_ppm\s*=\s*(\S+)", re.MULTILINE)


class CaseError(Exception):
    pass


def reseed(deck, seed):
    lines = SEED_LINE.findall(deck)
    if len(lines) != 1:
        raise CaseError(f"expected one '.option seed=' line in the deck, found {len(lines)}")
    return SEED_LINE.sub(f".option seed={seed}", deck)


def prepare(signoff_dir, seed, out_dir):
    sample = signoff_dir / SAMPLE
    init = signoff_dir / "spice" / ".spiceinit"
    for path in (sample / "run.sp", sample / "cells.spice", init):
        if not path.is_file():
            raise CaseError(f"{path} is missing; run signoff sim on the tempco bench with samples first")

    folder = out_dir / f"seed_{seed}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(sample / "cells.spice", folder)
    shutil.copy(init, folder)
    deck = reseed((sample / "run.sp").read_text(), seed)
    (folder / "run.sp").write_text(deck)
    return folder, deck


def report(seed, deck, log, returncode):
    match = POINTS.search(deck)
    if not match:
        raise CaseError("the deck has no 'foreach celsius' line")
    temperatures = [int(value) for value in match.group(1).split()]
    settled = {int(t): float(v) for t, v in POINT.findall(log)}
    lost = {int(t) for t in LOST.findall(log)}
    figure = FIGURE.search(log)
    trimmed = TRIMMED.search(log)

    print(f"seed {seed}, tempco bench at tt")
    if trimmed:
        print(f"  trimmed to code {trimmed.group(1)}, error {trimmed.group(2)} mV at 27 C")
    else:
        print("  no trim result")
    print(f"  {'temp (C)':>8}  {'VREF (V)':>9}  state")
    for temperature in temperatures:
        if temperature in settled:
            print(f"  {temperature:>8}  {settled[temperature]:>9.5f}  regulated")
        elif temperature in lost:
            print(f"  {temperature:>8}  {'':>9}  no regulating core")
        else:
            print(f"  {temperature:>8}  {'':>9}  not reached")

    regulated = all(t in settled for t in temperatures)
    print(f"  regulated at every point: {'yes' if regulated else 'no'}")
    if figure:
        print(f"  tc_ppm = {float(figure.group(1)):.4g}")
    else:
        print("  tc_ppm: none, the bench stopped before its figure")
    print(f"  ngspice exit status {returncode}")
    return regulated and figure is not None and returncode == 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", type=Path, required=True, help="folder that signoff sim wrote")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    try:
        folder, deck = prepare(arguments.signoff, arguments.seed, arguments.out)
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        passed = report(arguments.seed, deck, (folder / "run.log").read_text(), result.returncode)
    except (CaseError, OSError) as error:
        print(f"seed case failed: {error}", file=sys.stderr)
        return 2
    print(f"  log: {folder / 'run.log'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
