#!/usr/bin/env python3
# ==============================================================================
# logic_to_spice.py : Yosys JSON netlist to a SPICE subcircuit
# ==============================================================================

import argparse
import json
import os
import re
import sys
import tempfile

RULE = "=" * 78

DEFAULT_PINS        = "vdd vss en trim[4:0] sel_n[0:31] pd pd_n"
DEFAULT_SOURCE      = "rtl/rufref_logic.sv"
DEFAULT_DESCRIPTION = "gate-level trim decoder and enable drive"
SCRIPT_NAME         = "scripts/logic_to_spice.py"

POWER_PINS  = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")


class ConversionError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit subcircuits
# ------------------------------------------------------------------------------

def read_kit_ports(path):
    """Map each kit subcircuit name to its port list, in order."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ConversionError(f"cannot read kit cells {path}: {error.strerror}")

    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    ports = {}
    for line in joined:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise ConversionError(f"no .subckt found in kit cells {path}")
    return ports


# ------------------------------------------------------------------------------
# Yosys JSON netlist
# ------------------------------------------------------------------------------

CONSTANT_BITS = ("0", "1", "x", "z")
KIND_NAMES    = {dict: "an object", list: "a list", str: "a string"}


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = {}
        self.nets = {}
        self.private_nets = set()
        self.cells = []


def member(entry, key, kind, where):
    value = entry.get(key) if isinstance(entry, dict) else None
    if not isinstance(value, kind):
        raise ConversionError(f"{where}: '{key}' is missing or not {KIND_NAMES[kind]}")
    return value


def checked_bits(bits, where):
    if not isinstance(bits, list):
        raise ConversionError(f"{where}: bits are not a list")
    for bit in bits:
        if isinstance(bit, bool) or not (isinstance(bit, int) or bit in CONSTANT_BITS):
            raise ConversionError(f"{where}: cannot read bit {json.dumps(bit)}")
    return bits


def bus_bits(entry, where):
    """Pair each bit with its bus index, least significant first."""
    bits = checked_bits(member(entry, "bits", list, where), where)
    offset = entry.get("offset", 0)
    upto = entry.get("upto", 0)
    if isinstance(offset, bool) or not isinstance(offset, int) or upto not in (0, 1):
        raise ConversionError(f"{where}: cannot read 'offset' or 'upto'")

    if len(bits) == 1 and offset == 0:
        return [(None, bits[0])]
    if upto:
        indices = [offset + len(bits) - 1 - place for place in range(len(bits))]
    else:
        indices = [offset + place for place in range(len(bits))]
    return list(zip(indices, bits))


def read_netlist(path):
    try:
        with open(path, encoding="utf-8") as handle:
            design = json.load(handle)
    except OSError as error:
        raise ConversionError(f"cannot read netlist {path}: {error.strerror}")
    except ValueError as error:
        raise ConversionError(f"{path}: not valid JSON: {error}")

    # one module besides the kit blackboxes
    modules = member(design, "modules", dict, path)
    flat = []
    for name, entry in modules.items():
        if "blackbox" not in member(entry, "attributes", dict, f"{path}: module {name}"):
            flat.append(name)
    if len(flat) != 1:
        raise ConversionError(f"{path}: expected one flat module, found {len(flat)}")
    module = Module(flat[0])
    entry = modules[module.name]
    where = f"{path}: module {module.name}"

    for port, port_entry in member(entry, "ports", dict, where).items():
        direction = member(port_entry, "direction", str, f"{where}: port {port}")
        module.ports[port] = (direction, bus_bits(port_entry, f"{where}: port {port}"))

    # Yosys leaves abc's nets and cells with private ($) names. They are numbered
    # in file order, nets first, as write_verilog numbers them, so the SPICE names
    # stay short and match a Verilog dump of the same netlist.
    nets = member(entry, "netnames", dict, where)
    cells = member(entry, "cells", dict, where)
    private = [net for net in nets if net.startswith("$")]
    private += [cell for cell in cells if cell.startswith("$")]
    digits = len(str(max(len(private) - 1, 0)))
    numbers = {name: f"{number:0{digits}d}" for number, name in enumerate(private)}

    for net, net_entry in nets.items():
        name = numbers.get(net, net)
        module.nets[name] = bus_bits(net_entry, f"{where}: net {net}")
        if net in numbers:
            module.private_nets.add(name)

    for cell, cell_entry in cells.items():
        cell_where = f"{where}: cell {cell}"
        kind = member(cell_entry, "type", str, cell_where)
        pins = {}
        for pin, bits in member(cell_entry, "connections", dict, cell_where).items():
            pins[pin] = checked_bits(bits, f"{cell_where}: pin {pin}")
        module.cells.append((cell, numbers.get(cell, cell), kind, pins))
    return module


# ------------------------------------------------------------------------------
# Pins and net names
# ------------------------------------------------------------------------------

def expand_pins(text):
    """Expand 'a b[3:0] c' into (name, bit) pairs in the given order."""
    pins = []
    for word in text.split():
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+):(\d+)\])?", word)
        if not match:
            raise ConversionError(f"cannot read pin '{word}' in the pin order")
        name, first, last = match.groups()
        if first is None:
            pins.append((name, None))
        else:
            first, last = int(first), int(last)
            step = 1 if last >= first else -1
            pins.extend((name, bit) for bit in range(first, last + step, step))
    return pins


def plain_name(name, bit):
    return name if bit is None else f"{name}{bit}"


def legal_name(text):
    text = re.sub(r"[^A-Za-z0-9_]+", "_", text)
    return re.sub(r"_+", "_", text).strip("_")


def unique_name(base, taken):
    candidate = base
    suffix = 2
    while candidate.lower() in taken:
        candidate = f"{base}_{suffix}"
        suffix += 1
    taken.add(candidate.lower())
    return candidate


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def convert(module, kit_ports, pin_text, power, ground, path):
    """Return the subcircuit pins and instance lines."""

    # port bits
    port_of = {}
    for name, (direction, bits) in module.ports.items():
        if direction not in ("input", "output"):
            raise ConversionError(f"{path}: {direction} port '{name}' cannot be mapped")
        for index, bit in bits:
            pin = (name, index)
            if isinstance(bit, str):
                raise ConversionError(
                    f"{path}: port {plain_name(*pin)} is constant {bit} and needs a tie cell")
            if bit in port_of:
                raise ConversionError(
                    f"{path}: netlist shorts ports {plain_name(*port_of[bit])} and "
                    f"{plain_name(*pin)}; buffer one of them in synthesis")
            port_of[bit] = pin
    port_bits = set(port_of.values())

    pins = expand_pins(pin_text)
    if (power, None) not in pins or (ground, None) not in pins:
        raise ConversionError(f"pin order must hold the supplies {power} and {ground}")
    signal_pins = [pin for pin in pins if pin not in ((power, None), (ground, None))]
    missing = sorted(port_bits - set(signal_pins), key=str)
    if missing:
        words = ", ".join(plain_name(*pin) for pin in missing)
        raise ConversionError(f"{path}: ports missing from the pin order: {words}")
    extra = sorted(set(signal_pins) - port_bits, key=str)
    if extra:
        words = ", ".join(plain_name(*pin) for pin in extra)
        raise ConversionError(f"{path}: pin order names pins that are not ports: {words}")
    if len(set(pins)) != len(pins):
        raise ConversionError("pin order names a pin twice")

    taken = set()
    pin_names = []
    for name, bit in pins:
        text = plain_name(name, bit)
        if text.lower() in taken:
            raise ConversionError(f"pin name '{text}' is used twice")
        taken.add(text.lower())
        pin_names.append(text)

    # Several net names can carry one bit. Public names are preferred over
    # numbered ones, then the first in sorted order.
    net_of = {}
    for name, bits in module.nets.items():
        for index, bit in bits:
            if isinstance(bit, int) and bit not in port_of:
                rank = (name in module.private_nets, name, -1 if index is None else index)
                if bit not in net_of or rank < net_of[bit][0]:
                    net_of[bit] = (rank, (name, index))

    # instances
    net_names = {}
    connections = {}
    lines = []
    instance_taken = set()
    for cell_name, label, cell, connected in module.cells:
        where = f"{path}: cell {cell_name}"
        if cell not in kit_ports:
            raise ConversionError(f"{where}: {cell} has no SPICE subcircuit in the kit")
        cell_ports = kit_ports[cell]
        for pin in connected:
            if pin not in cell_ports:
                raise ConversionError(f"{where}: pin {pin} is not a port of {cell}")
            if pin in POWER_PINS + GROUND_PINS:
                raise ConversionError(
                    f"{where}: supply pin {pin} is connected; "
                    f"expected a netlist without supply pins")

        nodes = []
        for port in cell_ports:
            if port in POWER_PINS:
                nodes.append(power)
                continue
            if port in GROUND_PINS:
                nodes.append(ground)
                continue
            bits = connected.get(port, [])
            if not bits:
                raise ConversionError(f"{where}: port {port} of {cell} is unconnected")
            if len(bits) > 1:
                raise ConversionError(
                    f"{where}: port {port} of {cell} has {len(bits)} bits, expected one")
            bit = bits[0]
            if bit in ("0", "1"):
                raise ConversionError(f"{where}: port {port} is constant {bit} and needs a tie cell")
            if bit in ("x", "z"):
                raise ConversionError(f"{where}: port {port} is undefined ({bit})")
            if bit not in net_names:
                if bit in port_of:
                    net_names[bit] = plain_name(*port_of[bit])
                elif bit in net_of:
                    base = legal_name(plain_name(*net_of[bit][1])) or "net"
                    net_names[bit] = unique_name(f"n_{base}", taken)
                else:
                    raise ConversionError(f"{where}: port {port} is on bit {bit}, which no net names")
            connections[bit] = connections.get(bit, 0) + 1
            nodes.append(net_names[bit])

        label = unique_name("X" + (legal_name(label) or "cell"), instance_taken)
        lines.append((label, nodes, cell))

    # connectivity
    for bit, pin in sorted(port_of.items(), key=lambda item: str(item[1])):
        if bit not in connections:
            raise ConversionError(f"{path}: port {plain_name(*pin)} is unconnected")
    for bit, count in sorted(connections.items(), key=lambda item: net_names[item[0]]):
        if count < 2 and bit not in port_of:
            raise ConversionError(
                f"{path}: net {plain_name(*net_of[bit][1])} has only one connection")

    return pin_names, lines


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def render(file_name, description, source, subckt, pin_names, lines):
    width = max((len(label) for label, _, _ in lines), default=0)
    text = [
        f"* {RULE}",
        f"* {file_name} : {description}",
        f"* {RULE}",
        f"* Generated by {SCRIPT_NAME} from {source}; do not edit by hand.",
        "* Kit cells are not included here; the including deck supplies them.",
        "",
        f".subckt {subckt} {' '.join(pin_names)}",
    ]
    for label, nodes, cell in lines:
        text.append(f"{label.ljust(width)} {' '.join(nodes)} {cell}")
    text.append(f".ends {subckt}")
    return "\n".join(text) + "\n"


def write_atomic(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".logic_to_spice.")
    umask = os.umask(0)
    os.umask(umask)
    try:
        os.chmod(temporary, 0o666 & ~umask)
        with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys JSON netlist to a SPICE subcircuit.")
    parser.add_argument("--netlist",     required=True, help="flat gate-level netlist from write_json")
    parser.add_argument("--kit",         required=True, help="kit cell SPICE library")
    parser.add_argument("--output",      required=True, help="SPICE subcircuit to write")
    parser.add_argument("--pins",        default=DEFAULT_PINS, help="subcircuit pin order")
    parser.add_argument("--power",       default="vdd")
    parser.add_argument("--ground",      default="vss")
    parser.add_argument("--source",      default=DEFAULT_SOURCE, help="RTL named in the header")
    parser.add_argument("--description", default=DEFAULT_DESCRIPTION)
    arguments = parser.parse_args(argv)

    try:
        module = read_netlist(arguments.netlist)
        kit_ports = read_kit_ports(arguments.kit)
        pin_names, lines = convert(module, kit_ports, arguments.pins,
                                   arguments.power, arguments.ground, arguments.netlist)

        text = render(os.path.basename(arguments.output), arguments.description,
                      arguments.source, module.name, pin_names, lines)
        write_atomic(arguments.output, text)
    except ConversionError as error:
        print(f"logic_to_spice: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
