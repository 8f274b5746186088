"""Structural Verilog from the flow to one SPICE subcircuit on the kit's standard cells."""

import argparse
import os
import re
import sys
from pathlib import Path

SEQUENCER_PORTS = (["CLK", "RST_N", "EN"] + [f"SEL{n}" for n in range(16)] + [f"RST{n}" for n in range(16)]
                   + ["ADAPT", "BIAS_EN", "BLANK", "VALID"] + [f"PIX{n}" for n in range(4)] + ["FRAME"])
SUPPLIES = ["VDD", "VSS"]


class GatesError(RuntimeError):
    pass


def kit_files():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    return root / "spice/sg13g2_stdcell.spice", root / "lef/sg13g2_stdcell.lef"


# kit views

def subcircuit_pins(text):
    """Pin order of every subcircuit, continuation lines joined."""
    pins = {}
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise GatesError(f"subcircuit without a name: {line.strip()}")
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def pin_directions(text):
    """Direction of each signal pin, by cell, from the kit's LEF."""
    directions = {}
    cell = pin = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) > 1:
            cell, pin = words[1], None
            directions[cell] = {}
        elif words[0] == "PIN" and cell and len(words) > 1:
            pin = words[1]
        elif words[0] == "DIRECTION" and cell and pin and len(words) > 1:
            directions[cell][pin] = words[1].lower()
        elif words[0] == "USE" and cell and pin and len(words) > 1 and words[1] in ("POWER", "GROUND"):
            directions[cell].pop(pin, None)
        elif words[0] == "END" and len(words) > 1:
            if words[1] == pin:
                pin = None
            elif words[1] == cell:
                cell = None
    return directions


# Verilog tokens

TOKEN = re.compile(r"""
    (?P<space>\s+|//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=#])
""", re.S | re.X)

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign"}


class Token:
    def __init__(self, kind, text, line):
        self.kind, self.text, self.line = kind, text, line


def tokens(text):
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 40].split("\n")[0]
            raise GatesError(f"line {line}: cannot read {snippet!r}")
        kind = match.lastgroup
        if kind == "escaped":
            found.append(Token("name", match.group()[1:], line))
        elif kind != "space":
            found.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


class Reader:
    def __init__(self, items):
        self.items, self.index = items, 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else None

    def take(self, text=None, kind=None):
        token = self.peek()
        if token is None:
            raise GatesError(f"file ends where {text or kind} was expected")
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind):
            raise GatesError(f"line {token.line}: expected {text or kind}, found {token.text!r}")
        self.index += 1
        return token

    def take_if(self, text):
        token = self.peek()
        if token is not None and token.text == text and token.kind == "symbol":
            self.index += 1
            return True
        return False


# module

class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []


def constant_bit(token):
    match = re.fullmatch(r"(\d*)'[sS]?([bBhHdDoO])([0-9a-fA-F_]+)", token.text)
    if not match or match.group(1) not in ("", "1") or int(match.group(3).replace("_", ""), 16) > 1:
        raise GatesError(f"line {token.line}: constant {token.text} is not a single 0 or 1")
    return ("'", int(match.group(3).replace("_", ""), 16))


def read_range(reader):
    if not reader.take_if("["):
        return None
    high = int(reader.take(kind="number").text)
    reader.take(":")
    low = int(reader.take(kind="number").text)
    reader.take("]")
    return high, low


def read_bit(reader):
    """A single-bit expression: NAME, NAME[i] or a constant. None for an empty connection."""
    token = reader.peek()
    if token is None:
        raise GatesError("file ends inside an expression")
    if token.kind == "constant":
        reader.take()
        return constant_bit(token)
    if token.kind == "name" and token.text not in KEYWORDS:
        reader.take()
        if reader.take_if("["):
            index = int(reader.take(kind="number").text)
            if reader.take_if(":"):
                raise GatesError(f"line {token.line}: part select of {token.text} on a single-bit connection")
            reader.take("]")
            return (token.text, index, token.line)
        return (token.text, None, token.line)
    raise GatesError(f"line {token.line}: cannot read the expression at {token.text!r}")


def read_declaration(reader, module, keyword, in_header=False):
    """Names after input, output, inout or wire. In a module header the list ends at ')' or
    at the next direction keyword, both left for the caller."""
    if keyword != "wire" and reader.peek() is not None and reader.peek().text == "wire":
        reader.take()
    bits = read_range(reader)
    while True:
        name = reader.take(kind="name")
        if name.text in KEYWORDS:
            raise GatesError(f"line {name.line}: unexpected {name.text}")
        if keyword != "wire":
            if name.text in module.directions:
                raise GatesError(f"line {name.line}: port {name.text} declared twice")
            module.directions[name.text] = keyword
            if in_header:
                module.port_order.append(name.text)
        if bits is not None:
            if module.ranges.get(name.text, bits) != bits:
                raise GatesError(f"line {name.line}: {name.text} declared with two ranges")
            module.ranges[name.text] = bits
        if in_header:
            following = reader.peek()
            if following is not None and following.text == ")":
                return
            reader.take(",")
            following = reader.peek()
            if following is not None and following.text in ("input", "output", "inout"):
                return
        elif not reader.take_if(","):
            break
    reader.take(";")


