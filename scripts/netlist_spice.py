#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# netlist_spice.py  gate-level Verilog to a SPICE subcircuit
# ------------------------------------------------------------------------------
"""Write a mapped Yosys netlist as one SPICE subcircuit of kit cell instances.

Cell subcircuits are not copied. A deck that includes the result must also
include the kit's sky130_fd_sc_hd.spice.
"""

import argparse
import functools
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLY_PORTS = ("VDD", "VSS")
LINE_WIDTH = 100


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

@functools.lru_cache(maxsize=4)
def kit_pin_orders(spice_path):
    """Pin order of every .subckt in the kit's SPICE file."""
    orders = {}
    text = re.sub(r"\n[ \t]*\+", " ", Path(spice_path).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            orders[words[1]] = [word for word in words[2:] if "=" not in word]
    if not orders:
        raise NetlistError(f"no .subckt found in {spice_path}")
    return orders


@functools.lru_cache(maxsize=4)
def kit_outputs(verilog_path):
    """Output pins of every module in the kit's blackbox Verilog."""
    outputs = {}
    text = strip_comments(Path(verilog_path).read_text())
    for match in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.S):
        names = set()
        for declaration in re.finditer(r"\boutput\b([^;]*);", match[2]):
            body = re.sub(r"\[[^\]]*\]", " ", declaration[1])
            names.update(word for word in re.findall(r"\w+", body)
                         if word not in ("wire", "reg", "logic"))
        outputs[match[1]] = names
    if not outputs:
        raise NetlistError(f"no module found in {verilog_path}")
    return outputs


# ------------------------------------------------------------------------------
# Verilog netlist reader
# ------------------------------------------------------------------------------

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclass
class Module:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    nets: set = field(default_factory=set)
    instances: list = field(default_factory=list)
    aliases: list = field(default_factory=list)


def strip_comments(text):
    def blank(match):
        return re.sub(r"[^\n]", " ", match[0])
    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", blank, text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<word>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=#])
""", re.X)


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        value = match[0]
        if kind != "space":
            if kind == "escaped":
                kind, value = "word", value[1:]
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", self.tokens[-1][2] if self.tokens else 0)

    def take(self, value=None, kind=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError("unexpected end of netlist")
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            wanted = value if value is not None else kind
            raise NetlistError(f"line {token[2]}: expected {wanted!r}, found {token[1]!r}")
        self.index += 1
        return token

    def accept(self, value):
        if self.peek()[1] == value and self.peek()[0] == "symbol":
            self.index += 1
            return True
        return False

    def modules(self):
        found = []
        while self.peek()[0] != "end":
            token = self.take(kind="word")
            if token[1] != "module":
                raise NetlistError(f"line {token[2]}: expected 'module', found {token[1]!r}")
            found.append(self.module())
        if not found:
            raise NetlistError("no module in netlist")
        return found

    def module(self):
        name = self.take(kind="word")[1]
        ports = []
        if self.accept("("):
            if not self.accept(")"):
                while True:
                    ports.append(self.take(kind="word")[1])
                    if self.accept(")"):
                        break
                    self.take(",")
        self.take(";")
        module = Module(name, ports)

        while True:
            _, value, line = self.take(kind="word")
            if value == "endmodule":
                break
            if value in ("input", "output", "inout", "wire"):
                for net in self.declaration():
                    module.nets.add(net)
                    if value != "wire":
                        module.directions[net] = value
            elif value == "assign":
                target = self.net()
                self.take("=")
                module.aliases.append((target, self.net(), line))
                self.take(";")
            else:
                module.instances.append(self.instance(value, line))

        for port in ports:
            if port not in module.directions:
                raise NetlistError(f"port {port} of module {name} has no direction")
        return module

    def declaration(self):
        if self.peek()[1] in ("wire", "reg", "logic"):
            self.index += 1
        bounds = None
        if self.accept("["):
            high = int(self.take(kind="number")[1])
            self.take(":")
            low = int(self.take(kind="number")[1])
            self.take("]")
            bounds = (high, low)
        names = []
        while True:
            base = self.take(kind="word")[1]
            if bounds is None:
                names.append(base)
            else:
                step = -1 if bounds[0] >= bounds[1] else 1
                names.extend(f"{base}[{bit}]" for bit in range(bounds[0], bounds[1] + step, step))
            if self.accept(";"):
                return names
            self.take(",")

    def net(self):
        kind, value, line = self.peek()
        if kind == "number":
            raise NetlistError(f"line {line}: constant {value} on a net; map constants to conb cells")
        if self.peek()[1] == "{":
            raise NetlistError(f"line {line}: concatenation is not supported")
        name = self.take(kind="word")[1]
        if self.accept("["):
            bit = self.take(kind="number")[1]
            self.take("]")
            name = f"{name}[{bit}]"
        return name

    def instance(self, cell, line):
        if self.peek()[1] == "#":
            raise NetlistError(f"line {line}: parameters on cell {cell} are not supported")
        name = self.take(kind="word")[1]
        pins = {}
        self.take("(")
        if not self.accept(")"):
            while True:
                self.take(".")
                pin = self.take(kind="word")[1]
                self.take("(")
                if self.accept(")"):
                    raise NetlistError(f"line {line}: pin {pin} of {name} ({cell}) is unconnected")
                if pin in pins:
                    raise NetlistError(f"line {line}: pin {pin} of {name} connected twice")
                pins[pin] = self.net()
                self.take(")")
                if self.accept(")"):
                    break
                self.take(",")
        self.take(";")
        return Instance(cell, name, pins, line)


# ------------------------------------------------------------------------------
# Checks and naming
# ------------------------------------------------------------------------------

def resolve_aliases(module):
    """Merge nets joined by assign statements, keeping a port name where there is one."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for target, source, line in module.aliases:
        for net in (target, source):
            if net not in module.nets:
                raise NetlistError(f"line {line}: assign uses undeclared net {net}")
        target_root, source_root = root(target), root(source)
        if target_root == source_root:
            continue
        if target_root in module.directions and source_root in module.directions:
            raise NetlistError(f"line {line}: ports {target_root} and {source_root} are shorted; "
                               "buffer one of them")
        if target_root in module.directions:
            parent[source_root] = target_root
        else:
            parent[target_root] = source_root
    return root


