# ----------------------------------------------------------------------------
# verilog_spice.py    kit-cell Verilog netlist to a SPICE subcircuit
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys

from acacia import logic_ports

# kit output pins that synthesis may leave open
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "L_HI", "L_LO", "GCLK"}
SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<constant>\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<mark>[()\[\]:;,.={}])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


# ============================================================================
# Kit cells
# ============================================================================

def kit_cells(text):
    """Port order of every .subckt in a SPICE library."""
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = fields[2:]
    if not cells:
        raise NetlistError("the cell library holds no .subckt")
    return cells


# ============================================================================
# Verilog reader
# ============================================================================

def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    found, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"unexpected character {text[position]!r} on line {line}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        found.append((kind, value))
    return found


class Reader:
    def __init__(self, text):
        self.items = tokens(text)
        self.index = 0

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else (None, None)

    def take(self, kind=None, value=None):
        if self.index >= len(self.items):
            raise NetlistError("netlist ends early")
        item = self.items[self.index]
        if (kind and item[0] != kind) or (value and item[1] != value):
            raise NetlistError(f"expected {value or kind}, found {item[1]!r}")
        self.index += 1
        return item[1]

    def at(self, value):
        return self.peek()[1] == value


def read_module(text):
    """Ports, nets and cell instances of the one module in a netlist."""
    reader = Reader(text)
    reader.take("name", "module")
    module = reader.take("name")

    header = []
    reader.take("mark", "(")
    while not reader.at(")"):
        header.append(reader.take("name"))
        if not reader.at(")"):
            reader.take("mark", ",")
    reader.take("mark", ")")
    reader.take("mark", ";")

    widths, directions, instances = {}, {}, []
    while True:
        kind, word = reader.peek()
        if word == "endmodule":
            reader.take()
            break
        if kind is None:
            raise NetlistError("netlist ends early")
        if kind != "name":
            raise NetlistError(f"unexpected {word!r} in module {module}")

        # declarations
        if word in ("input", "output", "wire"):
            reader.take()
            width = 1
            if reader.at("["):
                reader.take()
                msb = int(reader.take("number"))
                reader.take("mark", ":")
                lsb = int(reader.take("number"))
                reader.take("mark", "]")
                if lsb != 0 or msb < 0:
                    raise NetlistError(f"bus [{msb}:{lsb}] does not run down to bit 0")
                width = msb + 1
            while True:
                name = reader.take("name")
                if widths.get(name, width) != width:
                    raise NetlistError(f"net {name} declared with two widths")
                widths[name] = width
                if word != "wire":
                    directions[name] = word
                if reader.at(","):
                    reader.take()
                    continue
                reader.take("mark", ";")
                break
            continue
        if word in ("assign", "inout", "reg", "always", "initial", "parameter", "module"):
            raise NetlistError(f"{word!r} is not supported in a cell netlist")

        # cell instance
        cell = reader.take("name")
        instance = reader.take("name")
        pins = {}
        reader.take("mark", "(")
        while not reader.at(")"):
            reader.take("mark", ".")
            pin = reader.take("name")
            reader.take("mark", "(")
            net = None
            if not reader.at(")"):
                kind, value = reader.peek()
                if kind == "constant":
                    raise NetlistError(f"constant {value} on {instance}.{pin}; map it to a tie cell")
                name = reader.take("name")
                bit = None
                if reader.at("["):
                    reader.take()
                    bit = int(reader.take("number"))
                    reader.take("mark", "]")
                net = (name, bit)
            reader.take("mark", ")")
            if pin in pins:
                raise NetlistError(f"pin {pin} of {instance} connected twice")
            pins[pin] = net
            if not reader.at(")"):
                reader.take("mark", ",")
        reader.take("mark", ")")
        reader.take("mark", ";")
        instances.append((cell, instance, pins))

    if reader.peek()[0] is not None:
        raise NetlistError("text after endmodule")
    for name in header:
        if name not in directions:
            raise NetlistError(f"port {name} has no direction")
    return module, header, widths, instances


