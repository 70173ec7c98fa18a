"""Figures of the light bench for the mismatch spread."""

import shutil

import numpy as np
import pytest

from rostra_lna import MeasurementError
from rostra_lna.yield_bench import measure_run

GHZ = 1e9
SWEEP = np.arange(1, 151) * GHZ
BOLTZMANN = 1.380649e-23


def amplifier(gain_db, s11=0.1, s22=0.2, s12=1e-4):
    """Flat ports, S21 of gain_db at 79 GHz falling 1 dB per GHz on either side."""
    s = np.zeros((len(SWEEP), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 1], s[:, 0, 1] = s11, s22, s12
    s[:, 1, 0] = 10 ** ((gain_db - np.abs(SWEEP / GHZ - 79)) / 20)
    return s


def noise_density(noise_figure_db):
    return np.sqrt((10 ** (noise_figure_db / 10) - 1) * 4 * BOLTZMANN * 290 * 50)


@pytest.fixture
def run(tmp_path, write_touchstone, write_table):
    """A run of the light bench: 30 dB in high gain, 10 dB in low gain, NF 4 dB."""
    write_touchstone(tmp_path / "yield_high.s2p", SWEEP, amplifier(30))
    write_touchstone(tmp_path / "yield_low.s2p", SWEEP, amplifier(10))
    write_table(tmp_path / "noise.txt", {"frequency": [79e9], "inoise": [noise_density(4.0)]})
    return tmp_path


def test_known_amplifier(run):
    print("yield bench: 30 dB and 10 dB amplifiers, NF 4 dB")
    figures = measure_run(run)
    assert figures["s21_min_db"] == pytest.approx(27.0, abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-3)
    assert figures["rejection_db"] == pytest.approx(24.0, abs=1e-3)
    assert figures["gain_step_db"] == pytest.approx(20.0, abs=1e-3)
    assert figures["nf_db"] == pytest.approx(4.0, abs=1e-4)
    assert set(figures) == {"s21_min_db", "s11_max_db", "rejection_db", "k_min", "delta_max", "gain_step_db", "nf_db"}


def test_step_takes_high_less_low(run, write_touchstone):
    print("yield bench: modes swapped give a negative step")
    write_touchstone(run / "yield_high.s2p", SWEEP, amplifier(10))
    write_touchstone(run / "yield_low.s2p", SWEEP, amplifier(30))
    assert measure_run(run)["gain_step_db"] == pytest.approx(-20.0, abs=1e-3)


def test_pad_through_ngspice(spice, tmp_path, write_table, post):
    folder = spice("pad_sp.sp")
    shutil.copy(folder / "pad.s2p", folder / "yield_high.s2p")
    shutil.copy(folder / "pad.s2p", folder / "yield_low.s2p")
    write_table(folder / "noise.txt", {"frequency": [79e9], "inoise": [noise_density(6.0)]})
    code, figures, error = post("yield", folder)
    print("yield bench: the resistive pad in both modes")
    assert code == 0, error
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(0.485437), abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.126214), abs=1e-4)
    assert figures["gain_step_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["nf_db"] == pytest.approx(6.0, abs=1e-4)


@pytest.mark.parametrize("name", ["yield_high.s2p", "yield_low.s2p", "noise.txt"])
def test_missing_file_fails(run, name):
    print(f"yield bench: {name} missing")
    (run / name).unlink()
    with pytest.raises(MeasurementError, match="file not found"):
        measure_run(run)


def test_truncated_touchstone_fails(run):
    path = run / "yield_low.s2p"
    path.write_text(path.read_text()[:-30])
    with pytest.raises(MeasurementError, match="truncated"):
        measure_run(run)


def test_short_sweep_fails(run, write_touchstone):
    write_touchstone(run / "yield_high.s2p", SWEEP[:100], amplifier(30)[:100])
    with pytest.raises(MeasurementError, match="does not cover"):
        measure_run(run)


def test_noise_without_79_ghz_fails(run, write_table):
    write_table(run / "noise.txt", {"frequency": [70e9], "inoise": [noise_density(4.0)]})
    with pytest.raises(MeasurementError, match="no row within"):
        measure_run(run)


def test_post_fails_on_a_garbled_noise_file(run, post):
    (run / "noise.txt").write_text("frequency inoise\n7.9e10 abc\n")
    code, figures, error = post("yield", run)
    assert code == 1
    assert figures == {}
    assert "not a number" in error
