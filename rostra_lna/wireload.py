"""Routed logic netlist with the wire capacitance of the flow's extraction."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


class NetlistError(Exception):
    """The routed netlist or its parasitics cannot be read."""


def joined_lines(text):
    """Lines of a SPICE or CDL file with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckt(text, name):
    """Return the subcircuit's lines, its pins, its nets and its masters."""
    lines = joined_lines(text)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == name:
            start = index
            break
    if start is None:
        raise NetlistError(f"no subcircuit {name}")
    end = None
    for index in range(start + 1, len(lines)):
        if lines[index].split()[:1] and lines[index].split()[0].upper() == ".ENDS":
            end = index
            break
    if end is None:
        raise NetlistError(f"subcircuit {name} has no .ENDS")

    pins = lines[start].split()[2:]
    nets = set(pins)
    masters = set()
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].upper().startswith("X") or len(words) < 3:
            raise NetlistError(f"unexpected line in {name}: {line}")
        nets.update(words[1:-1])
        masters.add(words[-1])
    return lines[start:end + 1], pins, nets, masters


def read_spef(text):
    """Return each net's capacitance to ground and each pair's coupling, in farads."""
    sections = re.split(r"^\*(?=[A-Z_]+\b)", text, flags=re.M)
    unit = None
    names = {}
    for section in sections:
        words = section.split()
        if not words:
            continue
        if words[0] == "C_UNIT":
            if len(words) < 3 or words[2].upper() not in UNITS:
                raise NetlistError(f"unreadable C_UNIT: {' '.join(words[:3])}")
            unit = float(words[1]) * UNITS[words[2].upper()]
        elif words[0] == "NAME_MAP":
            for line in section.splitlines()[1:]:
                parts = line.split()
                if not parts:
                    continue
                if len(parts) != 2 or not parts[0].startswith("*"):
                    raise NetlistError(f"unreadable name map line: {line}")
                names[parts[0]] = parts[1]
    if unit is None:
        raise NetlistError("no C_UNIT")

    def name_of(reference):
        return names.get(reference, reference)

    # Map every node to its net: the net's own nodes, its ports and the
    # instance pins that it connects
    parsed = []
    owner = {}
    for section in text.split("*D_NET")[1:]:
        if "*END" not in section:
            raise NetlistError("a D_NET has no *END")
        body = section.split("*END")[0]
        header = body.split("\n", 1)[0].split()
        if len(header) != 2:
            raise NetlistError(f"unreadable D_NET header: {' '.join(header)}")
        net = name_of(header[0])
        current = {"net": net, "reference": header[0], "caps": []}
        mode = None
        for line in body.splitlines()[1:]:
            words = line.split()
            if not words:
                continue
            if words[0] in ("*CONN", "*CAP", "*RES"):
                mode = words[0]
                continue
            if mode == "*CONN":
                if words[0] not in ("*I", "*P") or len(words) < 3:
                    raise NetlistError(f"unreadable connection in {net}: {line}")
                owner[words[1]] = net
            elif mode == "*CAP":
                if len(words) not in (3, 4):
                    raise NetlistError(f"unreadable capacitance in {net}: {line}")
                try:
                    value = float(words[-1]) * unit
                except ValueError:
                    raise NetlistError(f"capacitance '{words[-1]}' in {net} is not a number") from None
                if value < 0:
                    raise NetlistError(f"negative capacitance in {net}: {line}")
                current["caps"].append((words[1:-1], value))
            elif mode == "*RES":
                continue
            else:
                raise NetlistError(f"unexpected line in {net}: {line}")
        owner[header[0]] = net
        parsed.append(current)
    if not parsed:
        raise NetlistError("no D_NET")

    def net_of(node, home):
        if node in owner:
            return owner[node]
        reference = node.rsplit(":", 1)[0]
        if reference in owner:
            return owner[reference]
        raise NetlistError(f"node {node} in {home} belongs to no net")

    ground = {}
    coupling = {}
    for entry in parsed:
        net = entry["net"]
        ground.setdefault(net, 0.0)
        for nodes, value in entry["caps"]:
            if len(nodes) == 1:
                ground[net] += value
                continue
            first, second = (net_of(node, net) for node in nodes)
            if first == second:
                continue
            # Each coupling is listed under both of its nets, so keep it once
            key = frozenset(nodes)
            coupling.setdefault(key, (first, second, value))
    pairs = {}
    for first, second, value in coupling.values():
        pair = tuple(sorted((first, second)))
        pairs[pair] = pairs.get(pair, 0.0) + value
    return ground, pairs


def listed_cells(config):
    """Cells that a sign-off configuration takes from their extracted layout."""
    data = tomllib.loads(Path(config).read_text())
    return {cell["name"] for cell in data.get("cell", []) if cell.get("parasitics") == "c"}


def loaded_netlist(cdl_text, spef_text, name, ground_net):
    """The routed subcircuit with one capacitor for each net and each coupled pair."""
    lines, pins, nets, masters = read_subckt(cdl_text, name)
    if ground_net not in pins:
        raise NetlistError(f"{ground_net} is not a pin of {name}")
    ground, pairs = read_spef(spef_text)
    unknown = sorted(({net for net in ground} | {net for pair in pairs for net in pair}) - nets)
    if unknown:
        raise NetlistError(f"nets of the parasitics missing from {name}: {', '.join(unknown)}")

    body = [f"* wire capacitance from the flow's extraction, {len(ground)} nets"]
    for index, net in enumerate(sorted(ground)):
        if ground[net] > 0:
            body.append(f"CWIRE{index} {net} {ground_net} {ground[net]:.6g}")
    for index, (first, second) in enumerate(sorted(pairs)):
        if pairs[(first, second)] > 0:
            body.append(f"CCOUPLE{index} {first} {second} {pairs[(first, second)]:.6g}")
    total = sum(ground.values()) + sum(pairs.values())
    return lines[:-1] + body + lines[-1:], masters, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cdl", help="routed netlist from the flow's write_cdl")
    parser.add_argument("spef", help="the flow's extracted parasitics")
    parser.add_argument("output", help="netlist to write")
    parser.add_argument("--subckt", default="lna_ctrl")
    parser.add_argument("--ground", default="VSS", help="pin that takes the capacitance to ground")
    parser.add_argument("--listed-in", action="append", default=[], metavar="CONFIG",
                        help="configuration that must take every cell from its extracted layout")
    args = parser.parse_args(argv)

    try:
        cdl = Path(args.cdl).read_text()
        spef = Path(args.spef).read_text()
        lines, masters, total = loaded_netlist(cdl, spef, args.subckt, args.ground)
        for config in args.listed_in:
            missing = sorted(masters - listed_cells(config))
            if missing:
                raise NetlistError(f"{config} does not take these cells from their extracted layout: "
                                   + ", ".join(missing))
    except (OSError, NetlistError, tomllib.TOMLDecodeError) as error:
        print(f"wireload: {error}", file=sys.stderr)
        return 1

    header = [f"* {args.subckt}: {Path(args.cdl).name} with the wire capacitance of {Path(args.spef).name}",
              "* Written by rostra_lna/wireload.py; do not edit."]
    Path(args.output).write_text("\n".join(header + lines) + "\n")
    print(f"wireload: {args.output}, {len(masters)} kinds of cell, {total * 1e15:.1f} fF of wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
