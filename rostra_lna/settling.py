"""Wake-up settling."""

from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .table import read_table

BAND = 0.02
CHARGE_LEVEL = 0.98
MINIMUM_RUN = 200e-9
CURRENTS = ("ic1", "ic2", "ic3", "ic4")


def first_rise(time, signal, level, after):
    """First time at or after `after` that the signal reaches the level."""
    reached = np.flatnonzero((signal >= level) & (time >= after))
    if reached.size == 0:
        raise MeasurementError(f"never reaches {level:.6g} after {after * 1e9:.6g} ns")

    index = reached[0]
    if index == 0:
        return time[0]
    if signal[index - 1] >= level:
        return after
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return max(time[index - 1] + fraction * (time[index] - time[index - 1]), after)


def enable_edge(time, enable):
    level = np.max(enable) / 2
    if level <= 0:
        raise MeasurementError("enable never goes high")
    if enable[0] >= level:
        raise MeasurementError("enable is already high at the first sample, no rising edge")
    return first_rise(time, enable, level, time[0])


def last_exit(time, signal, final, band, after):
    """Time the signal last leaves the band |x - final| <= band |final|."""
    width = band * abs(final)
    if width == 0:
        raise MeasurementError("final value is zero, the settling band is empty")

    error = signal - final
    outside = np.abs(error) > width
    if outside[-1]:
        raise MeasurementError(
            f"run too short or current not settled: last sample {signal[-1]:.6g}, final {final:.6g}"
        )
    indices = np.flatnonzero(outside)
    if indices.size == 0:
        return after

    # Interpolate to the band edge crossed after the last sample outside
    index = indices[-1]
    edge = final + np.sign(error[index]) * width
    fraction = (edge - signal[index]) / (signal[index + 1] - signal[index])
    crossing = time[index] + fraction * (time[index + 1] - time[index])
    return max(crossing, after)


def settling_time(time, signals, finals, band, after, names=None):
    """Longest time from `after` until every signal stays in its band."""
    names = names or [f"signal {number}" for number in range(len(signals))]
    exits = []
    for name, signal, final in zip(names, signals, finals, strict=True):
        try:
            exits.append(last_exit(time, signal, final, band, after))
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None
    return max(exits) - after


def measure_run(run_dir):
    """Figures of the wakeup bench from wake.txt.

    The first sample is the chain's own awake operating point, which gives
    each final value. The chain must then be powered down at the enable edge.
    """
    path = Path(run_dir) / "wake.txt"
    table = read_table(path, ["time", "en", *CURRENTS, "vm"])
    time = table["time"]
    if time[0] != 0:
        raise MeasurementError(f"{path}: first sample at {time[0]:.6g} s, not the operating point at 0 s")

    # Find the enable edge and check the run length
    try:
        enabled = enable_edge(time, table["en"])
    except MeasurementError as error:
        raise MeasurementError(f"{path}: en: {error}") from None
    if time[-1] - enabled < MINIMUM_RUN:
        raise MeasurementError(
            f"{path}: run ends {(time[-1] - enabled) * 1e9:.4g} ns after the enable edge, "
            f"needs {MINIMUM_RUN * 1e9:g} ns"
        )

    # Check the chain was asleep when enabled
    final_currents = [float(table[name][0]) for name in CURRENTS]
    for name, final in zip(CURRENTS, final_currents):
        asleep = float(np.interp(enabled, time, table[name]))
        if abs(asleep) > BAND * abs(final):
            raise MeasurementError(
                f"{path}: {name} is {asleep:.6g} at the enable edge, not powered down (final {final:.6g})"
            )

    # Measure settling of the collector currents
    try:
        wake = settling_time(time, [table[name] for name in CURRENTS], final_currents, BAND, enabled, CURRENTS)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None

    # Measure charging of the master node
    master = float(table["vm"][0])
    try:
        if master <= 0:
            raise MeasurementError(f"awake master node at {master:.6g} V")
        charged = first_rise(time, table["vm"] / master, CHARGE_LEVEL, enabled)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: vm against {CHARGE_LEVEL:.0%} of its awake value: {error}") from None

    figures = {"wake_ns": wake * 1e9, "charge_ns": (charged - enabled) * 1e9}
    for number, current in enumerate(final_currents, start=1):
        figures[f"ic{number}_ma"] = current * 1e3
    return figures