def read_instance(reader, module, cell):
    if reader.peek() and reader.peek().text == "#":
        raise GatesError(f"line {cell.line}: parameters on instance of {cell.text}")
    name = reader.take(kind="name")
    reader.take("(")
    pins = {}
    if not reader.take_if(")"):
        while True:
            dot = reader.peek()
            if dot is None or dot.text != ".":
                raise GatesError(f"line {name.line}: instance {name.text} connects by position")
            reader.take(".")
            pin = reader.take(kind="name")
            reader.take("(")
            bit = None if reader.take_if(")") else read_bit(reader)
            if bit is not None:
                reader.take(")")
            if pin.text in pins:
                raise GatesError(f"line {pin.line}: pin {pin.text} of {name.text} connected twice")
            pins[pin.text] = bit
            if not reader.take_if(","):
                break
        reader.take(")")
    reader.take(";")
    module.instances.append((cell.text, name.text, pins, cell.line))


def parse(text):
    reader = Reader(tokens(text))
    modules = []
    while reader.peek() is not None:
        reader.take("module")
        module = Module(reader.take(kind="name").text)
        if reader.take_if("("):
            while not reader.take_if(")"):
                token = reader.take(kind="name")
                if token.text in ("input", "output", "inout"):
                    read_declaration(reader, module, token.text, in_header=True)
                    continue
                if token.text in KEYWORDS:
                    raise GatesError(f"line {token.line}: unexpected {token.text} in the port list")
                module.port_order.append(token.text)
                if reader.peek() is not None and reader.peek().text != ")":
                    reader.take(",")
        reader.take(";")
        while True:
            token = reader.peek()
            if token is None:
                raise GatesError(f"module {module.name} has no endmodule")
            if token.text == "endmodule":
                reader.take()
                break
            if token.kind != "name":
                raise GatesError(f"line {token.line}: cannot read a statement starting with {token.text!r}")
            reader.take()
            if token.text in ("input", "output", "inout", "wire"):
                read_declaration(reader, module, token.text)
            elif token.text == "assign":
                while True:
                    left = read_bit(reader)
                    if left[0] == "'":
                        raise GatesError(f"line {token.line}: assignment to a constant")
                    reader.take("=")
                    module.assigns.append((left, read_bit(reader)))
                    if not reader.take_if(","):
                        break
                reader.take(";")
            elif token.text in KEYWORDS:
                raise GatesError(f"line {token.line}: unexpected {token.text}")
            else:
                read_instance(reader, module, token)
        modules.append(module)
    if len(modules) != 1:
        raise GatesError(f"expected one flat module, found {len(modules)}")
    module = modules[0]
    if set(module.port_order) != set(module.directions):
        raise GatesError(f"module {module.name}: port list and port declarations differ")
    return module


# nets

