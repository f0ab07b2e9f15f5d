"""Turn a flat Yosys gate-level Verilog netlist into a SPICE subcircuit of kit cell instances.

usage: python3 -m melwake.spicenet NETLIST.v OUTPUT.spice [--kit KIT.spice]
"""

import argparse
import os
import re
import sys
import tempfile

DEFAULT_KIT = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"),
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
)
SUPPLIES = ("VDD", "VSS")
LEGAL_NAME = re.compile(r"[A-Za-z0-9_]+")


class NetlistError(Exception):
    pass


def read_kit_ports(path):
    """Map every .subckt name in the kit file to its port list, continuation lines included."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read kit cells {path}: {error.strerror}") from error

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"no .subckt found in kit cells {path}")
    return ports


# verilog tokens

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<line_comment>//[^\n]*)
  | (?P<block_comment>/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{};:,.#=])
    """,
    re.VERBOSE | re.DOTALL,
)


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise NetlistError(f"line {line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind in ("number", "name", "symbol"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return ("end", "", self.tokens[-1][2] if self.tokens else 1)

    def fail(self, message):
        raise NetlistError(f"line {self.peek()[2]}: {message}")

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            self.fail("netlist ends early")
        if (kind is not None and token[0] != kind) or (value is not None and token[1] != value):
            self.fail(f"expected {value or kind!r}, found {token[1]!r}")
        self.index += 1
        return token

    def accept(self, value):
        if self.peek()[0] == "symbol" and self.peek()[1] == value:
            self.index += 1
            return True
        return False

    def integer(self):
        kind, value, _ = self.take()
        if kind != "number" or not value.isdigit():
            self.fail(f"expected a plain integer, found {value!r}")
        return int(value)

    def parse(self):
        modules = []
        while self.peek()[0] != "end":
            if self.peek()[1] != "module":
                self.fail(f"expected 'module', found {self.peek()[1]!r}")
            modules.append(self.module())
        if len(modules) != 1:
            raise NetlistError(
                f"expected exactly one flat module, found {len(modules)} (flatten before writing)"
            )
        return modules[0]

    def module(self):
        self.take("name", "module")
        name = self.take("name")[1]
        header = []
        if self.accept("("):
            if not self.accept(")"):
                header.append(self.take("name")[1])
                while self.accept(","):
                    header.append(self.take("name")[1])
                self.take("symbol", ")")
        self.take("symbol", ";")

        module = {"name": name, "header": header, "nets": {}, "directions": {},
                  "assigns": [], "instances": []}
        while True:
            kind, word, line = self.peek()
            if kind == "end":
                self.fail("netlist ends early")
            if kind == "name" and word == "endmodule":
                self.take()
                return module
            if kind == "name" and word in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif kind == "name" and word == "assign":
                self.assign(module)
            elif kind == "name":
                self.instance(module)
            else:
                self.fail(f"unexpected {word!r} in module body")

    def declaration(self, module):
        keyword = self.take("name")[1]
        span = None
        if self.accept("["):
            high = self.integer()
            self.take("symbol", ":")
            low = self.integer()
            self.take("symbol", "]")
            span = (high, low)
        names = [self.take("name")[1]]
        while self.accept(","):
            names.append(self.take("name")[1])
        self.take("symbol", ";")
        for name in names:
            known = module["nets"].get(name, span)
            if known != span:
                self.fail(f"net {name!r} declared with two different widths")
            module["nets"][name] = span
            if keyword != "wire":
                module["directions"][name] = keyword

    def reference(self):
        kind, value, line = self.take()
        if kind == "number":
            raise NetlistError(
                f"line {line}: constant {value} on a net (tie cells expected, run hilomap)"
            )
        if kind != "name":
            raise NetlistError(f"line {line}: expected a net name, found {value!r}")
        bit = None
        if self.accept("["):
            bit = self.integer()
            self.take("symbol", "]")
        return (value, bit, line)

    def assign(self, module):
        self.take("name", "assign")
        left = self.reference()
        self.take("symbol", "=")
        right = self.reference()
        self.take("symbol", ";")
        module["assigns"].append((left, right))

    def instance(self, module):
        _, cell, line = self.take("name")
        if self.peek()[1] == "#":
            self.fail(f"parameters on instance of {cell} are not supported")
        name = self.take("name")[1]
        self.take("symbol", "(")
        pins = {}
        if not self.accept(")"):
            while True:
                if self.peek()[1] != ".":
                    self.fail(f"instance {name}: only named pin connections are supported")
                self.take("symbol", ".")
                pin = self.take("name")[1]
                self.take("symbol", "(")
                net = None if self.peek()[1] == ")" else self.reference()
                self.take("symbol", ")")
                if pin in pins:
                    self.fail(f"instance {name}: pin {pin} connected twice")
                pins[pin] = net
                if not self.accept(","):
                    break
            self.take("symbol", ")")
        self.take("symbol", ";")
        module["instances"].append({"cell": cell, "name": name, "pins": pins, "line": line})


# nets

def bits_of(name, span):
    if span is None:
        return [(name, None)]
    high, low = span
    return [(name, bit) for bit in range(min(high, low), max(high, low) + 1)]


def spice_name(name, bit):
    base = name if LEGAL_NAME.fullmatch(name) else re.sub(r"[^A-Za-z0-9_]", "_", name)
    return base if bit is None else f"{base}{bit}"


def resolve(module, reference):
    name, bit, line = reference
    if name not in module["nets"]:
        raise NetlistError(f"line {line}: undeclared net {name!r}")
    span = module["nets"][name]
    if span is None and bit is not None:
        raise NetlistError(f"line {line}: net {name!r} is not a bus but is indexed")
    if span is not None:
        if bit is None:
            raise NetlistError(f"line {line}: whole bus {name!r} on a single pin")
        if not min(span) <= bit <= max(span):
            raise NetlistError(f"line {line}: bit {bit} outside {name}[{span[0]}:{span[1]}]")
    return (name, bit)


def convert(verilog_text, kit_ports):
    module = Parser(tokenize(verilog_text)).parse()

    for name in module["header"]:
        if name not in module["directions"]:
            raise NetlistError(f"port {name!r} has no direction declaration")
    port_bits = [b for name in module["header"] for b in bits_of(name, module["nets"][name])]

    # assign aliases, with a port as the surviving name
    parent = {}

    def root(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    ports = set(port_bits)
    for left, right in module["assigns"]:
        a, b = root(resolve(module, left)), root(resolve(module, right))
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(
                f"line {left[2]}: ports {spice_name(*a)} and {spice_name(*b)} are shorted "
                "by an assign, which a subcircuit cannot express"
            )
        if b in ports:
            a, b = b, a
        parent[b] = a

    names = {}
    for name, span in module["nets"].items():
        for bit in bits_of(name, span):
            if root(bit) != bit:
                continue
            # SPICE node names are not case-sensitive
            legal = spice_name(*bit)
            key = legal.upper()
            if key in {supply.upper() for supply in SUPPLIES}:
                raise NetlistError(f"net {name!r} would collide with the supply {legal}")
            if key in names:
                raise NetlistError(
                    f"nets {names[key]!r} and {name!r} both become {legal!r} in SPICE"
                )
            names[key] = name

    used = set()
    body = []
    instance_names = set()
    for instance in module["instances"]:
        cell, name, pins, line = (instance[key] for key in ("cell", "name", "pins", "line"))
        if cell not in kit_ports:
            raise NetlistError(f"line {line}: instance {name}: unknown cell {cell!r}, not in the kit")
        order = kit_ports[cell]
        for pin in pins:
            if pin not in order or pin in SUPPLIES:
                raise NetlistError(f"line {line}: instance {name}: {cell} has no signal pin {pin!r}")
        nodes = []
        for port in order:
            if port in SUPPLIES:
                nodes.append(port)
                continue
            if pins.get(port) is None:
                raise NetlistError(f"line {line}: instance {name}: kit port {port} of {cell} is unconnected")
            bit = root(resolve(module, pins[port]))
            used.add(bit)
            nodes.append(spice_name(*bit))
        label = "X" + spice_name(name, None)
        if label.upper() in instance_names:
            raise NetlistError(f"line {line}: two instances become {label!r} in SPICE")
        instance_names.add(label.upper())
        body.append(" ".join([label] + nodes + [cell]))

    for bit in port_bits:
        if root(bit) not in used:
            raise NetlistError(f"port {spice_name(*bit)} connects to no cell")

    header = [spice_name(*bit) for bit in port_bits] + list(SUPPLIES)
    return module["name"], header, body


def render(source, module_name, header, body):
    lines = [
        f"* generated by melwake.spicenet from {source}, do not edit",
        "* kit cell subcircuits are not included here, the simulator supplies them",
        "",
        f".subckt {module_name} {' '.join(header)}",
        *body,
        f".ends {module_name}",
    ]
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".spicenet.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m melwake.spicenet", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="flat gate-level Verilog from Yosys")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", default=DEFAULT_KIT, help="kit standard cell SPICE file")
    options = parser.parse_args(argv)

    try:
        kit_ports = read_kit_ports(options.kit)
        try:
            with open(options.netlist) as handle:
                text = handle.read()
        except OSError as error:
            raise NetlistError(f"cannot read {options.netlist}: {error.strerror}") from error
        module_name, header, body = convert(text, kit_ports)
        if not body:
            raise NetlistError("netlist holds no cell instances")
        try:
            write_atomic(options.output, render(options.netlist, module_name, header, body))
        except OSError as error:
            raise NetlistError(f"cannot write {options.output}: {error.strerror}") from error
    except NetlistError as error:
        # a stale output would look like a good build, so none is left behind
        if os.path.exists(options.output):
            os.unlink(options.output)
        print(f"spicenet: {options.netlist}: {error}", file=sys.stderr)
        return 1
    print(f"spicenet: {options.output}: {len(body)} cells, subckt {module_name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
