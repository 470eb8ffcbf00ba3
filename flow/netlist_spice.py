#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

SUBCKT = "arcwake_trim"
BITS = range(4, -1, -1)
PORTS = {"clk": "TRIM_LD", "rst_n": "RST_N"}
PORTS.update({f"trim[{bit}]": f"TRIM{bit}" for bit in BITS})
PORTS.update({f"sel[{bit}]": f"SEL{bit}" for bit in BITS})
SUBCKT_PORTS = ["VDD", "VSS"] + list(PORTS.values())
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\n]+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>[0-9]+)
  | (?P<mark>[()\[\]:;,.])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def default_kit():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    pdk = os.environ.get("PDK", "sky130A")
    return root / pdk / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


# KIT PIN ORDER
def read_kit(path):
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


# VERILOG TOKENS
def strip_comments(text):
    # Comments are blanked rather than removed, so that line numbers still match.
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))
    return re.sub(r"/\*.*?\*/|//[^\n]*", blank, text, flags=re.DOTALL)


def tokenize(text, path):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{path}:{line}: unparsed text {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            value = value[1:]
        if kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n") if kind == "space" else 0
        position = match.end()
    return tokens


def statements(tokens, path):
    current = []
    for token in tokens:
        if token == ("name", "endmodule", token[2]):
            if current:
                raise NetlistError(f"{path}:{current[0][2]}: statement not ended before endmodule")
            yield [token]
            continue
        current.append(token)
        if token[1] == ";":
            yield current
            current = []
    if current:
        raise NetlistError(f"{path}:{current[0][2]}: statement not ended")


# STATEMENT PARSING
class Reader:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.index = 0
        self.path = path
        self.line = tokens[0][2]

    def fail(self, what):
        if self.index < len(self.tokens):
            _, value, line = self.tokens[self.index]
            raise NetlistError(f"{self.path}:{line}: {what}, found {value!r}")
        raise NetlistError(f"{self.path}:{self.line}: {what}, found the end of the statement")

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, kind=None, value=None, what=None):
        if self.index >= len(self.tokens):
            self.fail(what or f"expected {value or kind}")
        token = self.tokens[self.index]
        # An escaped identifier serves as a name but never as a keyword.
        if (kind and token[0] != kind and not (kind == "name" and token[0] == "escaped")) \
                or (value and (token[1] != value or token[0] == "escaped")):
            self.fail(what or f"expected {value or kind}")
        self.index += 1
        return token[1]

    def net(self):
        name = self.take("name", what="expected a net name")
        if self.peek() == "[":
            self.take(value="[")
            bit = self.take("number", what="expected a bit index")
            self.take(value="]")
            name = f"{name}[{bit}]"
        return name

    def range(self):
        if self.peek() != "[":
            return None
        self.take(value="[")
        high = int(self.take("number", what="expected a range"))
        self.take(value=":")
        low = int(self.take("number", what="expected a range"))
        self.take(value="]")
        return high, low

    def end(self):
        self.take(value=";")
        if self.index != len(self.tokens):
            self.fail("expected the end of the statement")


def declared_names(name, bits):
    if bits is None:
        return [name]
    high, low = bits
    step = 1 if high >= low else -1
    return [f"{name}[{bit}]" for bit in range(high, low - step, -step)]


