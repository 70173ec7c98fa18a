"""Tone fit, spurs and compression."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from .errors import MeasurementError
from .table import read_table

POINTS_PER_PERIOD = 64
SPUR_GUARD = 2e9
PORT_OHMS = 50.0
COMPRESSION_DB = 1.0
LEVEL_TOLERANCE_DB = 0.1

# Allow for rounding when counting whole periods
PERIOD_SLACK = 1e-9


@dataclass
class Tone:
    offset: float
    amplitude: float
    phase: float

    def at(self, time, frequency):
        return self.offset + self.amplitude * np.cos(2 * np.pi * frequency * time + self.phase)


def whole_periods(time, frequency, start=None, stop=None):
    """Start of the window and the number of whole periods inside it."""
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start * 1e9:.6g} to {stop * 1e9:.6g} ns is not inside the run "
            f"({time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns)"
        )
    periods = int(np.floor((stop - start) * frequency + PERIOD_SLACK))
    if periods < 1:
        raise MeasurementError(f"window holds no whole period of {frequency / 1e9:g} GHz")
    return start, periods


def resample(time, signal, frequency, start, periods):
    """Uniform samples over whole periods, linear between the simulator's points."""
    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) / (POINTS_PER_PERIOD * frequency)
    return grid, np.interp(grid, time, signal)


def fit_tone(grid, signal, frequency):
    """Least-squares fit of a + b cos(wt) + c sin(wt)."""
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), np.cos(angle), np.sin(angle)])
    (offset, in_phase, quadrature), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return Tone(float(offset), float(np.hypot(in_phase, quadrature)), float(np.arctan2(-quadrature, in_phase)))


def gain_db(source, output):
    """Transducer gain from the source EMF and the load voltage amplitudes."""
    if source.amplitude <= 0:
        raise MeasurementError("source amplitude is zero")
    if output.amplitude <= 0:
        raise MeasurementError("output amplitude is zero")
    return 20 * np.log10(output.amplitude / (source.amplitude / 2))


def available_dbm(source):
    watts = (source.amplitude / 2) ** 2 / (2 * PORT_OHMS)
    return 10 * np.log10(watts / 1e-3)


def largest_spur(grid, signal, frequency, tone):
    """Frequency and amplitude of the largest line away from DC and the tone."""
    residual = signal - tone.at(grid, frequency)
    step = grid[1] - grid[0]
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(grid)) / len(grid))
    spectrum = np.abs(np.fft.rfft(residual * hann))
    bins = np.fft.rfftfreq(len(grid), step)
    allowed = np.flatnonzero((bins > 0) & (np.abs(bins - frequency) > SPUR_GUARD))
    if allowed.size == 0:
        raise MeasurementError("window too short to resolve any line outside the tone guard")
    peak = bins[allowed[np.argmax(spectrum[allowed])]]

    # Search about the peak bin, clear of DC and of the guard band
    spacing = bins[1]
    low, high = max(peak - spacing, spacing / 2), peak + spacing
    if peak < frequency:
        high = min(high, frequency - SPUR_GUARD)
    else:
        low = max(low, frequency + SPUR_GUARD)

    # Scan before refining, because a wider search can land on a sidelobe
    def amplitude(trial):
        return fit_tone(grid, residual, trial).amplitude

    trials = np.linspace(low, high, 21)
    best = trials[np.argmax([amplitude(trial) for trial in trials])]
    width = trials[1] - trials[0]
    result = minimize_scalar(
        lambda trial: -amplitude(trial),
        bounds=(max(best - width, low), min(best + width, high)),
        method="bounded",
        options={"xatol": spacing * 1e-4},
    )
    return float(result.x), amplitude(result.x)


def fit_file(path, frequency, start, stop):
    table = read_table(path, ["time", "vsrc", "vout"])
    time = table["time"]
    try:
        start, periods = whole_periods(time, frequency, start, stop)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None

    grid, source = resample(time, table["vsrc"], frequency, start, periods)
    _, output = resample(time, table["vout"], frequency, start, periods)
    return grid, output, fit_tone(grid, source, frequency), fit_tone(grid, output, frequency)


def measure_function(run_dir, frequency, start=None, stop=None, name="func.txt"):
    """Figures of the function bench from func.txt, or the named file."""
    path = Path(run_dir) / name
    grid, output, source_tone, output_tone = fit_file(path, frequency, start, stop)

    try:
        gain = gain_db(source_tone, output_tone)
        spur_frequency, spur_amplitude = largest_spur(grid, output, frequency, output_tone)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None

    return {
        "gain_db": gain,
        "spur_dbc": 20 * np.log10(spur_amplitude / output_tone.amplitude),
        "spur_ghz": spur_frequency / 1e9,
    }


def compression_point(input_dbm, gains_db, drop=COMPRESSION_DB):
    """Input level where the gain falls `drop` dB below the gain at the lowest level."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    loss = gains_db[0] - np.asarray(gains_db, dtype=float)
    reached = np.flatnonzero(loss >= drop)
    if reached.size == 0:
        raise MeasurementError(
            f"gain never falls {drop:g} dB within the sweep, largest drop {np.max(loss):.3g} dB"
        )
    index = reached[0]
    fraction = (drop - loss[index - 1]) / (loss[index] - loss[index - 1])
    return float(input_dbm[index - 1] + fraction * (input_dbm[index] - input_dbm[index - 1]))


def level_files(run_dir):
    run_dir = Path(run_dir)
    found = {}
    for path in run_dir.glob("p1db_*.txt"):
        match = re.fullmatch(r"p1db_(\d+)\.txt", path.name)
        if not match:
            raise MeasurementError(f"{path}: not a level file name (p1db_N.txt)")
        found[int(match.group(1))] = path
    if len(found) < 2:
        raise MeasurementError(f"{run_dir}: needs at least 2 level files p1db_0.txt, p1db_1.txt, ...")
    gaps = sorted(set(range(max(found) + 1)) - set(found))
    if gaps:
        raise MeasurementError(f"{run_dir}: missing level files {[f'p1db_{index}.txt' for index in gaps]}")
    return [found[index] for index in sorted(found)]


def measure_p1db(run_dir, frequency, start=None, stop=None, input_dbm=None):
    """Figures of the p1db bench from p1db_0.txt onwards."""
    paths = level_files(run_dir)

    # Fit every level
    levels, gains = [], []
    for path in paths:
        _, _, source_tone, output_tone = fit_file(path, frequency, start, stop)
        try:
            gains.append(gain_db(source_tone, output_tone))
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None
        levels.append(available_dbm(source_tone))

    # Check the levels against the list given
    if input_dbm is not None:
        if len(input_dbm) != len(paths):
            raise MeasurementError(f"{len(input_dbm)} input levels given for {len(paths)} files")
        for path, measured, given in zip(paths, levels, input_dbm):
            if abs(measured - given) > LEVEL_TOLERANCE_DB:
                raise MeasurementError(f"{path}: available input {measured:.3f} dBm, the list gives {given:g} dBm")
    for path, previous, level in zip(paths[1:], levels, levels[1:]):
        if level <= previous:
            raise MeasurementError(f"{path}: input level {level:.3f} dBm does not rise from {previous:.3f} dBm")

    figures = {"ip1db_dbm": compression_point(levels, gains)}
    for index, (level, gain) in enumerate(zip(levels, gains)):
        figures[f"pin_dbm_{index}"] = level
        figures[f"gain_db_{index}"] = gain
    return figures
