"""Two-channel figures from four-port S parameters."""

from pathlib import Path

import numpy as np

from .band import (PASS_FREQUENCY, VARIANTS, WORSE, band_mask, chain_figures, decibels, delta, ground_tolerance,
                   henries, rollett_k, value_at, worst_of)
from .errors import MeasurementError
from .table import parse_table, read_text

PORTS = 4

# Ports of each channel, zero-based: RFIN1, RFOUT1, RFIN2, RFOUT2
CHANNELS = {1: (0, 1), 2: (2, 3)}

ISOLATION_HENRIES = ("0.05p", "0.1p", "0.5p", "1p")
EVEN_HENRIES = ("0.25p", "0.5p", "1p", "2p")
MODES = ("high", "low")
FEEDS = ("lsup0", "lsup100p", "lsup1n")
RUNS = tuple((variant, feed) for variant in VARIANTS for feed in FEEDS)


class Network:
    """S parameters on a frequency grid, shaped like scikit-rf's (points, ports, ports)."""

    def __init__(self, frequency, s):
        self.f = frequency
        self.s = s


def column(i, j):
    return f"s_{i + 1}_{j + 1}"


def read_four_port(path):
    """Four-port S parameters from a wrdata table of every complex s_i_j."""
    path = Path(path)
    names = [column(i, j) for i in range(PORTS) for j in range(PORTS)]
    text_columns = read_header(path)

    # Each complex vector takes two columns of one name, real then imaginary
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if text_columns != expected:
        raise MeasurementError(f"{path}: columns {text_columns}, expected frequency and each s_i_j as real, imaginary")
    unique = [f"c{index}" for index in range(len(expected))]
    table = read_table_renamed(path, unique)

    frequency = table["c0"]
    s = np.zeros((len(frequency), PORTS, PORTS), dtype=complex)
    for index, name in enumerate(names):
        i, j = int(name.split("_")[1]) - 1, int(name.split("_")[2]) - 1
        s[:, i, j] = table[f"c{1 + 2 * index}"] + 1j * table[f"c{2 + 2 * index}"]
    return Network(frequency, s)


def read_header(path):
    text = read_text(path)
    for line in text.splitlines():
        if line.strip():
            return line.split()
    raise MeasurementError(f"{path}: file is empty")


def read_table_renamed(path, unique):
    """read_table with the header's names replaced, since a complex vector names two columns alike."""
    lines = read_text(path).splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if line.strip())
    text = "".join(lines[:first]) + " ".join(unique) + "\n" + "".join(lines[first + 1:])
    return parse_table(text, path, unique)


def channel(network, number):
    """Two-port of one channel, the other channel's ports terminated in 50 ohm."""
    ports = list(CHANNELS[number])
    return Network(network.f, network.s[:, ports][:, :, ports])


def even_mode(network):
    """Two-port of both inputs driven in phase into both outputs in phase."""
    inputs = [CHANNELS[1][0], CHANNELS[2][0]]
    outputs = [CHANNELS[1][1], CHANNELS[2][1]]
    s = np.zeros((len(network.f), 2, 2), dtype=complex)
    for row, row_ports in enumerate((inputs, outputs)):
        for col, col_ports in enumerate((inputs, outputs)):
            s[:, row, col] = sum(network.s[:, i, j] for i in row_ports for j in col_ports) / 2
    return Network(network.f, s)


def isolation_db(network, label):
    """Least over the band of the weaker channel's S21 less the stronger cross transmission."""
    band = band_mask(network.f, label)
    gain = np.minimum(decibels(network.s[:, 1, 0]), decibels(network.s[:, 3, 2]))
    cross = np.maximum(decibels(network.s[:, 3, 0]), decibels(network.s[:, 1, 2]))
    return float(np.min((gain - cross)[band]))


def gain_at(network, number, label):
    ports = CHANNELS[number]
    transmission = network.s[:, ports[1], ports[0]]
    gain = value_at(network.f, decibels(transmission), PASS_FREQUENCY, label)
    phase = value_at(network.f, np.unwrap(np.angle(transmission)), PASS_FREQUENCY, label)
    return gain, phase


def match_figures(network, label):
    """Gain and phase difference of the two channels at 79 GHz, the phase also signed as channel 1 less channel 2."""
    gain_1, phase_1 = gain_at(network, 1, label)
    gain_2, phase_2 = gain_at(network, 2, label)
    difference = np.degrees(phase_1 - phase_2)
    difference = (difference + 180) % 360 - 180
    return {
        "gain_match_db": abs(gain_1 - gain_2),
        "phase_match_deg": abs(float(difference)),
        "phase_difference_deg": float(difference),
        "s21_ch1_db_79": gain_1,
        "s21_ch2_db_79": gain_2,
    }


