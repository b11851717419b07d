#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# netlist.py    Routed decoder netlist to a SPICE subcircuit
# ------------------------------------------------------------------------------
import argparse
import os
import re
import sys
import textwrap
from collections import Counter
from pathlib import Path

MODULE = "vglna_decoder"
CODE_BITS = 5
LINES = 31
CELL_PREFIX = "sky130_fd_sc_hd__"
CELL_FILE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

SUPPLY_PINS = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}
CONSTANTS = {"0": "VSS", "1": "VDD"}

# Output pins of the kit's cells, the only pins that may be left open.
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}


class NetlistError(Exception):
    pass


# ==============================================================================
# Kit cells
# ==============================================================================
def read_cells(path):
    """Pin order and device count of every .subckt in the kit's cell file."""
    cells = {}
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            pins = [word for word in words[2:] if "=" not in word]
            cells[current] = {"pins": pins, "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current and words[0][0].upper() in "XMRCDLQJ":
            cells[current]["devices"] += 1

    if not cells:
        raise NetlistError(f"no .subckt in {path}")
    return cells


def droppable(cell):
    return cell["devices"] == 0 or all(pin in SUPPLY_PINS for pin in cell["pins"])


# ==============================================================================
# Verilog reader
# ==============================================================================
TOKEN = re.compile(r"""
    \\(?P<escaped>\S+)\s?
  | (?P<constant>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+)
  | (?P<word>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+)
  | (?P<mark>[()\[\]{}.,;:=])
  | (?P<space>\s+)
  | (?P<other>.)
""", re.VERBOSE)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    result = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "space":
            continue
        if kind == "other":
            raise NetlistError(f"unexpected character {match.group()!r} in the Verilog")
        value = match.group("escaped") if kind == "escaped" else match.group(kind)
        result.append(("word" if kind == "escaped" else kind, value))
    return result


def statements(text):
    current = []
    for token in tokens(text):
        if token == ("mark", ";"):
            yield current
            current = []
        elif token[0] == "word" and token[1] == "endmodule" and not current:
            yield [token]
        else:
            current.append(token)
    if current:
        raise NetlistError("the Verilog ends inside a statement")


def constant_value(text):
    base = text.split("'")[1][0].lower()
    digits = text.split("'")[1][1:].replace("_", "").lower()
    if any(digit in "xz" for digit in digits):
        raise NetlistError(f"unknown constant {text}")
    value = int(digits, {"b": 2, "h": 16, "d": 10}[base])
    if value not in (0, 1):
        raise NetlistError(f"constant {text} is wider than one bit")
    return str(value)


class Reader:
    """A flat gate-level module: ports, assigns and cell instances."""

    def __init__(self, text):
        self.module = None
        self.ports = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []
        for statement in statements(text):
            self.statement(statement)
        if self.module is None:
            raise NetlistError("no module in the Verilog")

    def statement(self, words):
        head = words[0][1]
        if head == "module":
            if self.module is not None:
                raise NetlistError("more than one module in the Verilog")
            self.module = words[1][1]
        elif head == "endmodule":
            pass
        elif head in ("input", "output", "inout", "wire"):
            self.declaration(head, words[1:])
        elif head == "assign":
            equals = words.index(("mark", "="))
            self.assigns.append((self.net(words[1:equals]), self.net(words[equals + 1:])))
        elif words[0][0] == "word" and len(words) > 2 and words[2] == ("mark", "("):
            self.instance(words)
        else:
            raise NetlistError(f"statement not understood: {' '.join(value for _, value in words)}")

    def declaration(self, kind, words):
        span = None
        if words and words[0] == ("mark", "["):
            close = words.index(("mark", "]"))
            msb, lsb = int(words[1][1]), int(words[3][1])
            span = (msb, lsb)
            words = words[close + 1:]
        for kind_of, name in words:
            if kind_of == "mark":
                continue
            if span:
                self.ranges[name] = span
            if kind != "wire":
                self.ports[name] = kind

    def net(self, words):
        """One bit: ("net", name) or ("constant", "0"/"1"); None when empty."""
        if not words:
            return None
        if len(words) == 1 and words[0][0] == "constant":
            return ("constant", constant_value(words[0][1]))
        if len(words) == 1 and words[0][0] == "word":
            name = words[0][1]
            if name in self.ranges and self.ranges[name][0] != self.ranges[name][1]:
                raise NetlistError(f"bus {name} used whole on a one-bit pin")
            return ("net", name)
        if (len(words) == 4 and words[0][0] == "word" and words[1] == ("mark", "[")
                and words[2][0] == "number" and words[3] == ("mark", "]")):
            return ("net", f"{words[0][1]}[{int(words[2][1])}]")
        raise NetlistError(f"net not understood: {' '.join(value for _, value in words)}")

    def instance(self, words):
        cell, name = words[0][1], words[1][1]
        body = words[3:-1]
        if words[-1] != ("mark", ")"):
            raise NetlistError(f"instance {name} is not closed")
        pins = {}
        index = 0
        while index < len(body):
            if body[index] == ("mark", ","):
                index += 1
                continue
            if body[index] != ("mark", ".") or body[index + 2] != ("mark", "("):
                raise NetlistError(f"instance {name}: connections must be by name")
            pin = body[index + 1][1]
            depth, end = 1, index + 3
            while depth:
                if body[end] == ("mark", "("):
                    depth += 1
                elif body[end] == ("mark", ")"):
                    depth -= 1
                end += 1
            pins[pin] = self.net(body[index + 3:end - 1])
            index = end
        self.instances.append((cell, name, pins))


# ==============================================================================
# SPICE writer
# ==============================================================================
def port_names():
    """Verilog bit to SPICE port, in the subcircuit's order."""
    names = {f"b[{bit}]": f"B{bit}" for bit in range(CODE_BITS - 1, -1, -1)}
    names.update({f"u[{line}]": f"U{line:02d}" for line in range(LINES - 1, -1, -1)})
    return names


def spice_name(net):
    name = re.sub(r"[^A-Za-z0-9_]", "_", net)
    return name if name[0].isalpha() else "N" + name


class Nodes:
    """Verilog nets joined by assigns, each group named once."""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)

    def groups(self):
        result = {}
        for key in sorted(self.parent):
            result.setdefault(self.find(key), []).append(key)
        return result


