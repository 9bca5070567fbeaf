#!/usr/bin/env python3
# ==============================================================================
# rufref_core.py : draws the bandgap core layout
# ==============================================================================
"""Writes build/gds/rufref_core.gds: PNP array, resistor network and input pair."""

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import write_core as core  # noqa: E402

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
KIT_PNP = "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "psdm": (94, 20), "nsdm": (93, 44), "lvtn": (125, 44),
    "urpm": (79, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# ------------------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------------------

# Q1 at the centre of the PNP array: 1 is net a, 2 is net e2
ARRAY = ["222",
         "212",
         "222"]
PNP_PITCH = 3.98

# Input pair: rows of finger pairs, each pair two fingers round one drain
PAIR_ROWS = ["ABBA", "BAAB", "ABBA", "BAAB"]
FINGERS = 2 * sum(row.count("A") for row in PAIR_ROWS)
FINGER_W = round(core.PAIR_W / FINGERS / 0.005) * 0.005
GAP = 0.8                              # source or drain between two gates
ROW_PITCH = FINGER_W + 7.0

# Resistor strips
PITCH = 2.0
HEAD = 2.08                            # poly beyond the body, as the kit draws it
CLEAR = 2.0                            # body end to guard ring
TAP = 0.6                              # guard ring strip width

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("rufref_core")


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2, cell=None):
    shape = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    (cell or top).shapes(layout.layer(*LAYERS[layer])).insert(shape)


