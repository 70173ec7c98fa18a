"""Resonator branch closed forms."""

import numpy as np
import pytest

from rostra_lna.resonator import (
    branch_frequency,
    branch_frequency_estimate,
    branch_impedance,
    lc_frequency,
    nodal_impedance,
)

INDUCTANCE = 83.7e-12
CAPACITANCE = 100e-15
COIL_OHMS = 2.0
PARALLEL_OHMS = 1e3


def test_series_lc_minimum_at_55_ghz():
    # 1 / (2 pi sqrt(83.7 pH x 100 fF)) = 55.01 GHz
    assert lc_frequency(INDUCTANCE, CAPACITANCE) == pytest.approx(55.0e9, abs=0.1e9)


@pytest.mark.parametrize("series_ohms", [10, 30, 100, 300, 1000])
def test_closed_form_matches_nodal_solve(series_ohms):
    values = (series_ohms, INDUCTANCE, COIL_OHMS, CAPACITANCE, PARALLEL_OHMS)
    for frequency in (20e9, 55e9, 79e9, 140e9):
        closed = branch_impedance(frequency, *values)
        nodal = nodal_impedance(frequency, *values)
        assert abs(closed - nodal) <= 0.01 * abs(nodal)
    assert branch_frequency(*values) == pytest.approx(branch_frequency(*values, nodal=True), rel=0.01)


def test_minimum_is_not_the_zero_reactance_point():
    # With RS = 1 kohm the least |Z2| sits well above the 55 GHz series resonance
    values = (1000, INDUCTANCE, 0, CAPACITANCE, PARALLEL_OHMS)
    resonance = branch_frequency(*values)
    assert resonance > 70e9
    assert abs(branch_impedance(resonance, *values)) < abs(branch_impedance(55e9, *values))


def test_small_rs_and_large_rp_approach_the_lc_resonance():
    resonance = 1 / (2 * np.pi * np.sqrt(INDUCTANCE * CAPACITANCE))
    errors = [branch_frequency(series_ohms, INDUCTANCE, 0, CAPACITANCE, parallel_ohms) / resonance - 1
              for series_ohms, parallel_ohms in [(10, 1e3), (1, 1e4), (0.1, 1e5), (0, 1e6)]]
    assert errors == sorted(errors, reverse=True)
    assert abs(errors[-1]) < 1e-5


def test_large_rs_follows_the_hand_value():
    # For w CF RP >> 1, d|Z2|/dw = 0 gives w^4 L^2 CF^2 = 1 + 2 (RS + RL) / RP, so
    # fr2 = f0 (1 + 2 (RS + RL) / RP) ** (1/4). fr2 has no finite limit as RS grows,
    # it rises as RS ** (1/4), and the ratio to the hand value tends to 1.
    ratios = []
    for series_ohms in (1e3, 1e4, 1e5, 1e6):
        values = (series_ohms, INDUCTANCE, COIL_OHMS, CAPACITANCE, PARALLEL_OHMS)
        ratios.append(branch_frequency(*values, high=1e13) / branch_frequency_estimate(*values))
    assert ratios == pytest.approx(np.ones(4), abs=2e-4)
    assert abs(ratios[-1] - 1) < abs(ratios[0] - 1)


@pytest.mark.parametrize("top_farads, la_farads", [(1e-15, 2e-15), (2e-15, 1e-15)])
def test_terminal_capacitance_matches_nodal_solve(top_farads, la_farads):
    values = (4.5, 205e-12, 6.4, 45e-15, 1690.0)
    for frequency in (20e9, 55e9, 79e9, 140e9):
        closed = branch_impedance(frequency, *values, top_farads=top_farads, la_farads=la_farads)
        nodal = nodal_impedance(frequency, *values, top_farads=top_farads, la_farads=la_farads)
        assert abs(closed - nodal) <= 1e-9 * abs(nodal)


def test_terminal_capacitance_raises_the_inductive_branch():
    # At 79 GHz the branch is 12.09 + j 57.02 ohm. 2 fF at TOP alone adds
    # j 0.99 mS across it, so |Z| goes from 58.28 to 61.78 ohm, and the same
    # 2 fF at LA, behind RS, gives a little less.
    values = (4.5, 205e-12, 6.4, 45e-15, 1690.0)
    bare = abs(branch_impedance(79e9, *values))
    at_top = abs(branch_impedance(79e9, *values, top_farads=2e-15))
    at_la = abs(branch_impedance(79e9, *values, la_farads=2e-15))
    assert bare == pytest.approx(58.28, abs=0.01)
    assert at_top == pytest.approx(61.78, abs=0.01)
    assert bare < at_la < at_top
