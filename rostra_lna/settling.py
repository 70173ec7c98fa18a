"""Wake-up settling."""

from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .table import read_table
from .tone import fit_tone, resample

BAND = 0.02
CHARGE_LEVEL = 0.98
MINIMUM_RUN = 200e-9
CURRENTS = ("ic1", "ic2", "ic3", "ic4")

# Output tone of the low-gain wake-up
TONE_FREQUENCY = 79e9
TONE_BAND_DB = 0.5
TONE_PERIODS = 40            # about 0.5 ns a window
TONE_SETTLED = 10e-9         # settled amplitude from the tone's last 10 ns
TONE_MINIMUM = 100e-9        # settled window starts this long after the enable edge
TONE_DRIFT_DB = 0.1          # greatest spread allowed inside the settled window
SWITCH_PERIODS = 8           # about 0.1 ns a window across a GS edge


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


def tone_envelope(time, signal, frequency, start, stop, periods=TONE_PERIODS):
    """Window ends and fitted tone amplitudes over whole windows from start to stop."""
    width = periods / frequency
    count = int(np.floor((stop - start) / width + 1e-9))
    if count < 1:
        raise MeasurementError(f"no whole window of {periods} periods between {start * 1e9:.6g} and {stop * 1e9:.6g} ns")
    ends, amplitudes = [], []
    for index in range(count):
        begin = start + index * width
        grid, samples = resample(time, signal, frequency, begin, periods)
        ends.append(begin + width)
        amplitudes.append(fit_tone(grid, samples, frequency).amplitude)
    return np.array(ends), np.array(amplitudes)


def envelope_settling(time, signal, start, settled_from, stop, periods, frequency=TONE_FREQUENCY):
    """Time from start until the tone's amplitude stays within TONE_BAND_DB of its mean from settled_from to stop.

    A tone that moves more than TONE_DRIFT_DB inside that settled window fails.
    """
    ends, amplitudes = tone_envelope(time, signal, frequency, start, stop, periods)
    window = ends > settled_from
    if not np.any(window):
        raise MeasurementError("no whole window in the settled span")
    settled = float(np.mean(amplitudes[window]))
    if settled <= 0:
        raise MeasurementError("settled tone amplitude is zero")
    error_db = np.abs(20 * np.log10(np.maximum(amplitudes, 1e-30) / settled))
    drift = float(np.max(error_db[window]))
    if drift > TONE_DRIFT_DB:
        raise MeasurementError(
            f"tone not settled: it moves {drift:.3g} dB inside its last {(stop - settled_from) * 1e9:.3g} ns"
        )
    outside = np.flatnonzero(error_db > TONE_BAND_DB)
    return (ends[outside[-1]] - start if outside.size else 0.0), settled


def tone_settling(time, signal, enabled, stop, frequency=TONE_FREQUENCY):
    """Time from the enable edge until the tone's amplitude stays within TONE_BAND_DB of its settled value.

    The settled value is the mean amplitude over the tone's last TONE_SETTLED,
    which must start at least TONE_MINIMUM after the enable edge.
    """
    if stop > time[-1]:
        raise MeasurementError(f"tone stops at {stop * 1e9:.6g} ns, after the run's end")
    if stop - TONE_SETTLED - enabled < TONE_MINIMUM:
        raise MeasurementError(
            f"tone stops {(stop - enabled) * 1e9:.4g} ns after the enable edge, "
            f"needs {(TONE_MINIMUM + TONE_SETTLED) * 1e9:g} ns"
        )
    return envelope_settling(time, signal, enabled, stop - TONE_SETTLED, stop, TONE_PERIODS, frequency)


def measure_tone(run_dir, stop):
    """Tone settling of the low-gain wakeup bench from tone.txt."""
    path = Path(run_dir) / "tone.txt"
    table = read_table(path, ["time", "en", "vout"])
    try:
        enabled = enable_edge(table["time"], table["en"])
        settle, amplitude = tone_settling(table["time"], table["vout"], enabled, stop)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return {"tone_wake_ns": settle * 1e9, "tone_settled_mv": amplitude * 1e3}


