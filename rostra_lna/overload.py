"""Overload recovery."""

from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .settling import (BAND, TONE_DRIFT_DB, TONE_FREQUENCY, TONE_PERIODS, period_average, settling_time,
                       tone_envelope)
from .stress import read_raw

TONE_BAND_DB = 1.0
CURRENTS = ("ic1", "ic2", "ic3", "ic4")


def settled_state(time, tone, currents, start, stop, frequency=TONE_FREQUENCY):
    """Tone amplitude and mean collector currents over the quiet span from start to stop.

    currents are already averaged over the tone's period. A tone that moves
    more than TONE_DRIFT_DB inside the span fails.
    """
    ends, amplitudes = tone_envelope(time, tone, frequency, start, stop, TONE_PERIODS)
    settled = float(np.mean(amplitudes))
    if settled <= 0:
        raise MeasurementError("settled tone amplitude is zero")
    drift = float(np.max(np.abs(20 * np.log10(np.maximum(amplitudes, 1e-30) / settled))))
    if drift > TONE_DRIFT_DB:
        raise MeasurementError(
            f"tone not settled before the first burst: it moves {drift:.3g} dB from "
            f"{start * 1e9:.4g} to {stop * 1e9:.4g} ns"
        )

    quiet = (time >= start) & (time <= stop)
    finals = [float(np.mean(current[quiet])) for current in currents]
    return settled, finals


def tone_recovery(time, tone, settled, end, until, frequency=TONE_FREQUENCY):
    """Time from end until the tone's amplitude last leaves TONE_BAND_DB of settled, judged up to until."""
    ends, amplitudes = tone_envelope(time, tone, frequency, end, until, TONE_PERIODS)
    error_db = np.abs(20 * np.log10(np.maximum(amplitudes, 1e-30) / settled))
    if error_db[-1] > TONE_BAND_DB:
        raise MeasurementError(
            f"tone {error_db[-1]:.3g} dB off its settled amplitude at {ends[-1] * 1e9:.4g} ns, "
            f"not recovered by {until * 1e9:.4g} ns"
        )
    outside = np.flatnonzero(error_db > TONE_BAND_DB)
    return ends[outside[-1]] - end if outside.size else 0.0


def current_recovery(time, currents, finals, end, until, names):
    """Time from end until every current stays within BAND of its final value, judged up to until."""
    span = (time >= end) & (time <= until)
    if np.count_nonzero(span) < 2:
        raise MeasurementError(f"no samples from {end * 1e9:.4g} to {until * 1e9:.4g} ns")
    try:
        return settling_time(time[span], [current[span] for current in currents], finals, BAND, end, names)
    except MeasurementError as error:
        raise MeasurementError(f"not recovered by {until * 1e9:.4g} ns: {error}") from None


def named_vector(vectors, name):
    """A vector as written by ngspice's write command, which wraps computed vectors in v() or i()."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in vectors:
            return vectors[key]
    return None


def measure_run(run_dir, start, stop, bursts, name="overload.raw", currents=CURRENTS,
                frequency=TONE_FREQUENCY):
    """Figures of an overload bench: bursts are (label, start, end) in time order.

    The settled amplitude and the final currents come from the quiet span
    from start to the first burst. Each burst's recovery is judged until the
    next burst starts, and the last one's until stop, which the run must reach.
    """
    path = Path(run_dir) / name
    vectors = read_raw(path)
    found = {vector: named_vector(vectors, vector) for vector in ("vout", *currents)}
    missing = [vector for vector, values in found.items() if values is None]
    if missing:
        raise MeasurementError(f"{path}: missing vectors {missing}")
    time = vectors["time"]
    if time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"{path}: the run stopped at {time[-1]:g} s, before its stop time {stop:g} s")

    # Check the bursts
    if not bursts:
        raise MeasurementError("no burst given")
    edges = [start] + [edge for _, begin, end in bursts for edge in (begin, end)] + [stop]
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise MeasurementError(
            f"the reference span, the bursts and the stop time must follow one another: "
            f"{', '.join(f'{edge * 1e9:.4g}' for edge in edges)} ns"
        )

    # Average each collector current over the tone's period
    averaged = [period_average(time, found[current], 1 / frequency) for current in currents]
    tone = found["vout"]

    try:
        settled, finals = settled_state(time, tone, averaged, start, bursts[0][1], frequency)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None

    # Judge each burst until the next one starts
    figures = {"settled_tone_mv": settled * 1e3}
    untils = [begin for _, begin, _ in bursts[1:]] + [stop]
    for (label, _, end), until in zip(bursts, untils):
        try:
            tone_ns = tone_recovery(time, tone, settled, end, until, frequency) * 1e9
            current_ns = current_recovery(time, averaged, finals, end, until, list(currents)) * 1e9
        except MeasurementError as error:
            raise MeasurementError(f"{path}: burst {label}: {error}") from None
        figures[f"{label}_tone_ns"] = tone_ns
        figures[f"{label}_current_ns"] = current_ns
        figures[f"{label}_recovery_ns"] = max(tone_ns, current_ns)

    figures["overload_recovery_ns"] = max(figures[f"{label}_recovery_ns"] for label, _, _ in bursts)
    for current, final in zip(currents, finals):
        figures[f"{current}_ma"] = final * 1e3
    return figures
