"""Resonator branch against its closed form."""

from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .resonator import branch_impedance
from .table import read_table

BRANCH_FREQUENCIES = (55e9, 79e9)
CAPACITANCE_FREQUENCY = 1e9
COIL_FREQUENCY = 79e9
REFERENCE_OHMS = 50.0

# Allow for the rounding of frequencies in the files
TOLERANCE = 1e-6


def row_at(frequency, target, label):
    """Index of the sweep point at the target frequency; the sweep must hold it."""
    matches = np.flatnonzero(np.abs(frequency - target) <= target * TOLERANCE)
    if matches.size != 1:
        raise MeasurementError(f"{label}: no single point at {target / 1e9:g} GHz")
    return int(matches[0])


def port_impedance(s11, reference=REFERENCE_OHMS):
    if abs(1 - s11) < 1e-12:
        raise MeasurementError("S11 is 1, the branch is open")
    return reference * (1 + s11) / (1 - s11)


def positive(name, value):
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} is {value}, it must be positive")
    return float(value)


def not_negative(name, value):
    if not np.isfinite(value) or value < 0:
        raise MeasurementError(f"{name} is {value}, it must not be negative")
    return float(value)


def elements(dc, ac, sp):
    """RS and RP from the DC currents, CF and the terminal capacitance from admittances, L and RL from the coil's own port."""
    if len(dc["series_volts"]) != 1:
        raise MeasurementError(f"the DC table has {len(dc['series_volts'])} rows, expected 1")
    series_ohms = dc["series_volts"][0] / dc["series_amps"][0] if dc["series_amps"][0] else np.inf
    parallel_ohms = dc["parallel_volts"][0] / dc["parallel_amps"][0] if dc["parallel_amps"][0] else np.inf

    low = row_at(ac["frequency"], CAPACITANCE_FREQUENCY, "admittance at LB")
    omega = 2 * np.pi * CAPACITANCE_FREQUENCY
    capacitance = ac["lb_im"][low] / omega
    high = row_at(sp["frequency"], COIL_FREQUENCY, "S22 of the coil")
    coil = port_impedance(sp["s22_re"][high] + 1j * sp["s22_im"][high])
    inductance = coil.imag / (2 * np.pi * COIL_FREQUENCY)

    return {
        "series_ohms": positive("RS", series_ohms),
        "inductance": positive("L", inductance),
        "coil_ohms": positive("RL", coil.real),
        "capacitance": positive("CF", capacitance),
        "parallel_ohms": positive("RP", parallel_ohms),
        "top_farads": not_negative("C at TOP", ac["top_im"][low] / omega),
        "la_farads": not_negative("C at LA", ac["la_im"][low] / omega),
    }


def branch_errors(frequency, s11, values):
    """|Z| of the branch from S11 and from the closed form at each branch frequency."""
    simulated, closed = [], []
    for target in BRANCH_FREQUENCIES:
        index = row_at(frequency, target, "S11 of the branch")
        simulated.append(abs(port_impedance(s11[index])))
        closed.append(abs(branch_impedance(target, **values)))
    simulated, closed = np.array(simulated), np.array(closed)
    return simulated, closed, 100 * np.abs(simulated - closed) / closed


def measure_run(run_dir):
    run_dir = Path(run_dir)
    dc = read_table(run_dir / "filter_dc.txt", ["v-sweep", "series_volts", "series_amps", "parallel_volts", "parallel_amps"])
    ac = read_table(run_dir / "filter_ac.txt", ["frequency", "lb_im", "top_im", "la_im"])
    sp = read_table(run_dir / "filter_sp.txt", ["frequency", "s11_re", "s11_im", "s22_re", "s22_im"])

    values = elements(dc, ac, sp)
    simulated, closed, errors = branch_errors(sp["frequency"], sp["s11_re"] + 1j * sp["s11_im"], values)

    figures = {
        "rs_ohms": values["series_ohms"],
        "rp_ohms": values["parallel_ohms"],
        "cf_ff": values["capacitance"] * 1e15,
        "lf_ph": values["inductance"] * 1e12,
        "rl_ohms": values["coil_ohms"],
        "ctop_ff": values["top_farads"] * 1e15,
        "cla_ff": values["la_farads"] * 1e15,
    }
    for target, magnitude, error in zip(BRANCH_FREQUENCIES, simulated, errors):
        figures[f"z{target / 1e9:.0f}_ohms"] = float(magnitude)
        figures[f"error{target / 1e9:.0f}_pct"] = float(error)
    figures["branch_error_pct"] = float(np.max(errors))
    return figures
