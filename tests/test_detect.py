"""Overload detector staircase."""

import numpy as np
import pytest

from rostra_lna import MeasurementError
from rostra_lna.detect import measure_auto, measure_run

TONE = 79e9
START = 0.2e-9
HOLD = 1e-9
RESPONSE_START = 1e-9
VCC = 1.2


def emf(dbm):
    return 20 * np.sqrt(1e-3 * 10 ** (dbm / 10))


def grid(stop):
    step = 1 / (TONE * 40)
    return np.arange(0, stop + step / 2, step)


def write(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")


def staircase(path, first, count, gain_of, trip, step=1.0, hold=HOLD, delay=0.3e-9, sat_high_from=None):
    """Levels `step` dB apart from `first`, SAT rising `delay` into the first level at or above `trip`."""
    time = grid(START + count * hold)
    index = np.clip(np.floor((time - START) / hold).astype(int), 0, count - 1)
    level = first + step * index
    envelope = np.where(time < START, 0.0, emf(level))
    carrier = np.sin(2 * np.pi * TONE * time)
    gain = 10 ** (np.array([gain_of(value) for value in level]) / 20)

    sat = np.zeros_like(time)
    if sat_high_from is not None:
        sat[time >= sat_high_from] = VCC
    else:
        reached = [step_index for step_index in range(count) if first + step * step_index >= trip]
        if reached:
            sat[time >= START + reached[0] * hold + delay] = VCC
    write(path, {
        "time": time,
        "vsrc": envelope * carrier,
        "rfout": envelope / 2 * gain * carrier,
        "sat": sat,
        "vcc": np.full_like(time, VCC),
    })


def compressed(value):
    """30 dB, falling 0.5 dB a dB from -30 dBm, so 1 dB down at -28 dBm."""
    return 30.0 - 0.5 * max(0.0, value + 30.0)


def fine(path, coarse_rise_dbm, gain_of, trip, **options):
    """Quarter-dB steps from 1.5 dB below the coarse level on which SAT rose."""
    staircase(path, coarse_rise_dbm - 1.5, 8, gain_of, trip, step=0.25, hold=HOLD / 2, **options)


def response(path, level, delay, stop=12e-9):
    time = grid(stop)
    envelope = np.where(time < RESPONSE_START, 0.0, emf(level))
    sat = np.where(time >= RESPONSE_START + delay, VCC, 0.0)
    write(path, {
        "time": time,
        "vsrc": envelope * np.sin(2 * np.pi * TONE * time),
        "sat": sat,
        "vcc": np.full_like(time, VCC),
    })


def flat(value):
    return 8.0


@pytest.fixture
def run(tmp_path):
    """High gain trips at -31.6 dBm with the P1dB at -28 dBm, low gain at -35.3 dBm."""
    staircase(tmp_path / "detect_high.txt", -40, 17, compressed, -31.6)
    fine(tmp_path / "detect_high_fine.txt", -31, compressed, -31.6)
    staircase(tmp_path / "detect_low.txt", -42, 17, flat, -35.3)
    fine(tmp_path / "detect_low_fine.txt", -35, flat, -35.3)
    response(tmp_path / "detect_response.txt", -29.0, 3e-9)
    return tmp_path


def test_known_trip_compression_and_response(run):
    print("detect: staircase with a known trip, P1dB and response")
    figures = measure_run(run, TONE, START, HOLD, RESPONSE_START, 17)
    assert figures["ip1db_dbm"] == pytest.approx(-28.0, abs=0.02)
    assert figures["trip_dbm"] == pytest.approx(-31.625, abs=0.03)
    assert figures["detect_trip_db"] == pytest.approx(-3.625, abs=0.03)
    assert figures["trip_low_dbm"] == pytest.approx(-35.375, abs=0.03)
    assert figures["detect_trip_low_db"] == pytest.approx(-7.375, abs=0.03)
    assert figures["detect_response_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["response_above_trip_db"] == pytest.approx(2.625, abs=0.03)


def test_modes_are_not_swapped(run):
    print("detect: each mode's trip comes from its own files")
    staircase(run / "detect_low.txt", -45, 17, flat, -40.6)
    fine(run / "detect_low_fine.txt", -40, flat, -40.6)
    figures = measure_run(run, TONE, START, HOLD, RESPONSE_START, 17)
    assert figures["detect_trip_low_db"] == pytest.approx(-12.625, abs=0.03)
    assert figures["detect_trip_db"] == pytest.approx(-3.625, abs=0.03)


def test_sat_never_rising_fails(run):
    print("detect: no trip on the low-gain staircase")
    staircase(run / "detect_low.txt", -42, 17, flat, 10.0)
    with pytest.raises(MeasurementError, match="never rises"):
        measure_run(run, TONE, START, HOLD, RESPONSE_START, 17)


def test_sat_high_before_input_fails(run):
    print("detect: SAT high with no input")
    staircase(run / "detect_high.txt", -40, 17, compressed, -31.6, sat_high_from=0.0)
    with pytest.raises(MeasurementError, match="already high"):
        measure_run(run, TONE, START, HOLD, RESPONSE_START, 17)


def test_sat_falling_again_fails(run):
    print("detect: SAT that chatters on the staircase")
    path = run / "detect_high.txt"
    staircase(path, -40, 17, compressed, -31.6)
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("sat")
    row = lines[-5].split()
    row[column] = "0"
    lines[-5] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="falls again"):
        measure_run(run, TONE, START, HOLD, RESPONSE_START, 17)


def test_fine_step_outside_the_coarse_one_fails(run):
    print("detect: fine staircase that disagrees with the coarse one")
    fine(run / "detect_high_fine.txt", -31, compressed, -30.2, delay=0.1e-9)
    staircase(run / "detect_high_fine.txt", -31.5, 8, compressed, -30.2, step=0.25, hold=HOLD / 2)
    with pytest.raises(MeasurementError, match="outside the step"):
        measure_run(run, TONE, START, HOLD, RESPONSE_START, 17)


def test_staircase_short_of_the_p1db_fails(run):
    print("detect: staircase that starts 6 dB below the P1dB")
    staircase(run / "detect_high.txt", -40, 17, lambda value: 30.0 - 0.5 * max(0.0, value + 36), -37.6)
    fine(run / "detect_high_fine.txt", -37, compressed, -37.6)
    with pytest.raises(MeasurementError, match="does not reach"):
        measure_run(run, TONE, START, HOLD, RESPONSE_START, 17)


def test_response_level_too_high_fails(run):
    print("detect: response level 4 dB above the trip")
    response(run / "detect_response.txt", -27.6, 3e-9)
    with pytest.raises(MeasurementError, match="above the trip"):
        measure_run(run, TONE, START, HOLD, RESPONSE_START, 17)


def test_truncated_file_fails(run):
    print("detect: truncated staircase file")
    path = run / "detect_high.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(MeasurementError):
        measure_run(run, TONE, START, HOLD, RESPONSE_START, 17)


def test_missing_file_fails(run):
    print("detect: missing fine staircase")
    (run / "detect_low_fine.txt").unlink()
    with pytest.raises(MeasurementError, match="not found"):
        measure_run(run, TONE, START, HOLD, RESPONSE_START, 17)


# Automatic step

def auto_run(path, frame2_gain_db=8.0, small_gain_db=8.2, frame2_lowgain=True, frame1_lowgain=False):
    time = grid(304e-9)[::4]
    fine_time = grid(304e-9)
    time = np.union1d(time, fine_time[(fine_time > 288e-9)])
    echo = emf(-27.0)
    small = emf(-45.0)
    envelope = np.where((time >= 291e-9) & (time < 298e-9), echo, 0.0)
    envelope = np.where(time >= 298e-9, small, envelope)
    gain = np.where(time < 298e-9, 10 ** (frame2_gain_db / 20), 10 ** (small_gain_db / 20))
    carrier = np.sin(2 * np.pi * TONE * time)
    gs = np.zeros_like(time)
    if frame1_lowgain:
        gs[(time > 35e-9) & (time < 155e-9)] = VCC
    if frame2_lowgain:
        gs[(time > 215e-9)] = VCC
    ovl1 = np.where((time > 170e-9) & (time < 320e-9), VCC, 0.0)
    write(path / "auto.txt", {
        "time": time,
        "vsrc": envelope * carrier,
        "rfout": envelope / 2 * gain * carrier,
        "gs": gs,
        "sat": np.where((time > 136e-9) & (time < 160e-9), VCC, 0.0),
        "ovl1": ovl1,
        "vcc": np.full_like(time, VCC),
    })


def test_auto_step_known_gains(tmp_path):
    print("auto: frame 2 in low gain at 8 dB against 8.2 dB small-signal")
    auto_run(tmp_path)
    figures = measure_auto(tmp_path, TONE)
    assert figures["frame2_gain_db"] == pytest.approx(8.0, abs=0.02)
    assert figures["small_signal_gain_db"] == pytest.approx(8.2, abs=0.02)
    assert figures["frame2_gain_error_db"] == pytest.approx(0.2, abs=0.02)
    assert figures["frame1_lowgain"] == 0
    assert figures["frame2_lowgain"] == 1
    assert figures["frame1_overload"] == 1
    assert figures["frame1_sat"] == 1


def test_auto_step_error_is_unsigned(tmp_path):
    print("auto: echo gain above the small-signal gain")
    auto_run(tmp_path, frame2_gain_db=9.5, small_gain_db=8.0)
    assert measure_auto(tmp_path, TONE)["frame2_gain_error_db"] == pytest.approx(1.5, abs=0.02)


def test_auto_step_frames_in_the_wrong_mode(tmp_path):
    print("auto: frame 1 in low gain and frame 2 in high gain")
    auto_run(tmp_path, frame2_lowgain=False, frame1_lowgain=True)
    figures = measure_auto(tmp_path, TONE)
    assert figures["frame1_lowgain"] == 1
    assert figures["frame2_lowgain"] == 0


def test_auto_step_short_run_fails(tmp_path):
    print("auto: run cut before the small-signal window")
    auto_run(tmp_path)
    path = tmp_path / "auto.txt"
    lines = path.read_text().splitlines()
    keep = [line for line in lines[1:] if float(line.split()[0]) < 302e-9]
    path.write_text("\n".join([lines[0]] + keep) + "\n")
    with pytest.raises(MeasurementError, match="before"):
        measure_auto(tmp_path, TONE)


def test_staircase_that_stopped_early_fails(run):
    print("detect: coarse staircase cut two levels short")
    staircase(run / "detect_high.txt", -40, 15, compressed, -31.6)
    with pytest.raises(MeasurementError, match="before its 17 levels"):
        measure_run(run, TONE, START, HOLD, RESPONSE_START, 17)


def test_response_run_that_stopped_early_fails(run):
    print("detect: response run cut at 8 ns")
    response(run / "detect_response.txt", -29.0, 3e-9, stop=8e-9)
    with pytest.raises(MeasurementError, match="before 12 ns"):
        measure_run(run, TONE, START, HOLD, RESPONSE_START, 17)
