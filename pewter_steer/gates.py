# ==============================================================================
# gates.py   gate netlist to a SPICE subcircuit of kit cells
# ==============================================================================
"""Reads the flat structural Verilog that Yosys writes and puts out one
subcircuit whose instances follow the pin order of the kit's SPICE cells.
Anything outside that subset raises GatesError rather than being guessed."""

import dataclasses
import os
import pathlib
import re
import sys

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
SUPPLIES = ("vdd", "vss")
CONSTANTS = {0: "vss", 1: "vdd"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d+'[bB][01_]+|\d+'[hH][0-9a-fA-F_]+|\d+'[dD][0-9_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}:;,.=])
""", re.VERBOSE)


class GatesError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Bit:
    """One bit of a net (index None for a scalar), or a constant when net is empty."""

    net: str = ""
    index: int = None
    value: int = None

    def __str__(self):
        if not self.net:
            return f"1'b{self.value}"
        return self.net if self.index is None else f"{self.net}[{self.index}]"


@dataclasses.dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclasses.dataclass
class Module:
    name: str
    ports: list            # (name, direction), in header order
    nets: dict             # name: indices from left to right, or None for a scalar
    instances: list
    assigns: list          # (left bit, right bit)

    def bits(self, name):
        indices = self.nets[name]
        return [Bit(name)] if indices is None else [Bit(name, index) for index in indices]


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
def kit_pins(text):
    """{cell: [pin, ...]} from the .subckt lines of a SPICE library."""
    cells = {}
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise GatesError(f"a .subckt line without a name: {line.strip()!r}")
            pins = [word for word in words[2:] if "=" not in word]
            cells[words[1]] = pins
    if not cells:
        raise GatesError("the cell library holds no .subckt line")
    return cells


def kit_library(pdk_root=None):
    root = pathlib.Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
    path = root / KIT_SPICE
    if not path.exists():
        raise GatesError(f"no kit cell library at {path}")
    return kit_pins(path.read_text())


# ------------------------------------------------------------------------------
# Verilog reader
# ------------------------------------------------------------------------------
def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise GatesError(f"line {line}: unexpected text {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        word = match[0][1:] if kind == "escaped" else match[0]
        found.append((kind, word))
    return found


class Reader:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position][1] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        if self.position >= len(self.tokens):
            raise GatesError(f"the netlist ends early{f', expecting {expected!r}' if expected else ''}")
        kind, word = self.tokens[self.position]
        if expected is not None and word != expected:
            raise GatesError(f"expected {expected!r}, found {word!r}")
        self.position += 1
        return word

    def identifier(self):
        kind, word = self.tokens[self.position] if self.position < len(self.tokens) else (None, None)
        if kind not in ("name", "escaped"):
            raise GatesError(f"expected a name, found {word!r}")
        self.position += 1
        return word

    def number(self):
        word = self.take()
        if not word.isdigit():
            raise GatesError(f"expected a number, found {word!r}")
        return int(word)

    def names(self):
        found = [self.identifier()]
        while self.peek() == ",":
            self.take(",")
            found.append(self.identifier())
        self.take(";")
        return found

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        left = self.number()
        self.take(":")
        right = self.number()
        self.take("]")
        step = -1 if left >= right else 1
        return list(range(left, right + step, step))


def constant_bits(word):
    width, _, body = word.partition("'")
    base, digits = body[0].lower(), body[1:].replace("_", "")
    value = int(digits, {"b": 2, "h": 16, "d": 10}[base])
    width = int(width)
    if width < 1 or value >> width:
        raise GatesError(f"constant {word} does not fit its width")
    return [Bit(value=(value >> shift) & 1) for shift in reversed(range(width))]


def expression(reader, module):
    """The bits of a name, a bit or part select, a constant or a concatenation, left first."""
    word = reader.peek()
    if word == "{":
        reader.take("{")
        bits = expression(reader, module)
        while reader.peek() == ",":
            reader.take(",")
            bits += expression(reader, module)
        reader.take("}")
        return bits
    if word is not None and reader.tokens[reader.position][0] == "constant":
        return constant_bits(reader.take())
    name = reader.identifier()
    if name not in module.nets:
        raise GatesError(f"net {name} is not declared")
    indices = module.nets[name]
    if reader.peek() != "[":
        return module.bits(name)
    if indices is None:
        raise GatesError(f"scalar net {name} is indexed")
    reader.take("[")
    left = reader.number()
    right = left
    if reader.peek() == ":":
        reader.take(":")
        right = reader.number()
    reader.take("]")
    step = -1 if left >= right else 1
    selected = list(range(left, right + step, step))
    if any(index not in indices for index in selected):
        raise GatesError(f"{name}[{left}:{right}] lies outside the net's range")
    return [Bit(name, index) for index in selected]


def declare(module, name, indices):
    if name in module.nets and module.nets[name] != indices:
        raise GatesError(f"net {name} is declared twice with different widths")
    module.nets[name] = indices


def parse(text):
    """The one module of a flat Yosys gate netlist."""
    reader = Reader(text)
    reader.take("module")
    module = Module(reader.identifier(), [], {}, [], [])
    header = []
    reader.take("(")
    if reader.peek() != ")":
        header = [reader.identifier()]
        while reader.peek() == ",":
            reader.take(",")
            header.append(reader.identifier())
    reader.take(")")
    reader.take(";")
    directions = {}

    while True:
        word = reader.peek()
        if word is None:
            raise GatesError("the netlist has no endmodule")
        if word == "endmodule":
            reader.take()
            break
        if word in ("input", "output", "inout"):
            direction = reader.take()
            if reader.peek() == "wire":
                reader.take()
            indices = reader.range()
            for name in reader.names():
                declare(module, name, indices)
                directions[name] = direction
        elif word == "wire":
            reader.take()
            indices = reader.range()
            for name in reader.names():
                declare(module, name, indices)
        elif word == "assign":
            reader.take()
            left = expression(reader, module)
            reader.take("=")
            right = expression(reader, module)
            reader.take(";")
            if len(left) != len(right):
                raise GatesError(f"assign of {len(right)} bits to {len(left)}")
            module.assigns += list(zip(left, right))
        else:
            module.instances.append(instance(reader, module))

    if reader.peek() is not None:
        raise GatesError(f"text after endmodule: {reader.peek()!r}")
    for name in header:
        if name not in directions:
            raise GatesError(f"port {name} has no direction")
    module.ports = [(name, directions[name]) for name in header]
    return module


def instance(reader, module):
    cell = reader.identifier()
    if reader.peek() == "#":
        raise GatesError(f"parameters on a {cell} instance")
    name = reader.identifier()
    pins = {}
    reader.take("(")
    while reader.peek() != ")":
        reader.take(".")
        pin = reader.identifier()
        reader.take("(")
        bits = [] if reader.peek() == ")" else expression(reader, module)
        reader.take(")")
        if pin in pins:
            raise GatesError(f"{name}: pin {pin} is connected twice")
        if len(bits) > 1:
            raise GatesError(f"{name}: pin {pin} takes {len(bits)} bits")
        pins[pin] = bits[0] if bits else None
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")
    return Instance(cell, name, pins)


# ------------------------------------------------------------------------------
# SPICE writer
# ------------------------------------------------------------------------------
def node_name(bit):
    name = re.sub(r"\W", "_", bit.net)
    if bit.index is not None:
        name += str(bit.index)
    return name if re.match(r"[A-Za-z]", name) else f"n{name}"


def port_bits(module):
    return [bit for name, _ in module.ports for bit in module.bits(name)]


def representatives(module):
    """{bit: bit that names its node}. An assign joins two bits into one
    node, named after the port where there is one, or the supply for a
    constant."""
    parent = {}

    def root(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    for left, right in module.assigns:
        parent[root(left)] = root(right)

    ports = set(port_bits(module))
    members = {}
    for bit in {*parent, *(root(bit) for bit in parent)}:
        members.setdefault(root(bit), set()).add(bit)

    found = {}
    for group in members.values():
        fixed = sorted((bit for bit in group if bit in ports or not bit.net), key=str)
        if len({str(bit) for bit in fixed}) > 1:
            raise GatesError(f"{' and '.join(map(str, fixed))} are joined, which needs a cell between them")
        chosen = fixed[0] if fixed else min(group, key=str)
        for bit in group:
            found[bit] = chosen
    return found


def spice(module, library, source="a Yosys gate netlist"):
    joined = representatives(module)
    taken = {supply: Bit(value=value) for value, supply in CONSTANTS.items()}

    def node(bit):
        bit = joined.get(bit, bit)
        name = CONSTANTS[bit.value] if not bit.net else node_name(bit)
        owner = taken.setdefault(name, bit)
        if owner != bit:
            raise GatesError(f"{owner} and {bit} would share the node {name}")
        return name

    ports = [node(bit) for bit in port_bits(module)]

    lines = []
    for each in module.instances:
        if each.cell not in library:
            raise GatesError(f"{each.name}: {each.cell} is not a cell of the kit library")
        order = library[each.cell]
        signal_pins = [pin for pin in order if pin not in KIT_SUPPLIES]
        unknown = sorted(set(each.pins) - set(signal_pins))
        if unknown:
            raise GatesError(f"{each.name}: {each.cell} has no pin {', '.join(unknown)}")
        open_pins = [pin for pin in signal_pins if each.pins.get(pin) is None]
        if open_pins:
            raise GatesError(f"{each.name}: pin {', '.join(open_pins)} of {each.cell} is not connected")
        wired = [KIT_SUPPLIES[pin] if pin in KIT_SUPPLIES else node(each.pins[pin]) for pin in order]
        label = re.sub(r"\W", "_", each.name)
        lines.append(f"x{label} {' '.join(wired)} {each.cell}")

    if not lines:
        raise GatesError(f"module {module.name} has no cell")
    return "\n".join([
        f"* {module.name}: kit cells written by python3 -m pewter_steer.gates from {source}; do not edit by hand.",
        f".subckt {module.name} {' '.join(ports)} {' '.join(SUPPLIES)}",
        *lines,
        f".ends {module.name}",
        "",
    ])


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m pewter_steer.gates NETLIST.v OUTPUT.spice")
    source, target = map(pathlib.Path, arguments)
    if not source.exists():
        raise GatesError(f"no gate netlist at {source}")
    text = spice(parse(source.read_text()), kit_library(), source.as_posix())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except GatesError as error:
        print(f"gates: {error}", file=sys.stderr)
        sys.exit(1)
