#!/usr/bin/env python3
# ==============================================================================
# logic_to_spice.py : gate-level Verilog to a SPICE subcircuit
# ==============================================================================

import argparse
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
# Verilog tokens
# ------------------------------------------------------------------------------

TOKEN = re.compile(r"""
      (?P<space>   \s+ )
    | (?P<escaped> \\\S+ )
    | (?P<const>   \d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+ )
    | (?P<number>  \d+ )
    | (?P<name>    [A-Za-z_][A-Za-z0-9_$]* )
    | (?P<punct>   [()\[\]{}:;,.=] )
""", re.VERBOSE)


def strip_comments(text):
    """Blank out comments, keeping newlines so line numbers hold."""
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))
    return re.sub(r"/\*.*?\*/|//[^\n]*", blank, text, flags=re.DOTALL)


def tokenize(text, path):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:].split("\n", 1)[0].strip()
            raise ConversionError(f"{path}:{line}: cannot parse '{snippet}'")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            kind = "name"
        if kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


# ------------------------------------------------------------------------------
# Verilog netlist
# ------------------------------------------------------------------------------

class Module:
    def __init__(self, name):
        self.name = name
        self.header_ports = []
        self.ports = {}
        self.widths = {}
        self.assigns = []
        self.instances = []


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.index = 0

    def error(self, message, token=None):
        if token is None:
            token = self.peek()
        line = token[2] if token else (self.tokens[-1][2] if self.tokens else 1)
        return ConversionError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, kind=None, value=None):
        token = self.peek()
        if token is None:
            raise self.error("unexpected end of file")
        if (kind and token[0] != kind) or (value and token[1] != value):
            wanted = value or kind
            raise self.error(f"expected '{wanted}' but found '{token[1]}'")
        self.index += 1
        return token

    def accept(self, value):
        token = self.peek()
        if token and token[1] == value:
            self.index += 1
            return True
        return False

    def parse(self):
        modules = []
        while self.peek():
            modules.append(self.parse_module())
        if len(modules) != 1:
            raise ConversionError(
                f"{self.path}: expected one flat module, found {len(modules)}")
        return modules[0]

    def parse_module(self):
        self.take("name", "module")
        module = Module(self.take("name")[1])
        if self.accept("("):
            if not self.accept(")"):
                while True:
                    token = self.take("name")
                    if token[1] in ("input", "output", "inout"):
                        raise self.error("ANSI port lists are not supported", token)
                    module.header_ports.append(token[1])
                    if self.accept(")"):
                        break
                    self.take("punct", ",")
        self.take("punct", ";")

        while True:
            token = self.peek()
            if token is None:
                raise self.error("missing endmodule")
            if token[1] == "endmodule":
                self.index += 1
                break
            if token[1] in ("input", "output", "inout", "wire"):
                self.parse_declaration(module)
            elif token[1] == "assign":
                self.parse_assign(module)
            elif token[0] == "name":
                self.parse_instance(module)
            else:
                raise self.error(f"cannot parse statement starting '{token[1]}'")

        declared = set(module.ports)
        listed = set(module.header_ports)
        if declared != listed:
            names = ", ".join(sorted(declared ^ listed))
            raise ConversionError(
                f"{self.path}: module header and port declarations differ: {names}")
        return module

    def parse_range(self):
        if not self.accept("["):
            return None
        first = int(self.take("number")[1])
        self.take("punct", ":")
        last = int(self.take("number")[1])
        self.take("punct", "]")
        return (first, last)

    def parse_declaration(self, module):
        kind = self.take("name")[1]
        if kind != "wire":
            self.accept("wire")
        bits = self.parse_range()
        while True:
            token = self.take("name")
            name = token[1]
            if name in module.widths and module.widths[name] != bits:
                raise self.error(f"'{name}' declared with two widths", token)
            module.widths[name] = bits
            if kind != "wire":
                module.ports[name] = kind
            if self.accept(";"):
                break
            self.take("punct", ",")

    def parse_net(self):
        token = self.peek()
        if token is None:
            raise self.error("unexpected end of file")
        if token[0] == "const":
            self.index += 1
            return ("const", token[1], token[2])
        if token[1] == "{":
            raise self.error("concatenations are not supported")
        name = self.take("name")[1]
        bit = None
        if self.accept("["):
            bit = int(self.take("number")[1])
            self.take("punct", "]")
        return ("net", (name, bit), token[2])

    def parse_assign(self, module):
        self.take("name", "assign")
        target = self.parse_net()
        self.take("punct", "=")
        source = self.parse_net()
        self.take("punct", ";")
        module.assigns.append((target, source))

    def parse_instance(self, module):
        cell_token = self.take("name")
        following = self.tokens[self.index:self.index + 2]
        if len(following) < 2 or following[0][0] != "name" or following[1][1] != "(":
            raise self.error(f"cannot parse statement starting '{cell_token[1]}'", cell_token)
        name = self.take("name")[1]
        self.take("punct", "(")
        pins = {}
        if not self.accept(")"):
            while True:
                if self.peek() and self.peek()[1] != ".":
                    raise self.error(f"instance {name}: positional connections are not supported")
                self.take("punct", ".")
                pin_token = self.take("name")
                self.take("punct", "(")
                if self.accept(")"):
                    raise self.error(f"instance {name}: pin {pin_token[1]} is unconnected",
                                     pin_token)
                net = self.parse_net()
                self.take("punct", ")")
                if pin_token[1] in pins:
                    raise self.error(f"instance {name}: pin {pin_token[1]} connected twice",
                                     pin_token)
                pins[pin_token[1]] = net
                if self.accept(")"):
                    break
                self.take("punct", ",")
        self.take("punct", ";")
        module.instances.append((cell_token[1], name, pins, cell_token[2]))


