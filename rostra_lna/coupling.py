"""Coupling between the two channels' cores."""

from pathlib import Path

import numpy as np

from .band import PASS_FREQUENCY
from .errors import MeasurementError
from .fourport import read_header, read_table_renamed

FREQUENCY_TOLERANCE = 1e-6

# Each driven stage-4 collector, its file, and the other channel's bases
DRIVES = {
    "C4_1": ("coupling_c4_1.txt", ("B1_2", "B2_2", "B3_2", "B4_2")),
    "C4_2": ("coupling_c4_2.txt", ("B1_1", "B2_1", "B3_1", "B4_1")),
}


def vector_name(load):
    return f"t_{load.lower()}"


def figure_name(source, load):
    return f"coupling_db_{source.lower()}_{load.lower()}"


def read_transmissions(path, loads):
    """Frequency and the complex transmission to each load from a wrdata table (wr_singlescale, wr_vecnames)."""
    vectors = [vector_name(load) for load in loads]
    header = read_header(path)
    expected = ["frequency"] + [name for name in vectors for _ in range(2)]
    if header != expected:
        raise MeasurementError(f"{path}: columns {header}, expected frequency and each of {vectors} "
                               "as real, imaginary")
    data = read_table_renamed(path, [f"c{index}" for index in range(len(expected))])
    transmissions = {load: data[f"c{1 + 2 * index}"] + 1j * data[f"c{2 + 2 * index}"]
                     for index, load in enumerate(loads)}
    return data["c0"], transmissions


def pair_figures(source, frequency, transmissions, label, target=PASS_FREQUENCY):
    """Transmission from the source to each load in dB at the target frequency, read on a sweep point."""
    offset = np.abs(frequency / target - 1)
    row = int(np.argmin(offset))
    if offset[row] > FREQUENCY_TOLERANCE:
        raise MeasurementError(f"{label}: no point at {target / 1e9:g} GHz")

    figures = {}
    for load, values in transmissions.items():
        magnitude = abs(values[row])
        if magnitude == 0:
            raise MeasurementError(f"{label}: the transmission from {source} to {load} is exactly zero, "
                                   "so the pins are not joined to the bench")
        figures[(source, load)] = float(20 * np.log10(magnitude))
    return figures


def worst_pair(figures):
    """The pair with the strongest transmission, and its figure."""
    pair = max(figures, key=figures.get)
    return pair, figures[pair]


def measure_run(run_dir):
    """Figures of the core2_coupling bench and its worst pair."""
    by_pair = {}
    for source, (name, loads) in DRIVES.items():
        path = Path(run_dir) / name
        frequency, transmissions = read_transmissions(path, loads)
        by_pair.update(pair_figures(source, frequency, transmissions, path.name))
    pair, worst = worst_pair(by_pair)

    figures = {"coupling_db": worst}
    figures.update({figure_name(*key): value for key, value in by_pair.items()})
    return figures, pair
