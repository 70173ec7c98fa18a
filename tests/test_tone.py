"""Tone fit, spurs and compression."""

import re

import numpy as np
import pytest

from rostra_lna import MeasurementError
from rostra_lna.tone import fit_tone, resample, whole_periods

TONE = 79e9
OMEGA = 2 * np.pi * TONE


def jittered_grid(stop=2e-9, per_period=50, seed=3):
    """Near-uniform time points with 30 % jitter, like the simulator's step control."""
    step = 1 / (TONE * per_period)
    time = np.arange(0, stop + step / 2, step)
    time[1:-1] += np.random.default_rng(seed).uniform(-0.3, 0.3, len(time) - 2) * step
    return time


def source_amplitude(dbm):
    """EMF amplitude whose available power into 50 ohm is `dbm`."""
    incident = np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))
    return 2 * incident


def test_window_shrinks_to_whole_periods():
    start, periods = whole_periods(jittered_grid(), TONE, 0.1e-9, 1.93e-9)
    assert start == 0.1e-9
    assert periods == 144


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (0.5e-9, 2.5e-9), (1e-9, 1.01e-9)])
def test_bad_window_fails(start, stop):
    with pytest.raises(MeasurementError, match="window"):
        whole_periods(jittered_grid(), TONE, start, stop)


def test_fit_amplitude_and_phase_on_uneven_grid():
    time = jittered_grid()
    source = 0.02 * np.cos(OMEGA * time + 0.3)
    output = 1e-3 + 0.05 * np.cos(OMEGA * time - 1.1)
    start, periods = whole_periods(time, TONE, 0.1e-9, 1.93e-9)

    grid, samples = resample(time, source, TONE, start, periods)
    source_tone = fit_tone(grid, samples, TONE)
    grid, samples = resample(time, output, TONE, start, periods)
    output_tone = fit_tone(grid, samples, TONE)

    # Linear interpolation at 50 points a period reads about 0.15 % low
    assert source_tone.amplitude == pytest.approx(0.02, rel=3e-3)
    assert source_tone.phase == pytest.approx(0.3, abs=2e-3)
    assert output_tone.amplitude == pytest.approx(0.05, rel=3e-3)
    assert output_tone.phase == pytest.approx(-1.1, abs=2e-3)
    assert output_tone.offset == pytest.approx(1e-3, rel=1e-2)


# Function bench
def write_function(folder, write_table, output):
    time = jittered_grid()
    columns = {"time": time, "vsrc": 0.02 * np.cos(OMEGA * time + 0.3), "vout": output(time)}
    return write_table(folder / "func.txt", columns)


def test_gain_is_against_the_available_wave(tmp_path, write_table, post):
    # The incident wave is half the 20 mV EMF, so 50 mV out is 20 log10(5) = 13.98 dB
    write_function(tmp_path, write_table, lambda time: 0.05 * np.cos(OMEGA * time - 1.1))
    code, figures, error = post("function", tmp_path, "--start", 0.1e-9, "--stop", 1.93e-9)
    assert code == 0, error
    assert figures["gain_db"] == pytest.approx(20 * np.log10(5), abs=0.05)
    assert figures["spur_dbc"] < -50


def test_spur_40_db_down(tmp_path, write_table, post):
    def output(time):
        tone = 0.05 * np.cos(OMEGA * time - 1.1)
        spur = 0.0005 * np.cos(2 * np.pi * 60e9 * time + 0.7)
        return tone + spur

    write_function(tmp_path, write_table, output)
    code, figures, error = post("function", tmp_path, "--start", 0.1e-9)
    assert code == 0, error
    assert figures["spur_dbc"] == pytest.approx(-40, abs=1)
    assert figures["spur_ghz"] == pytest.approx(60, abs=0.2)


def test_spur_skips_dc_and_the_guard_band(tmp_path, write_table, post):
    # A large offset and a line 0.5 GHz from the tone are both excluded
    def output(time):
        tone = 0.05 * np.cos(OMEGA * time)
        near = 0.005 * np.cos(2 * np.pi * 78.5e9 * time)
        spur = 0.0005 * np.cos(2 * np.pi * 60e9 * time)
        return 0.02 + tone + near + spur

    write_function(tmp_path, write_table, output)
    code, figures, error = post("function", tmp_path)
    assert code == 0, error
    assert figures["spur_dbc"] == pytest.approx(-40, abs=1)
    assert figures["spur_ghz"] == pytest.approx(60, abs=0.2)


def test_function_missing_column_fails(tmp_path, write_table, post):
    time = jittered_grid()
    write_table(tmp_path / "func.txt", {"time": time, "vsrc": np.cos(OMEGA * time)})
    code, figures, error = post("function", tmp_path)
    assert code == 1 and figures == {}
    assert "missing columns ['vout']" in error


def test_dead_output_fails(tmp_path, write_table, post):
    write_function(tmp_path, write_table, lambda time: np.zeros(len(time)))
    code, _, error = post("function", tmp_path)
    assert code == 1
    assert "output amplitude is zero" in error