# ============================================================================
# SPICE writer
# ============================================================================

def spice_name(name, bit):
    """a[3] and an escaped a[3] both become a3; other marks become _."""
    match = re.fullmatch(r"(.*)\[(\d+)\]", name)
    if match:
        name, bit = match.group(1), int(match.group(2))
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name if bit is None else f"{name}{bit}"


def wrapped(words):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > 78:
            lines.append(line)
            line = "+"
        line += (" " if line else "") + word
    return lines + [line]


def convert(verilog, library, module, order):
    """SPICE subcircuit text of one module, with its ports in the given order
    of (name, width) and the supplies last."""
    cells = kit_cells(library)
    name, header, widths, instances = read_module(verilog)
    if name != module:
        raise NetlistError(f"netlist holds module {name}, not {module}")
    expected = dict(order)
    found = {port: widths[port] for port in header}
    if found != expected:
        raise NetlistError(f"ports of {module} differ from its port order: {found} against {expected}")

    # one SPICE name for each net bit, never shared
    owners = {}

    def node(net):
        base, bit = net
        if base not in widths:
            raise NetlistError(f"net {base} is not declared")
        width = widths[base]
        if bit is None and width > 1:
            raise NetlistError(f"bus {base} connected to a single pin")
        if bit is not None and not 0 <= bit < width:
            raise NetlistError(f"bit {base}[{bit}] is outside its bus")
        if width == 1:
            bit = None
        spice = spice_name(base, bit)
        key = spice.lower()
        if owners.setdefault(key, (base, bit)) != (base, bit):
            raise NetlistError(f"nets {owners[key]} and {(base, bit)} share the SPICE name {spice}")
        if key in ("vdd", "vss", "0"):
            raise NetlistError(f"net {base} takes a supply's name")
        return spice

    ports = [node((port, bit if widths[port] > 1 else None))
             for port, width in order for bit in range(width)]

    body, used = [], set()
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} of {instance} is not in the library")
        order = cells[cell]
        extra = set(pins) - set(order)
        if extra:
            raise NetlistError(f"{instance} connects {sorted(extra)}, which {cell} does not have")
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                if pin in pins:
                    raise NetlistError(f"{instance} connects its supply pin {pin}")
                nodes.append(SUPPLY_PINS[pin])
            elif pins.get(pin) is not None:
                nodes.append(node(pins[pin]))
                used.add(nodes[-1])
            elif pin in OUTPUT_PINS:
                nodes.append(f"open_{spice_name(instance, None)}_{pin.lower()}")
            else:
                raise NetlistError(f"input {pin} of {instance} is left open")
        body += wrapped([f"X{spice_name(instance, None)}"] + nodes + [cell])

    for port in ports:
        if port not in used:
            raise NetlistError(f"port {port} reaches no cell")

    out = wrapped([".subckt", module] + ports + logic_ports.SUPPLIES)
    out += body
    out.append(f".ends {module}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="kit-cell Verilog netlist to SPICE")
    parser.add_argument("verilog", type=pathlib.Path)
    parser.add_argument("library", type=pathlib.Path)
    parser.add_argument("module")
    parser.add_argument("output", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        if args.module not in logic_ports.PORTS:
            raise NetlistError(f"no port order for module {args.module}")
        text = convert(args.verilog.read_text(), args.library.read_text(), args.module,
                       logic_ports.PORTS[args.module])
    except (OSError, NetlistError) as error:
        print(f"verilog_spice: {error}", file=sys.stderr)
        return 1
    rule = "* " + "-" * 76
    banner = [rule, f"* {args.output.name}    {args.module} in kit cells", rule, "",
              f"* Converted by acacia/verilog_spice.py from {args.verilog}; not committed.", ""]
    args.output.write_text("\n".join(banner) + "\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