def check_ports(reader):
    expected = {"b": ("input", (CODE_BITS - 1, 0)), "u": ("output", (LINES - 1, 0))}
    found = {name: (kind, reader.ranges.get(name)) for name, kind in reader.ports.items()}
    if found != expected:
        raise NetlistError(f"ports {found} differ from b[4:0] in and u[30:0] out")


def convert(verilog_text, cells):
    reader = Reader(verilog_text)
    if reader.module != MODULE:
        raise NetlistError(f"module {reader.module}, {MODULE} expected")
    check_ports(reader)
    ports = port_names()

    # ---- join nets through assigns ----
    nodes = Nodes()
    for bit in ports:
        nodes.find(("net", bit))
    for target, source in reader.assigns:
        if target is None or source is None or target[0] != "net":
            raise NetlistError("assign without a net on each side")
        nodes.join(target, source)
    for _, _, pins in reader.instances:
        for net in pins.values():
            if net is not None:
                nodes.find(net)

    # ---- name every group ----
    # A group holding a supply or a port takes that name; any further port in
    # it is tied by a 0 V source, because a subcircuit port can't be renamed.
    order = {bit: index for index, bit in enumerate(ports)}
    taken = {name.upper() for name in [*ports.values(), *CONSTANTS.values()]}
    names, ties = {}, []
    for members in nodes.groups().values():
        constants = sorted({value for kind, value in members if kind == "constant"})
        group_ports = sorted((bit for kind, bit in members if kind == "net" and bit in ports),
                             key=order.get)
        if len(constants) > 1:
            raise NetlistError("a net is tied to both 0 and 1")
        if constants:
            name, tied = CONSTANTS[constants[0]], group_ports
        elif group_ports:
            name, tied = ports[group_ports[0]], group_ports[1:]
        else:
            name, tied = spice_name(min(bit for _, bit in members)), []
            if name.upper() in taken:
                raise NetlistError(f"net {name} meets another node's name in SPICE")
            taken.add(name.upper())
        ties += [(ports[bit], name) for bit in tied]
        for member in members:
            names[member] = name

    # ---- cells ----
    lines, dropped, kept = [], Counter(), Counter()
    instance_names = set()
    driven = {ports[bit] for bit in ports if bit.startswith("b[")} | set(CONSTANTS.values())
    for cell_name, instance, pins in reader.instances:
        if cell_name not in cells:
            raise NetlistError(f"cell {cell_name} is not in the kit's cell file")
        cell = cells[cell_name]
        if droppable(cell):
            dropped[cell_name] += 1
            continue
        unknown = set(pins) - set(cell["pins"])
        if unknown:
            raise NetlistError(f"{instance}: {cell_name} has no pin {', '.join(sorted(unknown))}")
        connections = []
        for pin in cell["pins"]:
            if pin in SUPPLY_PINS:
                connections.append(SUPPLY_PINS[pin])
            elif pins.get(pin) is not None:
                connections.append(names[pins[pin]])
                if pin in OUTPUT_PINS:
                    driven.add(names[pins[pin]])
            elif pin in OUTPUT_PINS:
                connections.append(spice_name(f"open_{instance}_{pin}"))
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell_name} is not connected")
        element = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if element.upper() in instance_names:
            raise NetlistError(f"two instances are named {element} in SPICE")
        instance_names.add(element.upper())
        lines.append(f"{element} {' '.join(connections)} {cell_name}")
        kept[cell_name] += 1

    # ---- every line driven ----
    tied = dict(ties)
    for bit, port in ports.items():
        if bit.startswith("u[") and tied.get(port, port) not in driven:
            raise NetlistError(f"output {port} is driven by no cell")

    return render(lines, ties, kept, dropped, ports)