# ------------------------------------------------------------------------------
# Pins and net names
# ------------------------------------------------------------------------------

def bit_list(bits):
    if bits is None:
        return [None]
    first, last = bits
    step = 1 if last >= first else -1
    return list(range(first, last + step, step))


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
            pins.extend((name, bit) for bit in bit_list((int(first), int(last))))
    return pins


def plain_name(name, bit):
    return name if bit is None else f"{name}{bit}"


def legal_name(text):
    text = text.lstrip("\\")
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
    port_bits = set()
    for name in module.ports:
        if module.ports[name] == "inout":
            raise ConversionError(f"{path}: inout port '{name}' cannot be mapped")
        for bit in bit_list(module.widths[name]):
            port_bits.add((name, bit))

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

    def checked_net(net, where):
        kind, value, line = net
        if kind == "const":
            raise ConversionError(
                f"{path}:{line}: {where}: constant {value} needs a tie cell")
        name, bit = value
        if name not in module.widths:
            raise ConversionError(f"{path}:{line}: {where}: undeclared net '{name}'")
        bits = bit_list(module.widths[name])
        if bit is None and bits != [None]:
            raise ConversionError(
                f"{path}:{line}: {where}: whole bus '{name}' on a one-bit pin")
        if bit is not None and bit not in bits:
            raise ConversionError(f"{path}:{line}: {where}: '{name}[{bit}]' out of range")
        return (name, bit)

    # aliases from assign
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for target, source in module.assigns:
        where = "assign"
        left = find(checked_net(target, where))
        right = find(checked_net(source, where))
        if left == right:
            continue
        if left in port_bits and right in port_bits:
            raise ConversionError(
                f"{path}:{target[2]}: assign shorts ports {plain_name(*left)} and "
                f"{plain_name(*right)}; buffer one of them in synthesis")
        keep, drop = (left, right) if left in port_bits else (right, left)
        if keep not in port_bits and str(drop) < str(keep):
            keep, drop = drop, keep
        parent[drop] = keep

    # instances
    net_names = {}
    connections = {}
    lines = []
    instance_taken = set()
    for cell, instance, connected, line in module.instances:
        where = f"instance {instance}"
        if cell not in kit_ports:
            raise ConversionError(
                f"{path}:{line}: {where}: cell {cell} has no SPICE subcircuit in the kit")
        cell_ports = kit_ports[cell]
        for pin in connected:
            if pin not in cell_ports:
                raise ConversionError(
                    f"{path}:{line}: {where}: pin {pin} is not a port of {cell}")
            if pin in POWER_PINS + GROUND_PINS:
                raise ConversionError(
                    f"{path}:{line}: {where}: supply pin {pin} is connected; "
                    f"expected a netlist without supply pins")

        nodes = []
        for port in cell_ports:
            if port in POWER_PINS:
                nodes.append(power)
                continue
            if port in GROUND_PINS:
                nodes.append(ground)
                continue
            if port not in connected:
                raise ConversionError(
                    f"{path}:{line}: {where}: port {port} of {cell} is unconnected")
            net = find(checked_net(connected[port], where))
            if net not in net_names:
                if net in port_bits:
                    net_names[net] = plain_name(*net)
                else:
                    base = legal_name(plain_name(*net)) or "net"
                    net_names[net] = unique_name(f"n_{base}", taken)
            connections[net] = connections.get(net, 0) + 1
            nodes.append(net_names[net])

        label = unique_name("X" + (legal_name(instance) or "cell"), instance_taken)
        lines.append((label, nodes, cell))

    # connectivity
    for net in sorted(port_bits, key=str):
        if net not in connections:
            raise ConversionError(f"{path}: port {plain_name(*net)} is unconnected")
    for net, count in sorted(connections.items(), key=str):
        if count < 2 and net not in port_bits:
            raise ConversionError(
                f"{path}: net {plain_name(*net)} has only one connection")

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
    parser = argparse.ArgumentParser(description="Gate-level Verilog to a SPICE subcircuit.")
    parser.add_argument("--netlist",     required=True, help="flat gate-level Verilog")
    parser.add_argument("--kit",         required=True, help="kit cell SPICE library")
    parser.add_argument("--output",      required=True, help="SPICE subcircuit to write")
    parser.add_argument("--pins",        default=DEFAULT_PINS, help="subcircuit pin order")
    parser.add_argument("--power",       default="vdd")
    parser.add_argument("--ground",      default="vss")
    parser.add_argument("--source",      default=DEFAULT_SOURCE, help="RTL named in the header")
    parser.add_argument("--description", default=DEFAULT_DESCRIPTION)
    arguments = parser.parse_args(argv)

    try:
        try:
            with open(arguments.netlist, encoding="utf-8") as handle:
                verilog = handle.read()
        except OSError as error:
            raise ConversionError(f"cannot read netlist {arguments.netlist}: {error.strerror}")
        kit_ports = read_kit_ports(arguments.kit)

        tokens = tokenize(strip_comments(verilog), arguments.netlist)
        module = Parser(tokens, arguments.netlist).parse()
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
