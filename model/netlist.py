# ==============================================================================
# netlist.py : devices of the simulated cells, for the mismatch draw
# ==============================================================================
"""Reads the cells that signoff simulates (schematic or extracted) and the
kit's mismatch coefficients.

The model takes its segment lists, unit counts and device areas from the
same netlist as its block simulations, so a changed cell changes the model.
"""

import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path

RESISTOR = "sky130_fd_pr__res_xhigh_po"
PNP = "sky130_fd_pr__pnp_05v5_w0p68l0p68"
KIT_END = 0.0592
SCALED_LENGTH = re.compile(r"^\{\(\s*([0-9.eE+-]+)\s*-\s*0\.0592\s*\)\*kres\s*\+\s*0\.0592\s*\}$")
SETTING = re.compile(r"^\s*\+?\s*(sw_mm_\S+)\s*=\s*\{?([-+0-9.eE]+)\}?")


class NetlistError(Exception):
    pass


def cards(text):
    """Lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError("continuation with nothing before it")
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def words_of(card):
    """Words of a card, keeping a {...} expression whole."""
    words, depth, current = [], 0, ""
    for character in card:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        if character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if depth != 0:
        raise NetlistError(f"unbalanced braces in: {card}")
    if current:
        words.append(current)
    return words


def subcircuits(text):
    """{name: (ports, [words of each element])}."""
    found, current = {}, None
    for card in cards(text):
        words = words_of(card)
        key = words[0].lower()
        if key == ".subckt":
            if current:
                raise NetlistError(f".subckt {words[1]} inside {current}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif key == ".ends":
            current = None
        elif current and not key.startswith("."):
            found[current][1].append(words)
    if current:
        raise NetlistError(f".subckt {current} has no .ends")
    return found


def settings(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{where}: {text} is not a plain number") from None


def drawn_length(text, where):
    """Drawn length from a plain l= or from the kres-scaled form."""
    match = SCALED_LENGTH.match(text)
    return float(match.group(1)) if match else number(text, where)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Segment:
    name: str
    ends: tuple
    width: float
    length: float

    @property
    def body_squares(self):
        return (self.length - KIT_END) / (self.width - 0.056)

    @property
    def head_ohms_per_sheet(self):
        # Two heads of 188.2/(weff + 1.41) ohm, in units of the body's sheet
        # resistance near 2 kohm/sq, so that a segment's share is its squares
        return 2 * 188.2 / (self.width - 0.056 + 1.41) / 2000.0

    @property
    def share_weight(self):
        return self.body_squares + self.head_ohms_per_sheet


@dataclass
class CoreDevices:
    segments: list
    pnp_units: dict             # emitter node: count
    pair_area: dict             # gate node: sum of W*L in um^2
    pair_model: str

    def path(self, start, stop, avoid=("vss",)):
        """Segments on the one resistor path from start to stop."""
        links = {}
        for segment in self.segments:
            first, second = segment.ends
            if first == second:
                continue
            links.setdefault(first, []).append((second, segment))
            links.setdefault(second, []).append((first, segment))
        came = {start: None}
        queue = deque([start])
        while queue:
            node = queue.popleft()
            if node == stop:
                break
            if node in avoid and node != start:
                continue
            for neighbour, segment in links.get(node, []):
                if neighbour not in came:
                    came[neighbour] = (node, segment)
                    queue.append(neighbour)
        if stop not in came:
            raise NetlistError(f"no resistor path from {start} to {stop}")
        path, node = [], stop
        while came[node] is not None:
            node, segment = came[node]
            path.append(segment)
        return path


def core_devices(text, cell="rufref_core"):
    circuits = subcircuits(text)
    if cell not in circuits:
        raise NetlistError(f"no .subckt {cell}")
    segments, units, area, model = [], {}, {}, None
    for words in circuits[cell][1]:
        lowered = [word.lower() for word in words]
        values = settings(words)
        if RESISTOR in lowered:
            where = f"{cell} {words[0]}"
            if "w" not in values or "l" not in values:
                raise NetlistError(f"{where}: resistor without w and l")
            segments.append(Segment(words[0], (words[1], words[2]), number(values["w"], where),
                                    drawn_length(values["l"], where)))
        elif PNP in lowered:
            emitter = words[3]
            units[emitter] = units.get(emitter, 0) + 1
        elif any(word.startswith("sky130_fd_pr__pfet_01v8_lvt") for word in lowered):
            gate = words[2]
            where = f"{cell} {words[0]}"
            area[gate] = area.get(gate, 0.0) + number(values["w"], where) * number(values["l"], where)
            model = "sky130_fd_pr__pfet_01v8_lvt"
    for needed in ("a", "e2", "c"):
        if needed not in units:
            raise NetlistError(f"{cell} has no PNP with its emitter on {needed}")
    for needed in ("a", "b"):
        if needed not in area:
            raise NetlistError(f"{cell} has no pair device with its gate on {needed}")
    return CoreDevices(segments, units, area, model)


def mos_devices(text, cell, names):
    """{instance: (model, W, L)} of named MOS instances of a cell."""
    circuits = subcircuits(text)
    if cell not in circuits:
        raise NetlistError(f"no .subckt {cell}")
    found = {}
    for words in circuits[cell][1]:
        if words[0] in names:
            values = settings(words)
            where = f"{cell} {words[0]}"
            model = next((word for word in words[5:] if word.startswith("sky130_fd_pr__")), None)
            if model is None or "w" not in values or "l" not in values:
                raise NetlistError(f"{where}: no kit model, w or l")
            found[words[0]] = (model, number(values["w"], where), number(values["l"], where))
    missing = [name for name in names if name not in found]
    if missing:
        raise NetlistError(f"{cell} has no " + ", ".join(missing))
    return found


# ------------------------------------------------------------------------------
# Kit mismatch
# ------------------------------------------------------------------------------
def kit_mismatch(header_text):
    """sw_mm_* coefficients of the models_global.spice that the header includes."""
    includes = re.findall(r"^\s*\.include\s+(\S*models_global\.spice)\s*$", header_text,
                          re.IGNORECASE | re.MULTILINE)
    if len(includes) != 1:
        raise NetlistError("the header does not include exactly one models_global.spice")
    path = Path(includes[0])
    if not path.is_file():
        raise NetlistError(f"missing kit file {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = SETTING.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise NetlistError(f"no sw_mm_ settings in {path}")
    return values


def kit_sigma(values, name):
    if name not in values:
        raise NetlistError(f"the kit gives no {name}")
    return values[name]
