"""Resonator branch closed forms."""

import numpy as np
from scipy.optimize import minimize_scalar

from .errors import MeasurementError

SCAN_POINTS = 400


def series_lc(frequency, inductance, capacitance):
    omega = 2 * np.pi * np.asarray(frequency)
    return 1j * omega * inductance + 1 / (1j * omega * capacitance)


def branch_impedance(frequency, series_ohms, inductance, coil_ohms, capacitance, parallel_ohms,
                     top_farads=0.0, la_farads=0.0):
    """RS, then the coil (L with RL), then CF in parallel with RP, to ground.

    top_farads and la_farads are the drawn cell's own capacitance to ground at
    its TOP and LA terminals, on either side of RS.
    """
    omega = 2 * np.pi * np.asarray(frequency)
    shunt = parallel_ohms / (1 + 1j * omega * capacitance * parallel_ohms)
    beyond_la = 1 / (1 / (coil_ohms + 1j * omega * inductance + shunt) + 1j * omega * la_farads)
    return 1 / (1 / (series_ohms + beyond_la) + 1j * omega * top_farads)


def nodal_impedance(frequency, series_ohms, inductance, coil_ohms, capacitance, parallel_ohms,
                    top_farads=0.0, la_farads=0.0):
    """Same branch by nodal analysis: nodes TOP, LA and LB, 1 A into TOP."""
    omega = 2 * np.pi * float(frequency)
    series = 1 / series_ohms
    coil = 1 / (coil_ohms + 1j * omega * inductance)
    shunt = 1j * omega * capacitance + 1 / parallel_ohms

    admittance = np.array([
        [series + 1j * omega * top_farads, -series, 0],
        [-series, series + coil + 1j * omega * la_farads, -coil],
        [0, -coil, coil + shunt],
    ])
    voltages = np.linalg.solve(admittance, np.array([1.0, 0.0, 0.0]))
    return voltages[0]


def least_impedance(impedance, low, high):
    """Frequency of least |Z| between the bounds, from a log scan then a bounded search."""
    scan = np.geomspace(low, high, SCAN_POINTS)
    magnitudes = [abs(impedance(frequency)) for frequency in scan]
    best = int(np.argmin(magnitudes))
    if best in (0, SCAN_POINTS - 1):
        raise MeasurementError(
            f"least |Z| lies at the edge of {low / 1e9:g} to {high / 1e9:g} GHz, widen the search"
        )

    result = minimize_scalar(
        lambda frequency: abs(impedance(frequency)),
        bounds=(scan[best - 1], scan[best + 1]),
        method="bounded",
        options={"xatol": scan[best] * 1e-9},
    )
    return float(result.x)


def lc_frequency(inductance, capacitance, low=1e9, high=1e12):
    return least_impedance(lambda frequency: series_lc(frequency, inductance, capacitance), low, high)


def branch_frequency(series_ohms, inductance, coil_ohms, capacitance, parallel_ohms, low=1e9, high=1e12, nodal=False):
    """fr2, the frequency of least |Z2|."""
    model = nodal_impedance if nodal else branch_impedance
    return least_impedance(
        lambda frequency: model(frequency, series_ohms, inductance, coil_ohms, capacitance, parallel_ohms),
        low,
        high,
    )


def branch_frequency_estimate(series_ohms, inductance, coil_ohms, capacitance, parallel_ohms):
    """Hand value of fr2 for w CF RP >> 1: f0 (1 + 2 (RS + RL) / RP) ** (1/4)."""
    resonance = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    return resonance * (1 + 2 * (series_ohms + coil_ohms) / parallel_ohms) ** 0.25