def stability(network, label):
    return {
        "k_min": float(np.min(rollett_k(network.s, label))),
        "delta_max": float(np.max(np.abs(delta(network.s)))),
        "s11_max_db": float(np.max(decibels(network.s[:, 0, 0])[band_mask(network.f, label)])),
    }


def label_of(inductance):
    return inductance[:-1].replace(".", "p")


def read_runs(run_dir, names):
    paths = {key: run_dir / name for key, name in names.items()}
    missing = [path.name for path in paths.values() if not path.is_file()]
    if missing:
        raise MeasurementError(f"{run_dir}: missing {', '.join(missing)}")
    return paths, {key: read_four_port(path) for key, path in paths.items()}


def measure_run(run_dir):
    """Figures of the two-channel sp bench, each the worse channel and coil."""
    run_dir = Path(run_dir)
    names = {(variant, feed, mode): f"rx2_{variant}_{feed}_{mode}.txt"
             for variant, feed in RUNS for mode in MODES}
    paths, networks = read_runs(run_dir, names)

    # Judge each channel's own two-port in high gain
    figures = {}
    runs = []
    for variant, feed in RUNS:
        network = networks[variant, feed, "high"]
        for number in CHANNELS:
            label = f"{paths[variant, feed, 'high'].name} channel {number}"
            values = chain_figures(channel(network, number), label)
            runs.append(values)
            figures.update({f"ch{number}_{name}_{variant}_{feed}": value for name, value in values.items()})
    figures.update(worst_of(runs, WORSE))

    # Take the step of each channel at 79 GHz
    steps = []
    for variant, feed in RUNS:
        for number in CHANNELS:
            label = f"{paths[variant, feed, 'low'].name} channel {number}"
            high, _ = gain_at(networks[variant, feed, "high"], number, label)
            low, _ = gain_at(networks[variant, feed, "low"], number, label)
            steps.append(high - low)
    figures["gain_step_db"] = min(steps)

    # Measure isolation and nominal match on the ideal ground
    highs = [(networks[variant, feed, "high"], paths[variant, feed, "high"].name) for variant, feed in RUNS]
    figures["isolation_db"] = min(isolation_db(network, label) for network, label in highs)
    matches = [match_figures(network, label) for network, label in highs]
    figures["gain_match_db"] = max(match["gain_match_db"] for match in matches)
    figures["phase_match_deg"] = max(match["phase_match_deg"] for match in matches)

    # Print isolation over a common ground, fixed coil
    ground_names = {inductance: f"rx2_fixed_lg{inductance}_high.txt" for inductance in ISOLATION_HENRIES}
    ground_paths, ground = read_runs(run_dir, ground_names)
    for inductance in ISOLATION_HENRIES:
        figures[f"isolation_lg{label_of(inductance)}ph_db"] = isolation_db(ground[inductance],
                                                                             ground_paths[inductance].name)

    # Judge the even mode over a common ground, worse coil
    even_names = {(variant, inductance): f"rx2_{variant}_lg{inductance}_high.txt"
                  for variant in VARIANTS for inductance in EVEN_HENRIES}
    even_paths, even = read_runs(run_dir, even_names)
    by_henries = {}
    for inductance in EVEN_HENRIES:
        values = [stability(even_mode(even[variant, inductance]), even_paths[variant, inductance].name)
                  for variant in VARIANTS]
        worst = {"k_min": min(v["k_min"] for v in values), "delta_max": max(v["delta_max"] for v in values),
                 "s11_max_db": max(v["s11_max_db"] for v in values)}
        by_henries[henries(inductance)] = worst
        figures[f"even_k_min_{label_of(inductance)}ph"] = worst["k_min"]
        figures[f"even_s11_max_db_{label_of(inductance)}ph"] = worst["s11_max_db"]
    ideal = [stability(even_mode(network), label) for network, label in highs]
    figures["even_k_min"] = min(v["k_min"] for v in ideal)
    figures["even_ground_tolerance_ph"] = ground_tolerance(by_henries) * 1e12
    return figures


def measure_match(run_dir):
    """Figures of the match bench from match.txt."""
    path = Path(run_dir) / "match.txt"
    header = read_header(path)
    expected = ["frequency", "s_2_1", "s_2_1", "s_4_3", "s_4_3"]
    if header != expected:
        raise MeasurementError(f"{path}: columns {header}, expected {expected}")
    data = read_table_renamed(path, [f"c{index}" for index in range(5)])
    frequency = data["c0"]
    s = np.zeros((len(frequency), PORTS, PORTS), dtype=complex)
    s[:, 1, 0] = data["c1"] + 1j * data["c2"]
    s[:, 3, 2] = data["c3"] + 1j * data["c4"]
    return match_figures(Network(frequency, s), path.name)
