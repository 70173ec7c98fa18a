"""Gate netlist to SPICE."""

import argparse
import re
import sys
from pathlib import Path

from .errors import MeasurementError

POWER = "VDD"
GROUND = "VSS"

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = rf"(?:{IDENTIFIER}(?:\s*\[\s*\d+\s*\])?)"
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*({NET})?\s*\)")


class NetlistError(MeasurementError):
    """The netlist cannot be read or converted."""


def read_cells(text):
    """Return {cell: [pins]} from the .subckt lines of a SPICE library."""
    cells = {}
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"a .subckt line has no name: '{line}'")
            pins = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            cells[words[1]] = pins
    if not cells:
        raise NetlistError("the cell library holds no .subckt")
    return cells


def net_name(text):
    """Return the plain name of a Verilog net, bus bits as NAME[BIT]."""
    text = text.strip()
    if text.startswith("\\"):
        return text[1:].strip()
    return re.sub(r"\s+", "", text)


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def statements(text):
    """Split the module into statements, comments removed."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    match = re.search(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*)\bendmodule\b", text, re.S)
    if match is None:
        raise NetlistError("no module ... endmodule found")
    module, header, body = match.groups()
    if re.search(r"\bmodule\b", body):
        raise NetlistError("the netlist holds more than one module")
    ports = [net_name(word) for word in header.split(",") if word.strip()]
    parts = [part.strip() for part in body.split(";")]
    if parts[-1]:
        raise NetlistError(f"statement without ';' at the end: '{parts[-1][:60]}'")
    return module, ports, [part for part in parts if part]


def parse_verilog(text):
    """Return the module name, its ports in order and its instances.

    Each instance is (cell, name, {pin: net or None}). Bus ports are
    expanded bit by bit, most significant first.
    """
    module, header, body = statements(text)
    declared = {}
    instances = []

    for statement in body:
        statement = " ".join(statement.split())
        declaration = DECLARATION.match(statement)
        if declaration:
            kind, msb, lsb, names = declaration.groups()
            for name in re.findall(IDENTIFIER, names):
                name = net_name(name)
                if msb is None:
                    bits = [name]
                else:
                    step = -1 if int(msb) >= int(lsb) else 1
                    bits = [f"{name}[{bit}]" for bit in range(int(msb), int(lsb) + step, step)]
                if kind != "wire":
                    declared[name] = bits
            continue
        if statement.startswith("assign "):
            raise NetlistError(f"assign is not supported: '{statement}'")

        instance = INSTANCE.match(statement)
        if instance is None:
            raise NetlistError(f"cannot read statement: '{statement[:80]}'")
        cell, name, body_text = instance.groups()
        connections = {}
        for pin, net in CONNECTION.findall(body_text):
            if pin in connections:
                raise NetlistError(f"{name}: pin {pin} connected twice")
            connections[pin] = net_name(net) if net else None
        leftover = CONNECTION.sub("", body_text).replace(",", "").strip()
        if leftover:
            raise NetlistError(f"{name}: cannot read connection '{leftover[:60]}'")
        instances.append((cell, net_name(name), connections))

    ports = []
    for name in header:
        if name not in declared:
            raise NetlistError(f"port {name} has no direction")
        ports += declared[name]
    return module, ports, instances


def to_spice(verilog, library, title=None):
    """Return a SPICE subcircuit for a gate netlist of library cells.

    The subcircuit's pins are the module's ports, then VDD and VSS, to
    which every cell's power pins go. A pin left open gets a node of its
    own.
    """
    module, ports, instances = parse_verilog(verilog)
    cells = read_cells(library)
    if not instances:
        raise NetlistError(f"module {module} holds no instances")

    nodes = {}

    # Keep nodes apart after ngspice folds them to lower case
    def node(net):
        name = spice_name(net)
        key = name.lower()
        if key in (POWER.lower(), GROUND.lower()):
            raise NetlistError(f"net {net} takes the name of a supply pin")
        if nodes.setdefault(key, net) != net:
            raise NetlistError(f"nets {nodes[key]} and {net} share the SPICE name {name}")
        return name

    pins = [node(port) for port in ports]
    lines = [f"* {title or module}", "", f".subckt {module} {' '.join(pins)} {POWER} {GROUND}"]
    seen = set()
    for cell, name, connections in instances:
        if cell not in cells:
            raise NetlistError(f"{name}: cell {cell} is not in the library")
        label = "X" + spice_name(name)
        if label in seen:
            raise NetlistError(f"instances share the SPICE name {label}")
        seen.add(label)
        unknown = set(connections) - set(cells[cell])
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        words = []
        for pin in cells[cell]:
            if pin == POWER:
                words.append(POWER)
            elif pin == GROUND:
                words.append(GROUND)
            elif connections.get(pin) is None:
                words.append(node(f"{name}.{pin}.open"))
            else:
                words.append(node(connections[pin]))
        lines.append(f"{label} {' '.join(words)} {cell}")
    lines += [f".ends {module}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m rostra_lna.netlist",
        description="Write a gate netlist as a SPICE subcircuit of library cells.",
    )
    parser.add_argument("verilog", type=Path, help="flat gate netlist")
    parser.add_argument("library", type=Path, help="SPICE file of the cells")
    parser.add_argument("output", type=Path, help="SPICE file to write")
    arguments = parser.parse_args(argv)

    try:
        print(f"netlist: reading {arguments.verilog}")
        text = to_spice(arguments.verilog.read_text(), arguments.library.read_text(),
                        f"{arguments.verilog.name} as SPICE")
    except (OSError, MeasurementError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    count = sum(line.startswith("X") for line in text.splitlines())
    print(f"netlist: wrote {count} instances to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
