"""Overload detector trip, compression and response on a staircase."""

from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .table import read_table
from .tone import available_dbm, compression_point, fit_tone, gain_db, resample, whole_periods

# Steps of the coarse and fine staircases, and how far they may stray
STEP_DB = 1.0
FINE_STEP_DB = 0.25
STEP_TOLERANCE_DB = 0.05

# Levels of the coarse and fine staircases, as the bench runs them
COARSE_LEVELS = 19
FINE_LEVELS = 8

# Reach of the high-gain staircase about its own P1dB
BELOW_P1DB_DB = 9.0
ABOVE_P1DB_DB = 3.0

# Stop time of the response run, as the bench runs it
RESPONSE_STOP = 12e-9

# The response level lies this far above the high-gain trip
RESPONSE_ABOVE_DB = (2.0, 3.0)


def crossing(time, signal, threshold):
    """First time the signal rises through the threshold, linear between points, or None."""
    above = signal > threshold
    if above[0]:
        raise MeasurementError("SAT is already high at the start of the run")
    index = np.flatnonzero(above)
    if index.size == 0:
        return None
    after = index[0]
    before = after - 1
    fraction = (threshold[before] - signal[before]) / (
        signal[after] - signal[before] - threshold[after] + threshold[before]
    )
    return float(time[before] + fraction * (time[after] - time[before]))


def level_windows(time, start, hold):
    """Second half of each level of a staircase that starts at `start`."""
    count = int(np.floor((time[-1] - start) / hold + 1e-6))
    if count < 2:
        raise MeasurementError(f"the run holds {count} levels of {hold * 1e9:g} ns from {start * 1e9:g} ns")
    return [(start + index * hold + hold / 2, min(start + (index + 1) * hold, time[-1])) for index in range(count)]


def fitted(time, signal, frequency, window):
    start, periods = whole_periods(time, frequency, *window)
    grid, samples = resample(time, signal, frequency, start, periods)
    return fit_tone(grid, samples, frequency)


class Staircase:
    """One staircase: each level's available input and gain, and the level on which SAT rose."""

    def __init__(self, path, frequency, start, hold, step_db, with_output=True, levels=None):
        columns = ["time", "vsrc", "sat", "vcc"] + (["rfout"] if with_output else [])
        table = read_table(path, columns)
        time = table["time"]

        # Refuse a run that stopped before its last level ended
        if levels is not None and time[-1] < start + levels * hold - 1e-12:
            raise MeasurementError(f"{path}: the run ends at {time[-1] * 1e9:.3f} ns, before its {levels} levels "
                                   f"end at {(start + levels * hold) * 1e9:.3f} ns")
        self.path = Path(path)
        windows = level_windows(time, start, hold)

        # Fit each level
        sources = [fitted(time, table["vsrc"], frequency, window) for window in windows]
        self.levels = np.array([available_dbm(source) for source in sources])
        self.gains = None
        if with_output:
            self.gains = np.array([
                gain_db(source, fitted(time, table["rfout"], frequency, window))
                for source, window in zip(sources, windows)
            ])

        # Check the steps
        steps = np.diff(self.levels)
        wrong = np.flatnonzero(np.abs(steps - step_db) > STEP_TOLERANCE_DB)
        if wrong.size:
            raise MeasurementError(
                f"{path}: level {wrong[0] + 1} is {steps[wrong[0]]:.3f} dB above the one before, not {step_db:g} dB"
            )

        # Find the level on which SAT rose, and check it stays up
        self.rise = crossing(time, table["sat"], table["vcc"] / 2)
        if self.rise is None:
            raise MeasurementError(f"{path}: SAT never rises on the staircase ({self.levels[0]:.2f} to "
                                   f"{self.levels[-1]:.2f} dBm)")
        later = time > self.rise + 1 / frequency
        if np.any(table["sat"][later] < table["vcc"][later] / 2):
            raise MeasurementError(f"{path}: SAT falls again after it rose at {self.rise * 1e9:.3f} ns")
        self.rise_level = int(np.floor((self.rise - start) / hold))
        if not 1 <= self.rise_level < len(self.levels):
            raise MeasurementError(f"{path}: SAT rose at {self.rise * 1e9:.3f} ns, on the first level or after "
                                   f"the last")

    def bracket(self):
        """The level before SAT rose and the level on which it rose."""
        return float(self.levels[self.rise_level - 1]), float(self.levels[self.rise_level])

    def p1db_dbm(self):
        value = compression_point(self.levels, self.gains)
        if self.levels[0] > value - BELOW_P1DB_DB or self.levels[-1] < value + ABOVE_P1DB_DB:
            raise MeasurementError(
                f"{self.path}: the staircase runs from {self.levels[0]:.2f} to {self.levels[-1]:.2f} dBm, which "
                f"does not reach from {BELOW_P1DB_DB:g} dB below to {ABOVE_P1DB_DB:g} dB above its P1dB of "
                f"{value:.2f} dBm"
            )
        return value


def trip_dbm(coarse, fine):
    """Middle of the quarter-dB step on which SAT rose, inside the 1 dB step on which it rose."""
    low, high = fine.bracket()
    coarse_low, coarse_high = coarse.bracket()
    if low < coarse_low - STEP_TOLERANCE_DB or high > coarse_high + STEP_TOLERANCE_DB:
        raise MeasurementError(
            f"{fine.path}: SAT rose between {low:.2f} and {high:.2f} dBm, outside the step from {coarse_low:.2f} to "
            f"{coarse_high:.2f} dBm on which it rose in {coarse.path.name}"
        )
    return (low + high) / 2