# Compression sweep
def write_levels(folder, write_table, levels_dbm, amplifier, periods=40):
    time = jittered_grid(stop=periods / TONE)
    for index, level in enumerate(levels_dbm):
        source = source_amplitude(level) * np.cos(OMEGA * time)
        columns = {"time": time, "vsrc": source, "vout": amplifier(source / 2)}
        write_table(folder / f"p1db_{index}.txt", columns)


def piecewise_amplifier(incident):
    # Gain is 20 dB up to -30 dBm, then falls 0.5 dB for every dB of input
    level = 10 * np.log10(np.max(incident) ** 2 / (2 * 50) / 1e-3)
    gain = 20 - 0.5 * max(0.0, level - (-30))
    return 10 ** (gain / 20) * incident


LEVELS = [-40, -35, -30, -25, -20, -15, -10]


def test_piecewise_compression(tmp_path, write_table, post):
    write_levels(tmp_path, write_table, LEVELS, piecewise_amplifier)
    code, figures, error = post("p1db", tmp_path, "--pin-dbm=" + ",".join(map(str, LEVELS)))
    assert code == 0, error

    # The drop is 0 dB at -30 dBm and 2.5 dB at -25 dBm, so 1 dB falls at -28 dBm
    assert figures["ip1db_dbm"] == pytest.approx(-28, abs=0.02)
    expected = [20 - 0.5 * max(0, level + 30) for level in LEVELS]
    assert [figures[f"gain_db_{index}"] for index in range(len(LEVELS))] == pytest.approx(expected, abs=0.02)
    assert [figures[f"pin_dbm_{index}"] for index in range(len(LEVELS))] == pytest.approx(LEVELS, abs=0.02)


def test_cubic_compression_matches_the_classic_point(tmp_path, write_table, post):
    # y = a1 x - a3 x^3 loses 1 dB at x^2 = (1 - 10^(-1/20)) a1 / (0.75 a3),
    # and a3 is chosen to put that at -20 dBm available (x^2 = 1e-3 V^2)
    linear = 10.0
    cubic = (1 - 10 ** (-1 / 20)) * linear / (0.75 * 1e-3)
    write_levels(tmp_path, write_table, np.arange(-40, -14), lambda x: linear * x - cubic * x**3)
    code, figures, error = post("p1db", tmp_path)
    assert code == 0, error
    assert figures["ip1db_dbm"] == pytest.approx(-20, abs=0.1)
    assert figures["gain_db_0"] == pytest.approx(20, abs=0.01)


def test_no_compression_fails(tmp_path, write_table, post):
    write_levels(tmp_path, write_table, [-40, -35, -30, -29], piecewise_amplifier)
    code, figures, error = post("p1db", tmp_path)
    assert code == 1 and figures == {}
    assert "largest drop 0.5 dB" in error


def test_level_list_mismatch_fails(tmp_path, write_table, post):
    write_levels(tmp_path, write_table, LEVELS, piecewise_amplifier)
    wrong = LEVELS[:3] + [-24] + LEVELS[4:]
    code, _, error = post("p1db", tmp_path, "--pin-dbm", " ".join(map(str, wrong)))
    assert code == 1
    assert re.search(r"p1db_3.txt: available input -25.0\d\d dBm, the list gives -24 dBm", error)


def test_missing_level_file_fails(tmp_path, write_table, post):
    write_levels(tmp_path, write_table, LEVELS, piecewise_amplifier)
    (tmp_path / "p1db_2.txt").unlink()
    code, _, error = post("p1db", tmp_path)
    assert code == 1
    assert "missing level files ['p1db_2.txt']" in error


def test_falling_levels_fail(tmp_path, write_table, post):
    write_levels(tmp_path, write_table, LEVELS[::-1], piecewise_amplifier)
    code, _, error = post("p1db", tmp_path)
    assert code == 1
    assert "does not rise" in error


def test_two_channel_function_reads_each_output(tmp_path, write_table, post):
    # Channel 2 awake at 13.98 dB, channel 1 asleep at 20 log10(0.01) = -40 dB
    write_function(tmp_path, write_table, lambda time: 0.05 * np.cos(OMEGA * time - 1.1))
    (tmp_path / "func.txt").rename(tmp_path / "func2.txt")
    write_function(tmp_path, write_table, lambda time: 1e-4 * np.cos(OMEGA * time + 0.3))
    (tmp_path / "func.txt").rename(tmp_path / "func1.txt")
    code, figures, error = post("rx2_function", tmp_path, "--start", 0.1e-9, "--stop", 1.93e-9)
    assert code == 0, error
    assert figures["gain_db"] == pytest.approx(20 * np.log10(5), abs=0.05)
    assert figures["asleep_gain_db"] == pytest.approx(-40, abs=0.1)


def test_two_channel_function_needs_both_outputs(tmp_path, write_table, post):
    write_function(tmp_path, write_table, lambda time: 0.05 * np.cos(OMEGA * time - 1.1))
    (tmp_path / "func.txt").rename(tmp_path / "func2.txt")
    code, figures, error = post("rx2_function", tmp_path)
    assert code == 1 and figures == {}
    assert "func1.txt" in error