def check_connectivity(module, pin_orders, outputs):
    root = resolve_aliases(module)
    drivers = {}
    loads = {}

    for port in module.ports:
        if module.directions[port] == "inout":
            raise NetlistError(f"inout port {port} is not supported")
        if module.directions[port] == "input":
            drivers.setdefault(root(port), []).append(f"input {port}")

    for instance in module.instances:
        if instance.cell not in pin_orders:
            raise NetlistError(f"line {instance.line}: cell {instance.cell} not found in the kit")
        if instance.cell not in outputs:
            raise NetlistError(f"line {instance.line}: cell {instance.cell} has no pin directions")
        kit_pins = [pin for pin in pin_orders[instance.cell] if pin not in SUPPLY_PINS]
        for pin in instance.pins:
            if pin in SUPPLY_PINS:
                raise NetlistError(f"line {instance.line}: supply pin {pin} of {instance.name} "
                                   "is wired in the netlist")
            if pin not in kit_pins:
                raise NetlistError(f"line {instance.line}: cell {instance.cell} has no pin {pin}")
        for pin in kit_pins:
            if pin not in instance.pins:
                raise NetlistError(f"line {instance.line}: pin {pin} of {instance.name} "
                                   f"({instance.cell}) is unconnected")
            net = instance.pins[pin]
            if net not in module.nets:
                raise NetlistError(f"line {instance.line}: net {net} is not declared")
            where = f"{instance.name}.{pin}"
            if pin in outputs[instance.cell]:
                drivers.setdefault(root(net), []).append(where)
            else:
                loads.setdefault(root(net), []).append(where)

    for net, sources in drivers.items():
        if len(sources) > 1:
            raise NetlistError(f"net {net} has several drivers: {', '.join(sources)}")
    for net, sinks in loads.items():
        if net not in drivers:
            raise NetlistError(f"net {net} is undriven (read by {', '.join(sinks)})")
    for port in module.ports:
        net = root(port)
        if module.directions[port] == "output" and net not in drivers:
            raise NetlistError(f"output port {port} is undriven")
        if module.directions[port] == "input" and net not in loads:
            raise NetlistError(f"input port {port} is unconnected")
    return root


