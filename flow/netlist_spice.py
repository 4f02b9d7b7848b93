#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
POWER_PINS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vssd", "VNB": "vssd"}
SUPPLIES = ["vddd", "vssd"]

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]:;,.={}\#])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def kit_file(*parts):
    if not os.environ.get("PDK_ROOT"):
        raise NetlistError("PDK_ROOT is not set; give the kit's files by option")
    return Path(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"), "libs.ref", "sky130_fd_sc_hd", *parts)


# KIT VIEWS
def read_subckts(path):
    """{cell: [pins in order]} from the .subckt lines of a SPICE library."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path}: no .subckt lines")
    return cells


def read_directions(path):
    """{cell: {pin: direction}} from a LEF file."""
    directions = {}
    cell = pin = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            cell = words[1]
            directions[cell] = {}
        elif len(words) >= 2 and words[0] == "PIN" and cell:
            pin = words[1]
        elif len(words) >= 2 and words[0] == "DIRECTION" and cell and pin:
            directions[cell][pin] = words[1].upper()
        elif len(words) >= 2 and words[0] == "END" and words[1] == pin:
            pin = None
    return directions


# VERILOG READING
def tokens(text, path):
    text = re.sub(r"/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group()), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    found = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            bad = text[position:].split("\n", 1)[0][:40]
            raise NetlistError(f"{path}:{line}: cannot read '{bad}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            found.append(("name", value[1:], line))
        elif kind != "space":
            found.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return found


class Reader:
    def __init__(self, items, path):
        self.items = items
        self.path = path
        self.index = 0

    def peek(self, offset=0):
        at = self.index + offset
        return self.items[at] if at < len(self.items) else ("end", "", self.items[-1][2] if self.items else 0)

    def next(self):
        item = self.peek()
        if item[0] == "end":
            raise NetlistError(f"{self.path}: the file ends inside a statement")
        self.index += 1
        return item

    def fail(self, message, item=None):
        item = item or self.peek()
        raise NetlistError(f"{self.path}:{item[2]}: {message}")

    def expect(self, value):
        item = self.next()
        if item[1] != value or item[0] not in ("symbol", "name"):
            self.fail(f"expected '{value}', found '{item[1]}'", item)
        return item

    def name(self):
        item = self.next()
        if item[0] != "name":
            self.fail(f"expected a name, found '{item[1]}'", item)
        return item[1]

    def number(self):
        item = self.next()
        if item[0] != "number":
            self.fail(f"expected a number, found '{item[1]}'", item)
        return int(item[1])


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []          # header order
        self.directions = {}     # port: input, output or inout
        self.ranges = {}         # vector: (left, right)
        self.scalars = set()
        self.aliases = []        # (bit, bit, line)
        self.instances = []      # (cell, name, {pin: bit or None}, line)


def read_range(reader):
    reader.expect("[")
    left = reader.number()
    reader.expect(":")
    right = reader.number()
    reader.expect("]")
    return left, right


def declare(module, reader, kind):
    bounds = read_range(reader) if reader.peek()[1] == "[" else None
    while True:
        item = reader.peek()
        name = reader.name()
        if name in module.ranges or name in module.scalars:
            # A port may be declared once more as a wire of the same width.
            port_and_wire = (name in module.directions) == (kind == "wire")
            if not port_and_wire or module.ranges.get(name) != bounds:
                reader.fail(f"'{name}' is declared twice", item)
        if bounds:
            module.ranges[name] = bounds
        else:
            module.scalars.add(name)
        if kind != "wire":
            if name not in module.ports:
                reader.fail(f"'{name}' is declared {kind} but is not in the port list", item)
            module.directions[name] = kind
        separator = reader.next()
        if separator[1] == ";":
            return
        if separator[1] != ",":
            reader.fail(f"expected ',' or ';', found '{separator[1]}'", separator)


def bit(module, reader):
    """A net reference as (name, index or None)."""
    item = reader.peek()
    if item[0] == "constant" or item[0] == "number":
        reader.fail(f"constant '{item[1]}' in a connection; the netlist must use tie cells")
    if item[1] == "{":
        reader.fail("concatenations are not supported")
    name = reader.name()
    if reader.peek()[1] == "[":
        reader.next()
        index = reader.number()
        reader.expect("]")
        if name not in module.ranges:
            reader.fail(f"'{name}' is not a vector", item)
        left, right = module.ranges[name]
        if not min(left, right) <= index <= max(left, right):
            reader.fail(f"'{name}[{index}]' is outside [{left}:{right}]", item)
        return name, index
    if name in module.ranges:
        reader.fail(f"vector '{name}' used whole where one bit is needed", item)
    if name not in module.scalars:
        reader.fail(f"net '{name}' is not declared", item)
    return name, None


def instance(module, reader, cell, line):
    item = reader.peek()
    if item[1] == "#":
        reader.fail("parameters on instances are not supported")
    name = reader.name()
    reader.expect("(")
    pins = {}
    if reader.peek()[1] != ")":
        while True:
            dot = reader.next()
            if dot[1] != ".":
                reader.fail(f"instance '{name}' connects by position or is garbled near '{dot[1]}'", dot)
            pin = reader.name()
            if pin in pins:
                reader.fail(f"pin {pin} of '{name}' is connected twice")
            reader.expect("(")
            if reader.peek()[1] == ")":
                pins[pin] = None
            else:
                pins[pin] = bit(module, reader)
            reader.expect(")")
            separator = reader.next()
            if separator[1] == ")":
                break
            if separator[1] != ",":
                reader.fail(f"expected ',' or ')', found '{separator[1]}'", separator)
    else:
        reader.next()
    reader.expect(";")
    module.instances.append((cell, name, pins, line))


def read_netlist(path, top=None):
    """The one module (or the one named top) of a structural Verilog netlist."""
    reader = Reader(tokens(Path(path).read_text(), path), path)
    modules = {}
    while reader.peek()[0] != "end":
        keyword = reader.next()
        if keyword[1] != "module":
            reader.fail(f"expected 'module', found '{keyword[1]}'", keyword)
        module = Module(reader.name())
        if reader.peek()[1] == "(":
            reader.next()
            if reader.peek()[1] != ")":
                while True:
                    module.ports.append(reader.name())
                    separator = reader.next()
                    if separator[1] == ")":
                        break
                    if separator[1] != ",":
                        reader.fail(f"expected ',' or ')' in the port list, found '{separator[1]}'", separator)
            else:
                reader.next()
        reader.expect(";")
        while True:
            item = reader.next()
            word = item[1]
            if item[0] != "name":
                reader.fail(f"unexpected '{word}'", item)
            if word == "endmodule":
                break
            if word in ("input", "output", "inout", "wire"):
                declare(module, reader, word)
            elif word == "assign":
                left = bit(module, reader)
                reader.expect("=")
                right = bit(module, reader)
                reader.expect(";")
                module.aliases.append((left, right, item[2]))
            else:
                instance(module, reader, word, item[2])
        missing = [port for port in module.ports if port not in module.directions]
        if missing:
            raise NetlistError(f"{path}: ports without a direction: {' '.join(missing)}")
        modules[module.name] = module
    if top:
        if top not in modules:
            raise NetlistError(f"{path}: no module {top}")
        return modules[top]
    if len(modules) != 1:
        raise NetlistError(f"{path}: {len(modules)} modules; name the top one")
    return next(iter(modules.values()))


def header_order(path, module_name):
    """Port names of a module in the order of its header, from RTL or a netlist."""
    text = re.sub(r"/\*.*?\*/", " ", Path(path).read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    match = re.search(rf"\bmodule\s+{re.escape(module_name)}\b\s*(#\s*\((?:[^()]|\([^()]*\))*\)\s*)?\(", text)
    if not match:
        raise NetlistError(f"{path}: no module {module_name}")
    depth, end = 1, match.end()
    while depth and end < len(text):
        depth += {"(": 1, ")": -1}.get(text[end], 0)
        end += 1
    if depth:
        raise NetlistError(f"{path}: the header of {module_name} does not close")
    names = []
    for entry in text[match.end():end - 1].split(","):
        words = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", re.sub(r"\[[^\]]*\]", " ", entry))
        if not words:
            raise NetlistError(f"{path}: an empty entry in the header of {module_name}")
        names.append(words[-1])
    return names


# SPICE WRITING
def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class Names:
    """Node or instance names, unique without regard to case, as ngspice reads them."""

    def __init__(self, taken=()):
        self.used = {name.lower() for name in taken}

    def add(self, wanted):
        name, count = wanted, 1
        while name.lower() in self.used:
            count += 1
            name = f"{wanted}_{count}"
        self.used.add(name.lower())
        return name


def port_bits(module, name):
    if name in module.ranges:
        left, right = module.ranges[name]
        step = -1 if left > right else 1
        return [(name, index) for index in range(left, right + step, step)]
    return [(name, None)]


def convert(module, subckts, directions, order=None):
    names = order or module.ports
    if sorted(names) != sorted(module.ports):
        raise NetlistError(f"port order {' '.join(names)} does not match the netlist's ports "
                           f"{' '.join(module.ports)}")

    # NODES
    parent = {}

    def root(key):
        while parent.get(key, key) != key:
            key = parent[key]
        return key

    port_nodes = {}
    for name in names:
        for key in port_bits(module, name):
            port_nodes[key] = name if key[1] is None else f"{name}{key[1]}"
    taken = Names(SUPPLIES)
    for node in port_nodes.values():
        if node.lower() in taken.used:
            raise NetlistError(f"port node {node} clashes with another port or a supply")
        taken.add(node)
    for left, right, line in module.aliases:
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in port_nodes and b in port_nodes:
            raise NetlistError(f"line {line}: assign joins ports {port_nodes[a]} and {port_nodes[b]}")
        if a in port_nodes:
            a, b = b, a
        parent[a] = b

    nodes = {}

    def node(key):
        key = root(key)
        if key not in nodes:
            if key in port_nodes:
                nodes[key] = port_nodes[key]
            else:
                name, index = key
                nodes[key] = taken.add(spice_name(name if index is None else f"{name}[{index}]"))
        return nodes[key]

    # INSTANCES
    instance_names = Names()
    lines = []
    for cell, name, pins, line in module.instances:
        if cell not in subckts:
            raise NetlistError(f"line {line}: unknown cell {cell} (instance {name})")
        order_of_pins = subckts[cell]
        for pin in pins:
            if pin in POWER_PINS:
                raise NetlistError(f"line {line}: power pin {pin} of {name} is in the netlist; "
                                   "write it without power pins")
            if pin not in order_of_pins:
                raise NetlistError(f"line {line}: {cell} has no pin {pin} (instance {name})")
        connections = []
        for pin in order_of_pins:
            if pin in POWER_PINS:
                connections.append(POWER_PINS[pin])
            elif pins.get(pin) is not None:
                connections.append(node(pins[pin]))
            elif directions.get(cell, {}).get(pin) == "OUTPUT":
                connections.append(taken.add(spice_name(f"{name}_{pin}_open")))
            else:
                raise NetlistError(f"line {line}: pin {pin} of {name} ({cell}) is not connected")
        lines.append(f"x{instance_names.add(spice_name(name))} {' '.join(connections)} {cell}")

    header = [f".subckt {module.name}"]
    for node_name in [*port_nodes.values(), *SUPPLIES]:
        if len(header[-1]) + len(node_name) > 78:
            header.append("+")
        header[-1] += f" {node_name}"
    return "\n".join([*header, *lines, f".ends {module.name}"]) + "\n"


def script_name():
    path = Path(__file__).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate netlist to a SPICE subcircuit of the kit's cells")
    parser.add_argument("netlist", help="structural Verilog, such as the flow's 6_final.v")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top", help="module to convert, where the file holds several")
    parser.add_argument("--order", help="RTL whose module header gives the order of the subcircuit's ports")
    parser.add_argument("--spice", help="the kit's SPICE library (default: sky130_fd_sc_hd.spice of PDK_ROOT)")
    parser.add_argument("--lef", help="the kit's cell LEF, for pin directions (default: sky130_fd_sc_hd.lef)")
    args = parser.parse_args(argv)

    try:
        subckts = read_subckts(args.spice or kit_file("spice", "sky130_fd_sc_hd.spice"))
        directions = read_directions(args.lef or kit_file("lef", "sky130_fd_sc_hd.lef"))
        module = read_netlist(args.netlist, args.top)
        order = header_order(args.order, module.name) if args.order else None
        body = convert(module, subckts, directions, order)
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"* Generated by {script_name()} from {args.netlist}\n{body}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