def cuts(layer, x1, y1, x2, y2, size, space):
    """Centred array of square cuts inside a box."""
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def via(x, y, low, high):
    """Via stack from metal low to metal high, with its pads."""
    for level in range(low, high):
        size, pad = (0.15, 0.32) if level == 1 else (0.2, 0.5)
        box(f"via{level}", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        box(f"met{level}", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        box(f"met{level + 1}", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def wire(layer, points, width=0.5):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(layer, min(x1, x2) - width / 2, min(y1, y2) - width / 2,
            max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def label(layer, x, y, text):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(grid(x), grid(y))))


def tap(x1, y1, x2, y2, well="p"):
    """Contacted tap strip; contacts stop short of the ends so crossings stay clean."""
    box("tap", x1, y1, x2, y2)
    box("psdm" if well == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    box("li", x1, y1, x2, y2)
    box("met1", x1, y1, x2, y2)
    inset = 1.0
    if x2 - x1 > y2 - y1:
        cuts("licon", x1 + inset, y1, x2 - inset, y2, 0.17, 0.17)
        cuts("mcon", x1 + inset, y1, x2 - inset, y2, 0.17, 0.19)
    else:
        cuts("licon", x1, y1 + inset, x2, y2 - inset, 0.17, 0.17)
        cuts("mcon", x1, y1 + inset, x2, y2 - inset, 0.17, 0.19)


def ring(x1, y1, x2, y2, well="p"):
    """Guard ring whose strips lie just inside the box."""
    tap(x1, y1, x2, y1 + TAP, well)
    tap(x1, y2 - TAP, x2, y2, well)
    tap(x1, y1, x1 + TAP, y2, well)
    tap(x2 - TAP, y1, x2, y2, well)


# ------------------------------------------------------------------------------
# Resistor strips
# ------------------------------------------------------------------------------

def strip(x, y, length):
    """Vertical res_xhigh_po strip, body from y to y + length; returns its head centres."""
    half = core.WIDTH / 2
    box("poly", x - half, y - HEAD, x + half, y + length + HEAD)
    box("polyres", x - half, y, x + half, y + length)
    for start in (y - 2.0, y + length):
        for dx in (-0.305, 0.305):
            box("licon", x + dx - 0.095, start, x + dx + 0.095, start + 2.0)
        box("li", x - half, start - 0.08, x + half, start + 2.08)
        cuts("mcon", x - 0.35, start, x + 0.35, start + 2.0, 0.17, 0.19)
        box("met1", x - 0.45, start - 0.055, x + 0.45, start + 2.05)
    return (x, y - 1.0), (x, y + length + 1.0)


def resistor_row(x0, y0, length, slots):
    """Strips left to right; slots[i] = (bottom net, top net), None for a dummy.

    Heads of one net at one end are joined on metal 1 when the strips are
    neighbours and on metal 2 below or above the row when they are not.
    Dummies are shorted head to head and tied to the guard ring beside them.
    Returns a dict of net: [head centres], and the row's box.
    """
    slots = [None] + slots + [None]
    heads = {}
    for i, nets in enumerate(slots):
        x = x0 + i * PITCH
        bottom, upper = strip(x, y0, length)
        if nets is None:
            box("met1", x - 0.25, bottom[1], x + 0.25, upper[1])
            side = x0 - PITCH if i == 0 else x + PITCH
            box("met1", min(x, side), y0 - 0.25, max(x, side), y0 + 0.25)
            continue
        for net, point in zip(nets, (bottom, upper)):
            heads.setdefault((net, point[1]), []).append(point)
    for (net, y), points in heads.items():
        for (xa, _), (xb, _) in zip(points, points[1:]):
            if abs(xb - xa) < PITCH + 0.01:
                box("met1", xa, y - 0.25, xb, y + 0.25)
            else:
                outside = y0 - HEAD - 1.0 if y < y0 else y0 + length + HEAD + 1.0
                via(xa, y, 1, 2)
                via(xb, y, 1, 2)
                wire("met2", [(xa, y), (xa, outside), (xb, outside), (xb, y)])
    nets = {}
    for (net, _), points in heads.items():
        nets.setdefault(net, []).extend(points)
    width = (len(slots) - 1) * PITCH
    return nets, (x0 - PITCH / 2, y0 - HEAD, x0 + width + PITCH / 2, y0 + length + HEAD)


def serpentine(nodes, first_top):
    """Slots for a series chain whose strips alternate in direction."""
    slots = []
    for i in range(len(nodes) - 1):
        pair = (nodes[i + 1], nodes[i])
        slots.append(pair if (i % 2 == 0) == first_top else pair[::-1])
    return slots


def implants(x1, y1, x2, y2):
    """Layers common to a block of xhigh_po strips."""
    box("urpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


# ------------------------------------------------------------------------------
# PNP units and input pair
# ------------------------------------------------------------------------------

def pnp_cell():
    """The kit's PNP with base tied to collector; its text layers are left out."""
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    source = kit.cell(KIT_PNP)
    cell = layout.create_cell("rufref_pnp")
    for index in kit.layer_indexes():
        info = kit.get_info(index)
        if (info.layer, info.datatype) in {(83, 44), (236, 0), (67, 5)}:
            continue
        target = cell.shapes(layout.layer(info.layer, info.datatype))
        for shape in source.shapes(index).each():
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                target.insert(shape.dpolygon)
    box("li", 0.13, 1.8, 1.305, 2.18, cell)
    return cell


def pair_row(x0, y0, pattern, spines):
    """One row of pfet_01v8_lvt fingers, a dummy at each end; returns its bus heights."""
    gates = ["D"] + [device for device in pattern for _ in range(2)] + ["D"]
    length, width = core.PAIR_L, FINGER_W
    step = GAP + length
    x_end = x0 + len(gates) * step + GAP
    buses = {"a": y0 - 1.4, "b": y0 - 2.2,
             "tail": y0 + width + 0.8, "d1": y0 + width + 1.6, "d2": y0 + width + 2.4}
    box("diff", x0, y0, x_end, y0 + width)
    box("psdm", x0 - 0.125, y0 - 0.125, x_end + 0.125, y0 + width + 0.125)
    box("lvtn", x0 + GAP - 0.18, y0 - 0.18, x_end - GAP + 0.18, y0 + width + 0.18)
    box("npc", x0, y0 - 0.505, x_end, y0 - 0.135)

    # Gates, contacted below the diffusion
    for k, device in enumerate(gates):
        gx = x0 + GAP + k * step
        box("poly", gx, y0 - 0.485, gx + length, y0 + width + 0.2)
        cuts("licon", gx + 0.1, y0 - 0.405, gx + length - 0.1, y0 - 0.235, 0.17, 0.17)
        box("li", gx, y0 - 0.405, gx + length, y0 - 0.235)
        cuts("mcon", gx + 0.1, y0 - 0.405, gx + length - 0.1, y0 - 0.235, 0.17, 0.19)
        if device == "D":
            outer = x0 + GAP / 2 if k == 0 else x_end - GAP / 2
            box("met1", min(gx, outer - 0.165), y0 - 0.435, max(gx + length, outer + 0.165), y0 - 0.205)
            continue
        box("met1", gx, y0 - 0.435, gx + length, y0 - 0.205)
        net = device.lower()
        centre = gx + length / 2
        wire("met1", [(centre, y0 - 0.3), (centre, buses[net])])
        via(centre, buses[net], 1, 2)

    # Sources and drains: the outer ends and every second one are the tail
    for r in range(len(gates) + 1):
        rx = x0 + r * step + GAP / 2
        drain = 0 < r < len(gates) and r % 2 == 0
        net = ("d1" if gates[r] == "A" else "d2") if drain else "tail"
        cuts("licon", rx - 0.085, y0 + 0.1, rx + 0.085, y0 + width - 0.1, 0.17, 0.17)
        box("li", rx - 0.165, y0, rx + 0.165, y0 + width)
        cuts("mcon", rx - 0.085, y0 + 0.1, rx + 0.085, y0 + width - 0.1, 0.17, 0.19)
        bottom = y0 - 0.435 if r in (0, len(gates)) else y0
        box("met1", rx - 0.165, bottom, rx + 0.165, buses[net] + 0.25)
        via(rx, buses[net], 1, 2)

    for net, y in buses.items():
        wire("met2", [(spines[net], y), (x_end, y)])
        via(spines[net], y, 2, 3)
    return buses, x_end


# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

taps = [f"t{k}" for k in reversed(range(core.STEPS))]
steps = ["top"] + taps + [f"n{i}" for i in range(1, core.BASE_STEPS + 1)]
link = steps[-1]
units = [link] + [f"n{i}" for i in range(core.BASE_STEPS + 1, core.BASE_STEPS + core.BASE_UNITS)] + ["c"]
r1 = ["b"] + [f"r1m{i}" for i in range(1, core.R1_UNITS)] + ["e2"]
r3 = ["c"] + [f"r3m{i}" for i in range(1, core.R3_SEGMENTS)] + ["vss"]

# The base runs right to left and jumps R1 at its lower end (an odd count on
# the right), so R1 sits at the middle of the units it is matched to.
base = serpentine(units, first_top=True)
right = (core.BASE_UNITS // 2) | 1
unit_slots = base[right:][::-1] + serpentine(r1, first_top=False)[::-1] + base[:right][::-1]
step_slots = serpentine(steps, first_top=len(steps) % 2 == 1)[::-1]
r3_slots = serpentine(r3, first_top=True)

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

half = core.WIDTH / 2
x_left = TAP + 1.0 + half                       # first dummy strip
r3_y = TAP + CLEAR + HEAD
r3_nets, r3_box = resistor_row(x_left, r3_y, core.R3_L, r3_slots)
r3_right = x_left + (len(r3_slots) + 2) * PITCH  # vss tap strip right of the row

spine_x = {net: r3_right + 1.4 + 1.2 * k for k, net in enumerate(["tail", "d1", "d2", "b", "a"])}
pair_x = spine_x["a"] + 3.5
pair_y = TAP + 4.9
rows = []
for index, pattern in enumerate(PAIR_ROWS):
    rows.append(pair_row(pair_x, pair_y + index * ROW_PITCH, pattern, spine_x))
pair_end = rows[0][1]
ntap_bottom = pair_y - 3.6
ntap_top = pair_y + (len(PAIR_ROWS) - 1) * ROW_PITCH + FINGER_W + 3.2
x_max = pair_end + 2.0 + 0.3 + 1.0 + TAP

band = max(r3_box[3] + CLEAR, ntap_top + 0.6 + 0.3 + 1.0)
unit_y = band + TAP + CLEAR + HEAD
unit_nets, unit_box = resistor_row(x_left, unit_y, core.UNIT_L, unit_slots)
unit_right = x_left + (len(unit_slots) + 2) * PITCH
head_top = unit_y + core.UNIT_L + 1.0
y_max = unit_box[3] + CLEAR + TAP

pnp_x = unit_right + TAP + 1.0
pnp_y = band + TAP + 1.0
q3_x = pnp_x + 3 * PNP_PITCH + 1.0
step_x = q3_x + PNP_PITCH + 1.0 + 2.0
step_y = unit_y + core.UNIT_L - core.STEP_L
step_nets, step_box = resistor_row(step_x, step_y, core.STEP_L, step_slots)
step_right = step_x + (len(step_slots) + 2) * PITCH

# ------------------------------------------------------------------------------
# Guard rings and implants
# ------------------------------------------------------------------------------

ring(0, 0, x_max, y_max)
tap(0, band, x_max, band + TAP)
for x in (r3_right - TAP / 2, unit_right - TAP / 2, step_x - PITCH - TAP / 2, step_right - TAP / 2):
    bottom, upper = (0, band + TAP) if x < unit_right - 1 else (band, y_max)
    tap(x, bottom, x + TAP, upper)
for row_box in (r3_box, unit_box, step_box):
    implants(row_box[0] + PITCH / 2 - half, row_box[1], row_box[2] - PITCH / 2 + half, row_box[3])

# Pair well on the tail, an n-tap between rows so every finger is in reach
ring(pair_x - 2.0, ntap_bottom, pair_end + 2.0, ntap_top + 0.6, well="n")
for index in range(len(PAIR_ROWS) - 1):
    y = pair_y + index * ROW_PITCH + FINGER_W + 3.2
    tap(pair_x - 2.0, y, pair_end + 2.0, y + 0.6, well="n")
box("nwell", pair_x - 2.3, ntap_bottom - 0.3, pair_end + 2.3, ntap_top + 0.9)
for buses, _ in rows:
    via(pair_x - 1.7, buses["tail"], 1, 2)

# ------------------------------------------------------------------------------
# PNP array and Q3
# ------------------------------------------------------------------------------

pnp = pnp_cell()
emitters = {"a": [], "e2": []}
for r, line in enumerate(ARRAY):
    for i, kind in enumerate(line):
        x, y = pnp_x + i * PNP_PITCH, pnp_y + (len(ARRAY) - 1 - r) * PNP_PITCH
        top.insert(db.DCellInstArray(pnp.cell_index(), db.DTrans(x, y)))
        emitters["a" if kind == "1" else "e2"].append((i, x + 1.99, y + 1.99))
top.insert(db.DCellInstArray(pnp.cell_index(), db.DTrans(q3_x, pnp_y + PNP_PITCH)))
q3 = (q3_x + 1.99, pnp_y + PNP_PITCH + 1.99)

# Collector rings of neighbouring units are merged and tied to the vss strip on their left
span = 3 * PNP_PITCH
for k in (1, 2):
    for layer in ("tap", "li"):
        box(layer, pnp_x + k * PNP_PITCH - 0.2, pnp_y + 0.13, pnp_x + k * PNP_PITCH + 0.2, pnp_y + span - 0.13)
        box(layer, pnp_x + 0.13, pnp_y + k * PNP_PITCH - 0.2, pnp_x + span - 0.13, pnp_y + k * PNP_PITCH + 0.2)
box("met1", unit_right - TAP / 2, pnp_y + 0.13, pnp_x + span - 0.13, pnp_y + 0.635)
cuts("mcon", pnp_x + 0.3, pnp_y + 0.13, pnp_x + span - 0.3, pnp_y + 0.635, 0.17, 0.19)

# Emitters: net a on a track left of each column centre, e2 on one right of it
a_join, e2_join = pnp_y - 0.8, pnp_y + span + 0.8
for net, offset, join in (("a", -1.0, a_join), ("e2", 1.0, e2_join)):
    columns = sorted({i for i, _, _ in emitters[net]})
    for column in columns:
        ys = [y for i, _, y in emitters[net] if i == column]
        track = pnp_x + column * PNP_PITCH + 1.99 + offset
        wire("met3", [(track, min(ys + [join])), (track, max(ys + [join]))])
    for i, x, y in emitters[net]:
        via(x, y, 1, 2)
        wire("met2", [(min(x, x + offset), y), (max(x, x + offset), y)])
        via(x + offset, y, 2, 3)
    first = pnp_x + columns[0] * PNP_PITCH + 1.99 + offset
    last = pnp_x + columns[-1] * PNP_PITCH + 1.99 + offset
    wire("met3", [(first, join), (last, join)])
    if net == "a":
        wire("met3", [(spine_x["a"], join), (last, join)])
        wire("met3", [(spine_x["a"], join), (spine_x["a"], rows[0][0]["a"])])
    else:
        e2_head = unit_nets["e2"][0]
        via(*e2_head, 1, 2)
        wire("met2", [e2_head, (e2_head[0], head_top + HEAD), (first, head_top + HEAD)])
        via(first, head_top + HEAD, 2, 3)
        wire("met3", [(first, head_top + HEAD), (first, join)])

# ------------------------------------------------------------------------------
# Nets between blocks
# ------------------------------------------------------------------------------

# b from the first R1 strip to its spine
b_head = unit_nets["b"][0]
b_level = band + TAP + 1.2
via(*b_head, 1, 3)
wire("met3", [b_head, (b_head[0], b_level), (spine_x["b"], b_level), (spine_x["b"], rows[0][0]["b"])])

# c: the end of the base, the top of R3 and Q3's emitter
c_level = y_max - 0.3
points = unit_nets["c"] + r3_nets["c"]
for point in points + [q3]:
    via(*point, 1, 3)
c_x = points[0][0]
wire("met3", [(c_x, min(y for _, y in points)), (c_x, c_level), (q3[0], c_level), q3])

# The string continues from its last step piece into the units
link_step, link_unit = step_nets[link][0], unit_nets[link][0]
for point in (link_step, link_unit):
    via(*point, 1, 2)
wire("met2", [link_unit, link_step])

# R3 ends on the guard ring nearest its last head
end = r3_nets["vss"][0]
wire("met1", [end, (end[0], TAP / 2 if end[1] < r3_y else band + TAP / 2)])

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

for net in taps + ["top"]:
    points = step_nets[net]
    x = sum(x for x, _ in points) / len(points)
    y = points[0][1]
    via(x, y, 1, 2)
    wire("met2", [(x, y), (x, y_max)])
    label("met2", x, y_max - 0.3, net)

for net in ("tail", "d1", "d2"):
    wire("met3", [(spine_x[net], 0), (spine_x[net], rows[-1][0][net])])
    label("met3", spine_x[net], 0.3, net)
label("met3", spine_x["a"], a_join, "a")
label("met3", spine_x["b"], b_level, "b")
label("met3", c_x, c_level, "c")
label("met1", x_max / 2, TAP / 2, "vss")

# Inner nets of the chains, named so that benches can reach them in the
# extracted core, where series segments are otherwise merged nameless
ports = set(taps) | {"top", "b", "c", "vss"}
for nets in (unit_nets, step_nets, r3_nets):
    for net, points in nets.items():
        if net not in ports:
            label("met1", *points[0], net)

output = ROOT / "build" / "gds" / "rufref_core.gds"
output.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(output))
print(f"{output.relative_to(ROOT)}: {x_max:.2f} x {y_max:.2f} um")
