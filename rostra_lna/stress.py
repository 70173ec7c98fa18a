"""Device stress against the kit's ratings."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasurementError

# Minimum ratings of the SG13G2 Process Specification (HBT, NMOS, HV-NMOS,
# HV-PMOS and MIM Capacitor sections), in volts
BVEBO = 1.0
BVCBO = 3.8
BVCEO = 1.4
MIM_BREAKDOWN = 15.0
MOS_GATE = 1.65
MOS_BVDSS = 2.0
# Thick oxide: VGS at most 3.3 V, stated for gates of at least 0.6 um
# (HV-NMOS) and 0.5 um (HV-PMOS), and BVDSS at least 5.3 V for both,
# measured at 0.45 um (HV-NMOS) and 0.4 um (HV-PMOS). The gate limit is
# applied as it stands to the shorter 0.45 um gates drawn here.
HV_GATE = 3.3
HV_BVDSS = 5.3

# Rated devices by model, with their terminals in netlist order
MODELS = {
    "npn13g2": ("hbt", ("c", "b", "e")),
    "cap_cmim": ("mim", ("plus", "minus")),
    "cap_rfcmim": ("mim", ("plus", "minus")),
    "sg13_lv_nmos": ("mos", ("d", "g", "s")),
    "sg13_lv_pmos": ("mos", ("d", "g", "s")),
    "sg13_hv_nmos": ("hv", ("d", "g", "s")),
    "sg13_hv_pmos": ("hv", ("d", "g", "s")),
}

# Peak quantities: name, device class, rating in volts (None: reported only)
QUANTITIES = (
    ("vbe_reverse_v", "hbt", BVEBO),
    ("vcb_v", "hbt", BVCBO),
    ("vce_v", "hbt", None),
    ("mim_v", "mim", MIM_BREAKDOWN),
    ("mos_gate_v", "mos", MOS_GATE),
    ("mos_vds_v", "mos", MOS_BVDSS),
    ("hv_gate_v", "hv", HV_GATE),
    ("hv_vds_v", "hv", HV_BVDSS),
)

DESCRIPTIONS = {
    "vbe_reverse_v": "reverse VBE",
    "vcb_v": "VCB",
    "vce_v": "VCE",
    "mim_v": "MIM voltage",
    "mos_gate_v": "MOS gate-source or gate-drain",
    "mos_vds_v": "MOS drain-source",
    "hv_gate_v": "thick-oxide MOS gate-source or gate-drain",
    "hv_vds_v": "thick-oxide MOS drain-source",
}


@dataclass
class Device:
    kind: str
    name: str
    nodes: dict


# Netlist

def logical_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined, comments and control blocks dropped.

    Includes given by a relative path are read in place. Absolute ones (kit
    libraries and cells) are left out, so their subcircuits stay leaves.
    """
    path = Path(path)
    seen = set() if seen is None else seen
    if not path.is_file():
        raise MeasurementError(f"{path}: netlist not found")
    if path.resolve() in seen:
        raise MeasurementError(f"{path}: included twice")
    seen.add(path.resolve())

    lines = []
    in_control = False
    for raw in path.read_text(errors="replace").splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        lowered = stripped.lower()
        if not stripped or stripped.startswith("*"):
            continue
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + stripped[1:].strip()
            continue
        match = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", stripped, re.I)
        if match:
            included = Path(match[1])
            if not included.is_absolute():
                lines += logical_lines(path.parent / included, seen)
            continue
        lines.append(stripped)
    return lines


