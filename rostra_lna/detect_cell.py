"""Trip level of the overload detector cell alone."""

from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .table import read_table

SOURCE_OHMS = 50.0

# The bench holds each level for about 2 ns, so SAT is judged over the last
# 0.2 ns of each hold.
JUDGED_SECONDS = 0.2e-9

# Files of the cell bench and the figure each gives
MODES = {"detect_high.txt": "cell_trip_dbm", "detect_low.txt": "cell_trip_low_dbm"}


def available_dbm(emf):
    """Available power in dBm of a sine of peak EMF behind the source resistance."""
    return 10 * np.log10(np.asarray(emf) ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def holds(time, envelope):
    """(start, stop, EMF) of each level, where the envelope is flat."""
    flat = np.isclose(np.diff(envelope), 0, rtol=0, atol=1e-9 * max(np.max(np.abs(envelope)), 1e-12))
    spans, start = [], None
    for index, still in enumerate(flat):
        if still and start is None:
            start = index
        if not still and start is not None:
            spans.append((start, index))
            start = None
    if start is not None:
        spans.append((start, len(flat)))
    return [(time[a], time[b], envelope[b]) for a, b in spans if time[b] - time[a] > 2 * JUDGED_SECONDS and envelope[b] > 0]


def trip_dbm(path):
    """Interpolated level at which SAT rises, from one mode's file."""
    table = read_table(path, ["time", "emf", "sat", "vcc"])
    time, envelope, sat = table["time"], table["emf"], table["sat"] / table["vcc"]

    # Judge SAT at the end of each level
    levels = holds(time, envelope)
    if len(levels) < 2:
        raise MeasurementError(f"{path}: fewer than two levels held in the envelope")
    dbm = available_dbm([emf for _, _, emf in levels])
    if np.any(np.diff(dbm) <= 0):
        raise MeasurementError(f"{path}: the levels do not rise step by step")
    ends = np.array([np.mean(sat[(time > stop - JUDGED_SECONDS) & (time <= stop)]) for _, stop, _ in levels])

    # SAT rises where it crosses half its own supply
    half = 0.5
    if ends[0] >= half:
        raise MeasurementError(f"{path}: SAT is already high at the lowest level, {round(dbm[0], 2) + 0:.2f} dBm")
    above = np.flatnonzero(ends >= half)
    if not above.size:
        raise MeasurementError(f"{path}: SAT stays low up to the highest level, {round(dbm[-1], 2) + 0:.2f} dBm")
    high = above[0]
    low = high - 1
    share = (half - ends[low]) / (ends[high] - ends[low])
    return float(dbm[low] + share * (dbm[high] - dbm[low]))


def measure_run(run_dir):
    """Trip level in each gain mode of the cell bench."""
    return {figure: trip_dbm(Path(run_dir) / name) for name, figure in MODES.items()}