def parse(path):
    text = strip_comments(Path(path).read_text())
    tokens = tokenize(text, path)
    if not tokens:
        raise NetlistError(f"{path}: empty netlist")
    module = None
    ports = []
    declared = {}
    nets = set()
    instances = []
    ended = False
    for statement in statements(tokens, path):
        reader = Reader(statement, path)
        keyword = statement[0][1] if statement[0][0] == "name" else None
        if ended:
            reader.fail("text after endmodule")
        if keyword == "module":
            if module is not None:
                reader.fail("one module per netlist")
            reader.take(value="module")
            module = reader.take("name", what="expected a module name")
            reader.take(value="(")
            while reader.peek() != ")":
                ports.append(reader.take("name", what="expected a port name"))
                if reader.peek() != ")":
                    reader.take(value=",")
            reader.take(value=")")
            reader.end()
        elif module is None:
            reader.fail("expected module")
        elif keyword == "endmodule":
            ended = True
        elif keyword in ("input", "output", "wire"):
            reader.take()
            bits = reader.range()
            names = [reader.take("name", what="expected a net name")]
            while reader.peek() == ",":
                reader.take(value=",")
                names.append(reader.take("name", what="expected a net name"))
            reader.end()
            for name in names:
                nets.update(declared_names(name, bits))
                if keyword != "wire":
                    if name in declared:
                        reader.fail(f"port {name} declared twice")
                    declared[name] = bits
        elif statement[0][0] in ("name", "escaped"):
            cell = reader.take("name")
            instance = reader.take("name", what="expected an instance name")
            pins = {}
            reader.take(value="(", what="expected named pin connections")
            while reader.peek() != ")":
                reader.take(value=".", what="expected a named pin connection")
                pin = reader.take("name", what="expected a pin name")
                reader.take(value="(")
                if pin in pins:
                    reader.fail(f"pin {pin} connected twice")
                pins[pin] = reader.net()
                reader.take(value=")", what="expected ) after a net")
                if reader.peek() != ")":
                    reader.take(value=",", what="expected , between pins")
            reader.take(value=")")
            reader.end()
            instances.append((cell, instance, pins, statement[0][2]))
        else:
            reader.fail("unparsed statement")
    if module is None or not ended:
        raise NetlistError(f"{path}: no complete module")
    port_bits = []
    for port in ports:
        if port not in declared:
            raise NetlistError(f"{path}: port {port} has no direction")
        port_bits += declared_names(port, declared[port])
    if set(declared) - set(ports):
        raise NetlistError(f"{path}: {', '.join(sorted(set(declared) - set(ports)))} declared but not a port")
    return module, port_bits, nets, instances


# SPICE
def node_name(name):
    return "n" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(netlist, kit):
    module, port_bits, nets, instances = parse(netlist)
    if module != SUBCKT:
        raise NetlistError(f"{netlist}: module {module}, expected {SUBCKT}")
    unmapped = sorted(set(port_bits) - set(PORTS))
    if unmapped:
        raise NetlistError(f"{netlist}: no subcircuit port for {', '.join(unmapped)}")
    missing = sorted(set(PORTS) - set(port_bits))
    if missing:
        raise NetlistError(f"{netlist}: subcircuit port {', '.join(PORTS[name] for name in missing)} "
                           f"has no module port ({', '.join(missing)})")

    nodes = dict(PORTS)
    for name in sorted(nets - set(PORTS)):
        nodes[name] = node_name(name)
    taken = {}
    for name, node in list(nodes.items()) + [(pin, pin) for pin in ("VDD", "VSS")]:
        if node.lower() in taken and taken[node.lower()] != name:
            raise NetlistError(f"{netlist}: nets {taken[node.lower()]} and {name} both become node {node}")
        taken[node.lower()] = name

    lines = [f"* Generated by flow/netlist_spice.py from {Path(netlist).name}, the Yosys netlist",
             f".subckt {SUBCKT} {' '.join(SUBCKT_PORTS)}"]
    names = set()
    for cell, instance, pins, line in instances:
        where = f"{netlist}:{line}"
        if cell not in kit:
            raise NetlistError(f"{where}: cell {cell} is not in the kit's SPICE")
        order = kit[cell]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise NetlistError(f"{where}: {cell} has no pin {', '.join(unknown)}")
        connected = []
        for pin in order:
            if pin in pins:
                if pin in POWER:
                    raise NetlistError(f"{where}: power pin {pin} connected in the netlist")
                if pins[pin] not in nodes:
                    raise NetlistError(f"{where}: net {pins[pin]} is not declared")
                connected.append(nodes[pins[pin]])
            elif pin in POWER:
                connected.append(POWER[pin])
            else:
                raise NetlistError(f"{where}: pin {pin} of {instance} is not connected")
        spice_name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if spice_name.lower() in names:
            raise NetlistError(f"{where}: instance {instance} repeats the name {spice_name}")
        names.add(spice_name.lower())
        lines.append(f"{spice_name} {' '.join(connected)} {cell}")
    if not instances:
        raise NetlistError(f"{netlist}: no cell instances")
    lines.append(f".ends {SUBCKT}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Yosys gate-level netlist of arcwake_trim to a SPICE subcircuit")
    parser.add_argument("netlist")
    parser.add_argument("spice")
    parser.add_argument("--kit", default=None, help="the kit's standard-cell SPICE, for pin order")
    arguments = parser.parse_args()
    kit_path = Path(arguments.kit) if arguments.kit else default_kit()
    try:
        lines = convert(arguments.netlist, read_kit(kit_path))
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        Path(arguments.spice).unlink(missing_ok=True)
        return 1
    Path(arguments.spice).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