def parse_netlist(lines):
    """Split logical lines into subcircuit definitions and top-level instances."""
    subcircuits = {}
    top = []
    current = None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {words[1]} opens inside {current}")
            ports = []
            for word in words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            current = words[1]
            subcircuits[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasurementError(".ends with no open subcircuit")
            current = None
        elif words[0].startswith("x"):
            (subcircuits[current][1] if current else top).append(words)
    if current is not None:
        raise MeasurementError(f"subcircuit {current} is not closed")
    return subcircuits, top


def instance_parts(words):
    """Nodes and model of an X line."""
    for index, word in enumerate(words[1:], start=1):
        if "=" in word or word == "params:":
            return words[1:index - 1], words[index - 1]
    return words[1:-1], words[-1]


def flatten(path):
    """Every rated device under the netlist's top level, with the names ngspice gives its nodes."""
    subcircuits, top = parse_netlist(logical_lines(path))
    devices = []

    def expand(instances, prefix, netmap, depth):
        if depth > 50:
            raise MeasurementError(f"subcircuits nest deeper than 50 levels at {prefix}")
        for words in instances:
            nodes, model = instance_parts(words)
            path_name = ".".join(prefix + [words[0]])
            actual = []
            for node in nodes:
                if node in netmap:
                    actual.append(netmap[node])
                elif node in ("0", "gnd"):
                    actual.append("0")
                else:
                    actual.append(".".join(prefix + [node]))
            if model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(actual):
                    raise MeasurementError(f"{path_name}: {len(actual)} nodes for the {len(ports)} ports of {model}")
                expand(body, prefix + [words[0]], dict(zip(ports, actual)), depth + 1)
            elif model in MODELS:
                kind, terminals = MODELS[model]
                if len(actual) < len(terminals):
                    raise MeasurementError(f"{path_name}: {model} needs {len(terminals)} nodes, has {len(actual)}")
                devices.append(Device(kind, path_name, dict(zip(terminals, actual))))

    expand(top, [], {}, 0)
    if not devices:
        raise MeasurementError(f"{path}: no rated device found")
    return devices


# Waveforms

def parse_header(header, path):
    fields = {}
    variables = []
    lines = header.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            for entry in lines[index + 1:]:
                words = entry.split()
                if len(words) < 3:
                    raise MeasurementError(f"{path}: variable line '{entry.strip()}' is garbled")
                variables.append(words[1].lower())
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: header lacks the counts of variables and points") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasurementError(f"{path}: complex data, not a transient")
    if len(variables) != count:
        raise MeasurementError(f"{path}: header names {len(variables)} variables, counts {count}")
    if points < 2:
        raise MeasurementError(f"{path}: {points} points")
    return variables, points


def read_raw(path):
    """Vectors of an ngspice raw file of one real plot, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: raw file not found")
    data = path.read_bytes()

    binary = data.find(b"\nBinary:\n")
    values = data.find(b"\nValues:\n")
    if binary >= 0:
        variables, points = parse_header(data[:binary].decode("ascii", "replace"), path)
        body = data[binary + len(b"\nBinary:\n"):]
        size = 8 * len(variables) * points
        if len(body) < size:
            raise MeasurementError(f"{path}: truncated, {len(body)} of {size} data bytes")
        if body[size:].strip():
            raise MeasurementError(f"{path}: more than one plot")
        table = np.frombuffer(body[:size], dtype="<f8").reshape(points, len(variables))
    elif values >= 0:
        variables, points = parse_header(data[:values].decode("ascii", "replace"), path)
        words = data[values + len(b"\nValues:\n"):].split()
        if len(words) != points * (len(variables) + 1):
            raise MeasurementError(f"{path}: truncated, {len(words)} of {points * (len(variables) + 1)} values")
        try:
            table = np.array(words, dtype=float).reshape(points, len(variables) + 1)[:, 1:]
        except ValueError:
            raise MeasurementError(f"{path}: a value is not a number") from None
    else:
        raise MeasurementError(f"{path}: not an ngspice raw file")

    if variables[0] != "time":
        raise MeasurementError(f"{path}: first vector is {variables[0]}, not time")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: table[:, index] for index, name in enumerate(variables)}


def node_voltage(vectors, node, path):
    if node == "0":
        return np.zeros_like(vectors["time"])
    for name in (f"v({node})", node):
        if name in vectors:
            return vectors[name]
    raise MeasurementError(f"{path}: no voltage of node {node}")


# Peaks

def device_peaks(device, voltage):
    """Peak of each quantity that the device's class carries, in volts."""
    nodes = device.nodes
    if device.kind == "hbt":
        base = voltage(nodes["b"])
        collector = voltage(nodes["c"])
        emitter = voltage(nodes["e"])
        return {"vbe_reverse_v": np.max(emitter - base),
                "vcb_v": np.max(collector - base),
                "vce_v": np.max(collector - emitter)}
    if device.kind == "mim":
        return {"mim_v": np.max(np.abs(voltage(nodes["plus"]) - voltage(nodes["minus"])))}
    gate = voltage(nodes["g"])
    drain = voltage(nodes["d"])
    source = voltage(nodes["s"])
    prefix = "hv" if device.kind == "hv" else "mos"
    return {f"{prefix}_gate_v": max(np.max(np.abs(gate - source)), np.max(np.abs(gate - drain))),
            f"{prefix}_vds_v": np.max(np.abs(drain - source))}


def worst_peaks(devices, vectors, path, start=None, stop=None):
    """Worst peak of each quantity over the devices, with the device that sets it."""
    time = vectors["time"]
    lower = time[0] if start is None else start
    upper = time[-1] if stop is None else stop
    if lower < time[0] or upper > time[-1] * (1 + 1e-9) or upper <= lower:
        raise MeasurementError(f"{path}: window {lower:g} to {upper:g} s is not inside the run, 0 to {time[-1]:g} s")
    inside = (time >= lower) & (time <= upper)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"{path}: fewer than two points from {lower:g} to {upper:g} s")

    cache = {}

    def voltage(node):
        if node not in cache:
            cache[node] = node_voltage(vectors, node, path)[inside]
        return cache[node]

    missing = sorted({node for device in devices for node in device.nodes.values()
                      if node != "0" and f"v({node})" not in vectors and node not in vectors})
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise MeasurementError(f"{path}: the run did not save the nodes {shown}")

    worst = {}
    for device in devices:
        for name, value in device_peaks(device, voltage).items():
            if name not in worst or value > worst[name][0]:
                worst[name] = (float(value), device.name)
    return worst


