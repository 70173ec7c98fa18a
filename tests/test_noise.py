"""Noise figure."""

import numpy as np
import pytest

BOLTZMANN = 1.380649e-23


def density_for(noise_figure_db, source_ohms=50.0):
    """Input-referred density (V/sqrt(Hz)) that gives the noise figure at 290 K."""
    return np.sqrt((10 ** (noise_figure_db / 10) - 1) * 4 * BOLTZMANN * 290 * source_ohms)


def test_resistive_pad_noise_figure_is_its_loss(spice, post):
    # A passive network at 290 K has F = 1 / Ga, its available gain from 50 ohm.
    # Seen from the output, the source and pad are a Thevenin source of
    # EMF 100/170 of the source EMF behind 30 + 100 || 70 = 71.18 ohm.
    thevenin_ohms = 30 + 100 * 70 / 170
    available_gain = (100 / 170) ** 2 * 50 / thevenin_ohms
    loss_db = -10 * np.log10(available_gain)
    assert loss_db == pytest.approx(6.1426, abs=1e-3)

    code, figures, error = post("noise", spice("pad_noise.sp"))
    assert code == 0, error
    assert figures["nf_db"] == pytest.approx(loss_db, abs=0.05)


def test_picks_the_row_at_the_tone(tmp_path, write_table, post):
    frequency = np.array([78e9, 79e9, 80e9])
    write_table(tmp_path / "noise.txt", {"frequency": frequency, "inoise": density_for(np.array([1.0, 3.0, 9.0]))})
    code, figures, error = post("noise", tmp_path)
    assert code == 0, error
    assert figures["nf_db"] == pytest.approx(3.0, abs=1e-4)

    code, figures, _ = post("noise", tmp_path, "--freq", 80e9)
    assert figures["nf_db"] == pytest.approx(9.0, abs=1e-4)


def test_source_resistance_option(tmp_path, write_table, post):
    # The same density against 100 ohm gives F - 1 half as large
    write_table(tmp_path / "noise.txt", {"frequency": [79e9], "inoise": [density_for(10 * np.log10(3))]})
    code, figures, error = post("noise", tmp_path, "--rs", 100)
    assert code == 0, error
    assert figures["nf_db"] == pytest.approx(10 * np.log10(2), abs=1e-4)


@pytest.mark.parametrize("frequency, accepted", [(79.05e9, True), (79.1e9, False)])
def test_row_must_lie_within_a_tenth_percent(tmp_path, write_table, post, frequency, accepted):
    write_table(tmp_path / "noise.txt", {"frequency": [70e9, frequency], "inoise": [1e-9, 1e-9]})
    code, figures, error = post("noise", tmp_path)
    assert (code == 0) == accepted
    if not accepted:
        assert "no row within 0.1% of 79 GHz (nearest 79.1 GHz)" in error


def test_zero_density_fails(tmp_path, write_table, post):
    write_table(tmp_path / "noise.txt", {"frequency": [79e9], "inoise": [0.0]})
    code, figures, error = post("noise", tmp_path)
    assert code == 1 and figures == {}
    assert "inoise is 0" in error


def test_missing_column_fails(tmp_path, write_table, post):
    write_table(tmp_path / "noise.txt", {"frequency": [79e9], "onoise": [1e-9]})
    code, _, error = post("noise", tmp_path)
    assert code == 1
    assert "missing columns ['inoise']" in error


@pytest.mark.parametrize("worse", ["fixed", "ladder"])
def test_two_coil_variants_report_the_worse(tmp_path, write_table, post, worse):
    better = "ladder" if worse == "fixed" else "fixed"
    write_table(tmp_path / f"noise_{worse}.txt", {"frequency": [79e9], "inoise": [density_for(5.0)]})
    write_table(tmp_path / f"noise_{better}.txt", {"frequency": [79e9], "inoise": [density_for(4.0)]})
    code, figures, error = post("noise", tmp_path, "--variants", "fixed,ladder")
    assert code == 0, error
    assert figures["nf_db"] == pytest.approx(5.0, abs=1e-6)
    assert figures[f"nf_db_{better}"] == pytest.approx(4.0, abs=1e-6)


def test_a_missing_variant_fails(tmp_path, write_table, post):
    write_table(tmp_path / "noise_fixed.txt", {"frequency": [79e9], "inoise": [density_for(5.0)]})
    code, _, error = post("noise", tmp_path, "--variants", "fixed,ladder")
    assert code != 0
    assert "noise_ladder.txt" in error