class Nets:
    """Union of the nets that assign statements join."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def bit_key(module, bit, where):
    if bit[0] == "'":
        return bit
    name, index, line = bit
    bits = module.ranges.get(name)
    if bits is None and index is not None:
        raise GatesError(f"line {line}: {name} is a single bit, indexed as {name}[{index}] in {where}")
    if bits is not None:
        if index is None:
            raise GatesError(f"line {line}: whole bus {name} on a single-bit pin in {where}")
        if not min(bits) <= index <= max(bits):
            raise GatesError(f"line {line}: {name}[{index}] outside its range in {where}")
    return (name, index)


def port_bits(module):
    bits = []
    for name in module.port_order:
        if name in module.ranges:
            high, low = module.ranges[name]
            step = -1 if high >= low else 1
            bits += [((name, index), f"{name}{index}") for index in range(high, low + step, step)]
        else:
            bits.append(((name, None), name))
    return bits


def spice_name(key):
    name, index = key
    text = re.sub(r"[^A-Za-z0-9_]", "_", name) + ("" if index is None else f"_{index}")
    return text if re.match(r"[A-Za-z_]", text) else "n" + text


def convert(verilog, ports, subckt, kit_spice, kit_lef, source=""):
    """SPICE text of subcircuit SUBCKT with PORTS (then VDD VSS) from the single module in VERILOG."""
    module = parse(verilog)
    pins = subcircuit_pins(kit_spice)
    directions = pin_directions(kit_lef)

    # ports
    by_port = {}
    for key, name in port_bits(module):
        by_port[key] = name
    names = set(by_port.values())
    if names != set(ports) or len(names) != len(by_port):
        missing, extra = sorted(set(ports) - names), sorted(names - set(ports))
        raise GatesError(f"module {module.name}: ports differ from {subckt}'s (missing {missing}, extra {extra})")
    direction_of = {key: module.directions[key[0]] for key in by_port}
    if any(direction == "inout" for direction in direction_of.values()):
        raise GatesError(f"module {module.name} has inout ports")

    # assign statements
    nets = Nets()
    for left, right in module.assigns:
        nets.join(bit_key(module, left, "assign"), bit_key(module, right, "assign"))

    # instances and their pins
    rows = []
    drivers, readers = {}, {}
    for cell, instance, connections, line in module.instances:
        if cell not in pins:
            raise GatesError(f"line {line}: cell {cell} of {instance} has no subcircuit in the kit's SPICE")
        if cell not in directions:
            raise GatesError(f"line {line}: cell {cell} of {instance} is not in the kit's LEF")
        order = pins[cell]
        if order[-2:] != SUPPLIES or any(pin in SUPPLIES for pin in order[:-2]):
            raise GatesError(f"cell {cell}: supply pins are not last as VDD VSS: {' '.join(order)}")
        signals = order[:-2]
        unknown = sorted(set(connections) - set(signals))
        if unknown:
            raise GatesError(f"line {line}: {instance} connects {', '.join(unknown)}, which {cell} does not have")
        row = []
        for pin in signals:
            direction = directions[cell].get(pin)
            if direction not in ("input", "output"):
                raise GatesError(f"cell {cell}: pin {pin} is neither input nor output in the LEF")
            bit = connections.get(pin)
            if bit is None:
                if direction == "input":
                    raise GatesError(f"line {line}: input {pin} of {instance} ({cell}) is unconnected")
                row.append(("open", instance, pin))
                continue
            key = bit_key(module, bit, instance)
            (drivers if direction == "output" else readers).setdefault(nets.find(key), []).append(f"{instance}.{pin}")
            row.append(key)
        rows.append((cell, instance, row))

    # every read net and every output port is driven, once
    sources = {}
    for key, direction in direction_of.items():
        if direction == "input":
            sources.setdefault(nets.find(key), []).append(f"port {by_port[key]}")
    for value in (0, 1):
        sources.setdefault(nets.find(("'", value)), []).append(f"constant {value}")
    for root, outputs in drivers.items():
        sources.setdefault(root, []).extend(outputs)
    for root, found in sources.items():
        if len(found) > 1:
            raise GatesError(f"net driven more than once: {', '.join(found)}")
    for root, pins_read in readers.items():
        if root not in sources:
            raise GatesError(f"net read by {', '.join(pins_read[:3])} has no driver")
    for key, direction in direction_of.items():
        if direction == "output" and nets.find(key) not in sources:
            raise GatesError(f"output port {by_port[key]} has no driver")

    # node names: supplies and ports first, then the inner nets
    fixed = {nets.find(("'", 0)): ["VSS"], nets.find(("'", 1)): ["VDD"]}
    for key, name in by_port.items():
        fixed.setdefault(nets.find(key), []).append(name)
    node = {root: found[0] for root, found in fixed.items()}
    taken = {name.lower() for name in [*ports, *SUPPLIES]}
    ties = []
    for root, found in fixed.items():
        ties += [(name, found[0]) for name in found[1:]]

    def node_of(key):
        root = nets.find(key)
        if root not in node:
            base = spice_name(root)
            name, count = base, 1
            while name.lower() in taken:
                count += 1
                name = f"{base}_{count}"
            taken.add(name.lower())
            node[root] = name
        return node[root]

    # subcircuit text
    header = list(ports) + SUPPLIES
    lines = [f"* {module.name}, gate-level netlist on sg13g2_stdcell" + (f" from {source}" if source else "")]
    lines.append(f".subckt {subckt} " + " ".join(header[:12]))
    for start in range(12, len(header), 12):
        lines.append("+ " + " ".join(header[start:start + 12]))
    for count, (name, other) in enumerate(ties):
        lines.append(f"Vtie{count} {name} {other} 0")
    instances = set()
    for cell, instance, row in rows:
        label = "x" + spice_name((instance, None))
        if label.lower() in instances:
            raise GatesError(f"instance name {instance} is not unique once written for SPICE")
        instances.add(label.lower())
        words = []
        for item in row:
            if item[0] == "open":
                words.append(node_of((f"open_{item[1]}_{item[2]}", None)))
            else:
                words.append(node_of(item))
        lines.append(" ".join([label, *words, *SUPPLIES, cell]))
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n", len(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Routed gate-level Verilog to a SPICE subcircuit")
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--subckt", default="sequencer_gates")
    args = parser.parse_args(argv)
    kit_spice, kit_lef = kit_files()
    try:
        text, cells = convert(Path(args.verilog).read_text(), SEQUENCER_PORTS, args.subckt, kit_spice.read_text(),
                              kit_lef.read_text(), Path(args.verilog).name)
    except (GatesError, OSError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    Path(args.spice).write_text(text)
    print(f"cells = {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