def stress_ratio(worst):
    """Worst peak over its rating, over the rated quantities present."""
    ratios = [worst[name][0] / rating for name, _, rating in QUANTITIES if rating and name in worst]
    if not ratios:
        raise MeasurementError("no rated quantity")
    return max(ratios)


def survival_level(levels, ratios):
    """Greatest level up to which every level's stress ratio is at most 1.

    The levels are taken in rising order. When even the lowest fails, the
    lowest less 5 is returned, a level below the range run.
    """
    passed = None
    for level, ratio in sorted(zip(levels, ratios)):
        if ratio > 1:
            break
        passed = level
    return min(levels) - 5 if passed is None else passed


# Bench

def measure_run(run_dir, raws, stop, windows=(), survival=None, netlist="run.sp"):
    """Figures of a stress bench: raws and windows are lists of (label, ...)."""
    run_dir = Path(run_dir)
    devices = flatten(run_dir / netlist)
    figures = {}
    notes = []
    overall = {}
    spans = list(windows) or [("", None, None)]

    for raw_label, file_name in raws:
        path = run_dir / file_name
        vectors = read_raw(path)
        reached = vectors["time"][-1]
        if reached < stop * (1 - 1e-9):
            raise MeasurementError(f"{path}: the run stopped at {reached:g} s, before its stop time {stop:g} s")

        for window_label, start, end in spans:
            worst = worst_peaks(devices, vectors, path, start, end)
            label = "_".join(part for part in (raw_label, window_label) if part)
            prefix = f"{label}_" if label else ""
            if label:
                figures[f"{prefix}stress_ratio"] = stress_ratio(worst)
                for name, _, _ in QUANTITIES:
                    if name in worst:
                        figures[f"{prefix}{name}"] = worst[name][0]
            for name, (value, device) in worst.items():
                if name not in overall or value > overall[name][0]:
                    overall[name] = (value, device, label)

    if survival:
        for raw_label, _ in raws:
            labels = ["_".join(part for part in (raw_label, window) if part) for window, _ in survival]
            ratios = [figures[f"{label}_stress_ratio"] for label in labels]
            prefix = f"{raw_label}_" if raw_label else ""
            figures[f"{prefix}survival_dbm"] = survival_level([level for _, level in survival], ratios)
        figures["survival_dbm"] = min(figures[f"{raw}_survival_dbm" if raw else "survival_dbm"] for raw, _ in raws)

    figures["stress_ratio"] = stress_ratio(overall)
    for name, _, _ in QUANTITIES:
        if name in overall:
            value, device, label = overall[name]
            figures[name] = value
            where = f" ({label})" if label else ""
            notes.append(f"worst {DESCRIPTIONS[name]}: {value:.4g} V in {device}{where}")
    counts = {kind: sum(device.kind == kind for device in devices) for kind in ("hbt", "mim", "mos", "hv")}
    notes.append("rated devices: " + ", ".join(f"{count} {kind}" for kind, count in counts.items()))
    return figures, notes
