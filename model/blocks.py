# ==============================================================================
# blocks.py : block simulations of the model and their results
# ==============================================================================
"""Runs the model's decks at one corner and reads what they write.

Each deck under benches/model_*.sp is included after the corner's header and
cells, which signoff gives as SIGNOFF_HEADER and SIGNOFF_NETLIST. A deck that
fails, or a result that cannot be read, raises BlockError.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

SPICE_INIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]
ERROR_LINE = re.compile(r"^\s*(error\b|.*\berror:)", re.IGNORECASE)
PRINTED = re.compile(r"^\s*([A-Za-z_][\w().#:]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BlockError(Exception):
    pass


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------
class Corner:
    """What signoff gives a command bench, read from the environment."""

    def __init__(self, environment=None, root=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not environment.get(name)]
        if missing:
            raise BlockError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.name = environment["SIGNOFF_CORNER"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.resistor_temp = environment.get("SIGNOFF_RESISTOR_TEMP") or environment.get("SIGNOFF_TEMP")
        self.root = Path(root) if root else Path(__file__).resolve().parent.parent
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"missing file from signoff: {path}")

    def run(self, name, outputs=(), timeout=900, parameters=None):
        """Runs benches/model_NAME.sp and returns its log text.

        outputs are the files that the deck writes in the folder; any left
        from an earlier run are removed first, since the decks append.
        parameters are given to the deck as .param lines.
        """
        body = self.root / "benches" / f"model_{name}.sp"
        if not body.is_file():
            raise BlockError(f"missing deck {body}")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
        deck = self.folder / f"model_{name}.sp"
        lines = [f"* model {name} at {self.name}",
                 f".include {self.header}",
                 f".include {self.netlist}"]
        if self.resistor_temp is not None:
            lines.append(f".param resistor_temp = {self.resistor_temp}")
        for parameter, value in (parameters or {}).items():
            lines.append(f".param {parameter} = {value:.9g}")
        lines += [f".include {body}", ".end", ""]
        deck.write_text("\n".join(lines))
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        log = self.folder / f"model_{name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        text = log.read_text(errors="replace")
        errors = [line for line in text.splitlines() if ERROR_LINE.match(line)]
        if result.returncode != 0 or errors:
            shown = "; ".join(errors[:3]) or f"exit {result.returncode}"
            raise BlockError(f"deck model_{name} failed at {self.name}: {shown} (log {log})")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise BlockError(f"deck model_{name} wrote no {output} (log {log})")
        return text


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def read_table(path, columns):
    """Numeric rows of an ngspice wrdata file, with the named columns.

    wrdata with wr_vecnames writes a header of vector names above each
    appended block; the names of the first header are used.
    """
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"missing result {path}")
    names, rows = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if names is None:
                names = words
            elif words != names:
                raise BlockError(f"{path}, line {number}: header differs from the first")
            continue
        if names is None or len(values) != len(names):
            raise BlockError(f"{path}, line {number}: {len(values)} values under {names}")
        rows.append(values)
    if not rows:
        raise BlockError(f"{path} holds no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{path} holds a value that is not a number")
    found = {}
    for column in columns:
        if column not in names:
            raise BlockError(f"{path} has no column {column}")
        found[column] = table[:, names.index(column)]
    return found


def read_points(text, marker="point", closing="end"):
    """{key: {name: value}} from the 'name = value' lines between 'marker KEY'
    and 'closing' lines; meas lines outside those blocks are ignored. Blocks
    of one key add up, but a name may come once a key."""
    points, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == marker:
            if current is not None:
                raise BlockError(f"point {current:g} has no closing line")
            current = float(words[1])
            points.setdefault(current, {})
            continue
        if words == [closing]:
            if current is None:
                raise BlockError("closing line outside a point")
            current = None
            continue
        match = PRINTED.match(line)
        if match and current is not None:
            name, value = match.group(1), float(match.group(2))
            if not np.isfinite(value):
                raise BlockError(f"{name} at point {current:g} is not a number")
            if name in points[current]:
                raise BlockError(f"{name} printed twice at point {current:g}")
            points[current][name] = value
    if current is not None:
        raise BlockError(f"point {current:g} has no closing line")
    if not points:
        raise BlockError(f"no '{marker}' lines in the log")
    return points


def require(point, names, where):
    missing = [name for name in names if name not in point]
    if missing:
        raise BlockError(f"{where}: no value for " + ", ".join(missing))
    return [point[name] for name in names]