def spice_names(module, root):
    """Plain SPICE node names, unique without regard to case."""
    names = {}
    taken = {supply.lower() for supply in SUPPLY_PORTS}

    for port in module.ports:
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", port):
            raise NetlistError(f"port name {port} is not a plain SPICE name")
        if port.lower() in taken:
            raise NetlistError(f"port name {port} clashes with another port or supply")
        taken.add(port.lower())
        names[port] = port

    for net in sorted(module.nets - set(module.ports)):
        if root(net) != net:
            continue
        base = re.sub(r"[^A-Za-z0-9]+", "_", net).strip("_") or "net"
        if not base[0].isalpha():
            base = "n" + base
        candidate = base
        suffix = 1
        while candidate.lower() in taken:
            candidate = f"{base}_{suffix}"
            suffix += 1
        taken.add(candidate.lower())
        names[net] = candidate
    return lambda net: names[root(net)]


# ------------------------------------------------------------------------------
# SPICE writer
# ------------------------------------------------------------------------------

def wrap(words):
    lines = []
    current = words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > LINE_WIDTH:
            lines.append(current)
            current = "+ " + word
        else:
            current += " " + word
    lines.append(current)
    return lines


def write_spice(module, pin_orders, node, target_name, source_name):
    rule = "* " + "-" * 78
    lines = [
        rule,
        f"* {target_name}  {module.name} cells mapped from {source_name}",
        rule,
        "* Include the kit's sky130_fd_sc_hd.spice for the cell subcircuits.",
        "",
    ]
    lines += wrap([".subckt", module.name, *SUPPLY_PORTS, *module.ports])

    used = set()
    for instance in module.instances:
        base = re.sub(r"[^A-Za-z0-9]+", "_", instance.name).strip("_") or "cell"
        candidate = "X" + base
        suffix = 1
        while candidate.lower() in used:
            candidate = f"X{base}_{suffix}"
            suffix += 1
        used.add(candidate.lower())
        connections = [SUPPLY_PINS[pin] if pin in SUPPLY_PINS else node(instance.pins[pin])
                       for pin in pin_orders[instance.cell]]
        lines += wrap([candidate, *connections, instance.cell])

    lines += [f".ends {module.name}", ""]
    return "\n".join(lines)


def convert(verilog_path, spice_path, kit_spice, kit_verilog, top=None):
    tokens = tokenize(strip_comments(Path(verilog_path).read_text()))
    modules = Parser(tokens).modules()
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{len(modules)} modules in netlist; name the top with --top")
        module = modules[0]
    else:
        matches = [module for module in modules if module.name == top]
        if not matches:
            raise NetlistError(f"module {top} not found")
        module = matches[0]
    if not module.instances:
        raise NetlistError(f"module {module.name} has no cells")

    pin_orders = kit_pin_orders(str(kit_spice))
    outputs = kit_outputs(str(kit_verilog))
    root = check_connectivity(module, pin_orders, outputs)
    node = spice_names(module, root)
    spice_path = Path(spice_path)
    text = write_spice(module, pin_orders, node, spice_path.name, Path(verilog_path).name)

    # write to a temporary file first so a failed run leaves no partial netlist
    partial = spice_path.with_name(spice_path.name + ".partial")
    partial.write_text(text)
    partial.replace(spice_path)
    return module


def kit_file(argument, *parts):
    if argument:
        return argument
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set; give the kit files explicitly")
    return str(Path(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", help="gate-level netlist written by Yosys")
    parser.add_argument("spice", help="SPICE subcircuit to write")
    parser.add_argument("--top", help="module to convert when the file holds several")
    parser.add_argument("--kit-spice", help="kit cell subcircuits (pin order)")
    parser.add_argument("--kit-verilog", help="kit blackbox Verilog (pin directions)")
    args = parser.parse_args(argv)

    try:
        kit_spice = kit_file(args.kit_spice, "spice", "sky130_fd_sc_hd.spice")
        kit_verilog = kit_file(args.kit_verilog, "verilog", "sky130_fd_sc_hd__blackbox.v")
        module = convert(args.verilog, args.spice, kit_spice, kit_verilog, args.top)
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: {args.verilog}: {error}", file=sys.stderr)
        return 1
    print(f"netlist_spice: {module.name}: {len(module.instances)} cells written to {args.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
