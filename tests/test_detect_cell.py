"""Trip level of the overload detector's cell bench."""

import numpy as np
import pytest

from rostra_lna.detect_cell import available_dbm

STEP = 10e-12
HOLD = 2e-9
EDGE = 20e-12


def emf_for(dbm):
    """Peak EMF behind 50 ohm whose available power is dbm."""
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def staircase(levels_dbm, sat_ends, vdd=1.2):
    """Columns of one mode's file: a held EMF per level, SAT settling to its end value in each hold."""
    time, emf, sat = [0.0], [0.0], [0.0]
    now, previous = 0.0, 0.0
    for dbm, end in zip(levels_dbm, sat_ends):
        # step to the level, then hold it while SAT moves to its end value
        for t in np.arange(now + STEP, now + EDGE + STEP / 2, STEP):
            time.append(t), emf.append(float(emf_for(dbm))), sat.append(previous)
        now += EDGE
        for t in np.arange(now + STEP, now + HOLD + STEP / 2, STEP):
            share = min((t - now) / (HOLD / 4), 1.0)
            time.append(t), emf.append(float(emf_for(dbm))), sat.append(previous + share * (end - previous))
        now += HOLD
        previous = end
    return {"time": np.array(time), "emf": np.array(emf), "sat": np.array(sat), "vcc": np.full(len(time), vdd)}


def write_modes(write_table, folder, high, low):
    write_table(folder / "detect_high.txt", high)
    write_table(folder / "detect_low.txt", low)


def test_available_power_of_a_known_emf():
    # 1 V peak behind 50 ohm delivers 2.5 mW into a matched load
    print(f"1 V peak EMF: {available_dbm(1.0):.4f} dBm")
    assert available_dbm(1.0) == pytest.approx(10 * np.log10(2.5), abs=1e-9)


def test_trip_is_interpolated_in_each_mode(tmp_path, write_table, post):
    high = staircase([-2.0, -1.5, -1.0, -0.5, 0.0], [0.0, 0.0, 0.3, 1.2, 1.2])
    low = staircase([-27.0, -26.0, -25.0, -24.0], [0.0, 0.0, 0.9, 1.2])
    write_modes(write_table, tmp_path, high, low)
    code, figures, error = post("detect_cell", tmp_path)
    print(figures)
    assert code == 0, error

    # half of 1.2 V lies a third of the way from 0.3 V at -1 dBm to 1.2 V at -0.5 dBm
    assert figures["cell_trip_dbm"] == pytest.approx(-1.0 + 0.5 / 3, abs=1e-4)
    # and a third of the way from 0 V at -26 dBm to 0.9 V at -25 dBm
    assert figures["cell_trip_low_dbm"] == pytest.approx(-26.0 + 2 / 3, abs=1e-4)


def test_swapped_modes_are_told_apart(tmp_path, write_table, post):
    high = staircase([-2.0, -1.0, 0.0], [0.0, 0.0, 1.2])
    low = staircase([-27.0, -26.0, -25.0], [0.0, 1.2, 1.2])
    write_modes(write_table, tmp_path, low, high)
    code, figures, error = post("detect_cell", tmp_path)
    print("low-gain staircase written as the high-gain file and back:", figures)
    assert code == 0, error
    assert figures["cell_trip_dbm"] == pytest.approx(-26.5, abs=1e-6)
    assert figures["cell_trip_low_dbm"] == pytest.approx(-0.5, abs=1e-6)


def test_sat_that_never_rises_fails(tmp_path, write_table, post):
    high = staircase([-2.0, -1.0, 0.0], [0.0, 0.0, 0.5])
    low = staircase([-27.0, -26.0, -25.0], [0.0, 1.2, 1.2])
    write_modes(write_table, tmp_path, high, low)
    code, figures, error = post("detect_cell", tmp_path)
    assert code == 1 and figures == {}
    assert "SAT stays low up to the highest level, 0.00 dBm" in error


def test_sat_high_from_the_start_fails(tmp_path, write_table, post):
    high = staircase([-2.0, -1.0, 0.0], [1.2, 1.2, 1.2])
    low = staircase([-27.0, -26.0, -25.0], [0.0, 1.2, 1.2])
    write_modes(write_table, tmp_path, high, low)
    code, figures, error = post("detect_cell", tmp_path)
    assert code == 1
    assert "SAT is already high at the lowest level, -2.00 dBm" in error


def test_missing_file_fails(tmp_path, write_table, post):
    write_table(tmp_path / "detect_high.txt", staircase([-2.0, -1.0, 0.0], [0.0, 0.0, 1.2]))
    code, figures, error = post("detect_cell", tmp_path)
    assert code == 1 and figures == {}
    assert "detect_low.txt: file not found" in error


def test_garbled_file_fails(tmp_path, write_table, post):
    write_modes(write_table, tmp_path, staircase([-2.0, -1.0, 0.0], [0.0, 0.0, 1.2]),
                staircase([-27.0, -26.0, -25.0], [0.0, 1.2, 1.2]))
    text = (tmp_path / "detect_low.txt").read_text()
    middle = text.index("\n", len(text) // 2) + 5
    (tmp_path / "detect_low.txt").write_text(text[:middle])
    code, figures, error = post("detect_cell", tmp_path)
    print("detect_low.txt cut inside a row:", error)
    assert code == 1 and figures == {}
    assert "detect_low.txt: truncated" in error


def test_text_in_a_row_fails(tmp_path, write_table, post):
    write_modes(write_table, tmp_path, staircase([-2.0, -1.0, 0.0], [0.0, 0.0, 1.2]),
                staircase([-27.0, -26.0, -25.0], [0.0, 1.2, 1.2]))
    lines = (tmp_path / "detect_high.txt").read_text().splitlines()
    lines[100] = " 1.0e-09 nan? 0.0 1.2"
    (tmp_path / "detect_high.txt").write_text("\n".join(lines) + "\n")
    code, figures, error = post("detect_cell", tmp_path)
    print("a row of detect_high.txt garbled:", error)
    assert code == 1 and figures == {}
    assert "detect_high.txt" in error