def period_average(time, signal, period):
    """Mean over the period that ends at each sample, from the trapezoidal integral.

    Samples less than one period into the run keep their own value. For one
    period after a tone stops, the mean still holds part of a period of it,
    at most its amplitude over pi.
    """
    integral = np.concatenate([[0.0], np.cumsum((signal[1:] + signal[:-1]) / 2 * np.diff(time))])
    averaged = signal.astype(float).copy()
    late = time >= time[0] + period
    averaged[late] = (integral[late] - np.interp(time[late] - period, time, integral)) / period
    return averaged


def measure_run(run_dir, average_period=None, currents=CURRENTS, masters=("vm",)):
    """Figures of the wakeup bench from wake.txt.

    The first sample is the chain's own awake operating point, which gives
    each final value. The chain must then be powered down at the enable edge.
    With average_period, each current after the first sample is first
    averaged over that period, so that a tone's own collector current is not
    taken for an unsettled bias. currents names the collector currents and
    masters the master nodes, one for each channel.
    """
    path = Path(run_dir) / "wake.txt"
    table = read_table(path, ["time", "en", *currents, *masters])
    time = table["time"]
    if time[0] != 0:
        raise MeasurementError(f"{path}: first sample at {time[0]:.6g} s, not the operating point at 0 s")
    if average_period is not None:
        for name in currents:
            table[name] = np.concatenate([table[name][:1], period_average(time[1:], table[name][1:], average_period)])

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
    final_currents = [float(table[name][0]) for name in currents]
    for name, final in zip(currents, final_currents):
        asleep = float(np.interp(enabled, time, table[name]))
        if abs(asleep) > BAND * abs(final):
            raise MeasurementError(
                f"{path}: {name} is {asleep:.6g} at the enable edge, not powered down (final {final:.6g})"
            )

    # Measure settling of the collector currents
    try:
        wake = settling_time(time, [table[name] for name in currents], final_currents, BAND, enabled, currents)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None

    # Measure charging of each master node
    charges = []
    for name in masters:
        master = float(table[name][0])
        try:
            if master <= 0:
                raise MeasurementError(f"awake master node at {master:.6g} V")
            charges.append(first_rise(time, table[name] / master, CHARGE_LEVEL, enabled) - enabled)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {name} against {CHARGE_LEVEL:.0%} of its awake value: {error}") from None

    figures = {"wake_ns": wake * 1e9, "charge_ns": max(charges) * 1e9}
    for name, current in zip(currents, final_currents):
        figures[f"{name}_ma"] = current * 1e3
    return figures


def measure_switch(run_dir, settled_span=1e-9):
    """Switching time of the gain step in both directions from switch.txt.

    GS must rise once and fall once. Each direction settles to the tone's
    mean amplitude over the settled_span before the next edge or the run's end.
    The span before the fall ends where GS starts to fall (below 95 % of its
    high level), since the switches begin to open before GS is at half.
    """
    path = Path(run_dir) / "switch.txt"
    table = read_table(path, ["time", "gs", "vout"])
    time, gs = table["time"], table["gs"]
    half = np.max(gs) / 2
    if half <= 0:
        raise MeasurementError(f"{path}: GS never rises")
    high = gs > half
    changes = np.flatnonzero(np.diff(high.astype(int)))
    if len(changes) != 2 or high[0] or not high[changes[0] + 1]:
        raise MeasurementError(f"{path}: GS must rise once and then fall once, it changes {len(changes)} times")
    rise, fall = (time[index] + (half - gs[index]) / (gs[index + 1] - gs[index]) * (time[index + 1] - time[index])
                  for index in changes)
    high_level = np.max(gs[changes[0] + 1:changes[1] + 1])
    leaving = np.flatnonzero(gs[:changes[1] + 1] >= 0.95 * high_level)
    fall_start = time[leaving[-1]]
    if fall_start - settled_span <= rise:
        raise MeasurementError(f"{path}: GS is high for less than {settled_span * 1e9:g} ns")
    try:
        on, low_amplitude = envelope_settling(time, table["vout"], rise, fall_start - settled_span, fall_start,
                                              SWITCH_PERIODS)
        off, high_amplitude = envelope_settling(time, table["vout"], fall, time[-1] - settled_span, time[-1],
                                                SWITCH_PERIODS)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return {
        "gs_switch_ns": max(on, off) * 1e9,
        "gs_on_ns": on * 1e9,
        "gs_off_ns": off * 1e9,
        "gs_step_db": 20 * np.log10(high_amplitude / low_amplitude),
    }