def render(lines, ties, kept, dropped, ports):
    def kinds(counter):
        return ", ".join(f"{name.removeprefix(CELL_PREFIX)} {count}"
                         for name, count in sorted(counter.items()))

    def wrap(text):
        return textwrap.wrap(text, width=80, initial_indent="* ", subsequent_indent="*   ")

    rule = "* " + "-" * 78
    text = [
        rule,
        "* vglna_decoder.spice    Gain-code decoder in sky130_fd_sc_hd cells",
        rule,
        "* Generated by logic/netlist.py from the flow's routed netlist (6_final.v).",
        "* Edit logic/vglna_decoder.sv and rerun the flow, never this file.",
        "* The kit's cell subcircuits are not copied here; the simulation supplies them.",
        "* Cell kinds and drive strengths are the flow's choice.",
        *wrap(f"{sum(kept.values())} cells: {kinds(kept) or 'none'}"),
        *wrap(f"dropped, with no devices or supply pins only: {kinds(dropped) or 'none'}"),
        "",
        f".subckt {MODULE} {' '.join(ports.values())} VDD VSS",
        "",
        "* ---- cells ----",
        *lines,
    ]
    if ties:
        text += ["", "* ---- port ties from assigns ----"]
        text += [f"VTIE_{port} {port} {node} 0" for port, node in ties]
    text += ["", f".ends {MODULE}", ""]
    return "\n".join(text)


# ==============================================================================
# Command line
# ==============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="Routed decoder netlist to a SPICE subcircuit")
    parser.add_argument("verilog", help="the flow's 6_final.v")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", help="the kit's cell file (default: from PDK_ROOT)")
    options = parser.parse_args(argv)

    cell_file = options.cells
    if cell_file is None:
        if not os.environ.get("PDK_ROOT"):
            parser.error("PDK_ROOT is unset and --cells not given")
        cell_file = os.path.join(os.environ["PDK_ROOT"], CELL_FILE)

    try:
        text = convert(Path(options.verilog).read_text(), read_cells(cell_file))
    except (NetlistError, OSError) as error:
        print(f"netlist.py: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