def measure_response(path, frequency, start, trip_dbm):
    """Time from the start of one level until SAT rises, and that level above the trip."""
    table = read_table(path, ["time", "vsrc", "sat", "vcc"])
    time = table["time"]
    if time[-1] < RESPONSE_STOP - 1e-12:
        raise MeasurementError(f"{path}: the run ends at {time[-1] * 1e9:.3f} ns, before {RESPONSE_STOP * 1e9:g} ns")
    if not time[0] < start < time[-1]:
        raise MeasurementError(f"{path}: level start {start * 1e9:g} ns is not inside the run")
    early = time <= start
    if np.any(table["sat"][early] > table["vcc"][early] / 2):
        raise MeasurementError(f"{path}: SAT is high before the level starts")
    rise = crossing(time, table["sat"], table["vcc"] / 2)
    if rise is None:
        raise MeasurementError(f"{path}: SAT never rises within {(time[-1] - start) * 1e9:.3g} ns of the level")

    # Check the level against the trip
    level = available_dbm(fitted(time, table["vsrc"], frequency, (start + 0.5e-9, time[-1])))
    above = level - trip_dbm
    if not RESPONSE_ABOVE_DB[0] - STEP_TOLERANCE_DB <= above <= RESPONSE_ABOVE_DB[1] + STEP_TOLERANCE_DB:
        raise MeasurementError(
            f"{path}: the level is {above:.2f} dB above the trip, not between {RESPONSE_ABOVE_DB[0]:g} and "
            f"{RESPONSE_ABOVE_DB[1]:g} dB"
        )
    return (rise - start) * 1e9, above


def measure_run(run_dir, frequency, start, hold, response_start, levels=COARSE_LEVELS):
    """Figures of the detect bench from its coarse and fine staircases and its response run."""
    run_dir = Path(run_dir)
    fine_hold = hold / 2
    high = Staircase(run_dir / "detect_high.txt", frequency, start, hold, STEP_DB, levels=levels)
    high_fine = Staircase(run_dir / "detect_high_fine.txt", frequency, start, fine_hold, FINE_STEP_DB, False,
                          FINE_LEVELS)
    low = Staircase(run_dir / "detect_low.txt", frequency, start, hold, STEP_DB, False, levels)
    low_fine = Staircase(run_dir / "detect_low_fine.txt", frequency, start, fine_hold, FINE_STEP_DB, False,
                         FINE_LEVELS)

    p1db = high.p1db_dbm()
    trip = trip_dbm(high, high_fine)
    trip_low = trip_dbm(low, low_fine)
    response_ns, response_above = measure_response(run_dir / "detect_response.txt", frequency, response_start, trip)
    return {
        "detect_trip_db": trip - p1db,
        "detect_trip_low_db": trip_low - p1db,
        "detect_response_ns": response_ns,
        "ip1db_dbm": p1db,
        "trip_dbm": trip,
        "trip_low_dbm": trip_low,
        "response_above_trip_db": response_above,
        "small_signal_gain_db": float(high.gains[0]),
    }


# Windows of the automatic-step bench, in s, as its deck sets them
AUTO_FRAME1 = (35e-9, 155e-9)
AUTO_BETWEEN = 200e-9
AUTO_FRAME2 = (225e-9, 304e-9)
AUTO_ECHO = (293e-9, 298e-9)
AUTO_SMALL = (300e-9, 304e-9)


def measure_auto(run_dir, frequency):
    """Figures of the auto_function bench from auto.txt."""
    path = Path(run_dir) / "auto.txt"
    table = read_table(path, ["time", "vsrc", "rfout", "gs", "sat", "ovl1", "vcc"])
    time = table["time"]
    if time[-1] < AUTO_SMALL[1] - 1e-12:
        raise MeasurementError(f"{path}: the run ends at {time[-1] * 1e9:.3f} ns, before {AUTO_SMALL[1] * 1e9:g} ns")

    def span(window):
        return (time >= window[0]) & (time <= window[1])

    def gain(window):
        window = (window[0], min(window[1], time[-1]))
        return gain_db(fitted(time, table["vsrc"], frequency, window), fitted(time, table["rfout"], frequency, window))

    # Judge the logic levels against half the supply
    half = table["vcc"] / 2
    frame1 = span(AUTO_FRAME1)
    frame2 = span(AUTO_FRAME2)
    frame1_lowgain = bool(np.any(table["gs"][frame1] > half[frame1]))
    frame2_lowgain = bool(np.all(table["gs"][frame2] > half[frame2]))
    overload = float(np.interp(AUTO_BETWEEN, time, table["ovl1"] - half)) > 0
    sat_frame1 = bool(np.any(table["sat"][frame1] > half[frame1]))

    echo_gain = gain(AUTO_ECHO)
    small_gain = gain(AUTO_SMALL)
    return {
        "frame2_gain_db": echo_gain,
        "frame2_gain_error_db": abs(echo_gain - small_gain),
        "small_signal_gain_db": small_gain,
        "frame1_lowgain": float(frame1_lowgain),
        "frame2_lowgain": float(frame2_lowgain),
        "frame1_overload": float(overload),
        "frame1_sat": float(sat_frame1),
    }
