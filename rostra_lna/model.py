"""Cascade model of the chain."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

from .band import decibels, delta, rollett_k
from .errors import MeasurementError
from .resonator import branch_impedance, least_impedance
from .table import print_figures, read_table

REFERENCE_OHMS = 50.0
REFERENCE_KELVIN = 290.0

# 50 to 110 GHz in 0.5 GHz steps
SWEEP = (50e9, 110e9, 121)
BAND = (76e9, 81e9)
PASS_FREQUENCY = 79e9
REJECT_FREQUENCY = 55e9

# Simulated sections, and the chain's order with the closed-form resonator
SECTIONS = ("input", "stage1", "stage2", "stage3", "stage4", "output")
CHAIN_ORDER = ("input", "stage1", "stage2", "stage3", "resonator", "stage4", "output")
STAGES = {"stage1": 1, "stage2": 2, "stage3": 3, "stage4": 4}

# Gain modes and the suffix of their files, GS at 0 and at the supply
MODES = {"high": "", "low": "_low"}

# Source impedances of the noise runs (R, L, C in series)
# Every source keeps 1 pH and a 1 nF block, which enter the fit exactly. With
# a 1 F block or a zero-ohm resistor in the source, ngspice's AC solution was
# off by about 0.1 % and the fit no longer closed.
SOURCES = (
    (50.0, 1e-12, 1e-9),
    (15.0, 1e-12, 1e-9),
    (150.0, 1e-12, 1e-9),
    (50.0, 100e-12, 1e-9),
    (30.0, 1e-12, 40e-15),
    (100.0, 60e-12, 1e-9),
)

# Resonator section, as drawn in circuits/rostra_lna.sp and circuits/coil.sp
COIL_HENRIES = 194e-12
COIL_Q = 15.0
COIL_Q_FREQUENCY = 79e9
PLATE_HENRIES = 11.2e-12
COUPLER_SIDE_UM = 5.1
FEED_OHMS = 0.5
WIRE_FARADS = 3e-15
ELEMENT_FREQUENCY = 1e9
ELEMENT_VOLTS = 0.1

# RS sweep of the model alone
SWEEP_OHMS = np.geomspace(10.0, 1000.0, 25)

# Refuse a noise fit worse than this, as a share of the section's F - 1
FIT_TOLERANCE = 1e-3

CURVE_COLUMNS = ("freq_ghz", "s21_db", "s11_db", "s22_db", "k", "delta", "nf_db")
SWEEP_COLUMNS = ("rs_ohm", "s21_min_db", "rejection_db", "suppression_db")
S_COLUMNS = ("frequency", "s11_re", "s11_im", "s21_re", "s21_im", "s12_re", "s12_im", "s22_re", "s22_im")


def frequency_grid():
    import skrf

    start, stop, points = SWEEP
    return skrf.Frequency.from_f(np.linspace(start, stop, points), unit="Hz")


def two_port(frequency, s11, s21, s12, s22):
    import skrf

    count = len(frequency.f)
    s = np.empty((count, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = (np.broadcast_to(value, count) for value in (s11, s21, s12, s22))
    return skrf.Network(frequency=frequency, s=s, z0=REFERENCE_OHMS)


def shunt_section(frequency, impedance):
    """An impedance from the through line to ground."""
    z = np.asarray(impedance, dtype=complex)
    s11 = -REFERENCE_OHMS / (2 * z + REFERENCE_OHMS)
    s21 = 2 * z / (2 * z + REFERENCE_OHMS)
    return two_port(frequency, s11, s21, s21, s11)


def series_section(frequency, impedance):
    """An impedance in series with the through line."""
    z = np.asarray(impedance, dtype=complex)
    s11 = z / (z + 2 * REFERENCE_OHMS)
    s21 = 2 * REFERENCE_OHMS / (z + 2 * REFERENCE_OHMS)
    return two_port(frequency, s11, s21, s21, s11)


# Noise parameters

def noise_parameters(rn, c12, c22):
    """Fmin and Yopt from the cascade correlation matrix over 4 k T0 (Rn, C12, C22)."""
    rn = np.asarray(rn, dtype=float)
    if np.any(rn <= 0):
        raise MeasurementError("Rn is not positive, the section has no noise voltage")
    susceptance = np.imag(c12) / rn
    square = np.real(c22) / rn - susceptance**2

    # Clip rounding below zero, refuse a real negative
    if np.any(square < -1e-6 * np.real(c22) / rn):
        raise MeasurementError("noise correlation is not physical (Gopt squared is negative)")
    conductance = np.sqrt(np.maximum(square, 0.0))
    fmin = 1 + 2 * np.real(c12) + 2 * rn * conductance
    return fmin, conductance + 1j * susceptance


def set_noise(network, rn, c12, c22):
    """Give a two-port its noise through Fmin, Gamma_opt and Rn."""
    fmin, admittance = noise_parameters(rn, c12, c22)
    impedance = 1 / admittance
    gamma = (impedance - REFERENCE_OHMS) / (impedance + REFERENCE_OHMS)
    network.set_noise_a(network.frequency, 10 * np.log10(fmin), gamma, rn)
    return network


def fit_noise(source_impedances, factors):
    """Lane's fit of F = Fmin + Rn / Gs |Ys - Yopt|^2 at one frequency.

    F = A + B (Gs + Bs^2 / Gs) + C / Gs + D Bs / Gs is linear in A to D, with
    B = Rn, C = Rn |Yopt|^2 and the correlation C12 = (A - 1) / 2 - j D / 2.
    """
    admittance = 1 / np.asarray(source_impedances, dtype=complex)
    factors = np.asarray(factors, dtype=float)
    if len(factors) < 4:
        raise MeasurementError(f"{len(factors)} source impedances, the fit needs at least 4")
    g, b = admittance.real, admittance.imag
    terms = np.column_stack([np.ones_like(g), g + b**2 / g, 1 / g, b / g])

    # Scale the columns, which differ by some 10^4 in ohms and siemens
    scale = np.linalg.norm(terms, axis=0)
    solution, *_ = np.linalg.lstsq(terms / scale, factors, rcond=None)
    a, rn, c22, d = solution / scale

    # Refuse a fit that does not reproduce its own points
    residual = np.max(np.abs(terms @ (solution / scale) - factors))
    if residual > FIT_TOLERANCE * max(np.max(factors) - 1, 1e-6):
        raise MeasurementError(f"noise fit misses its points by {residual:.3g} in F")
    return rn, (a - 1) / 2 - 0.5j * d, c22


def passive_noise(network, kelvin):
    """Thermal noise of a reciprocal passive two-port at its own temperature."""
    z = network.z
    correlation_z = 4 * BOLTZMANN * kelvin * (z + np.conj(np.swapaxes(z, 1, 2))) / 2

    # Move the sources to the input: C_A = T C_Z T^H, T = [[1, -A11], [0, -A21]]
    abcd = network.a
    transform = np.zeros_like(abcd)
    transform[:, 0, 0] = 1
    transform[:, 0, 1] = -abcd[:, 0, 0]
    transform[:, 1, 1] = -abcd[:, 1, 0]
    correlation = transform @ correlation_z @ np.conj(np.swapaxes(transform, 1, 2))

    scaled = correlation / (4 * BOLTZMANN * REFERENCE_KELVIN)
    return set_noise(network, scaled[:, 0, 0].real, scaled[:, 0, 1], scaled[:, 1, 1].real)


# Resonator section

def coil_ohms(inductance=COIL_HENRIES):
    return 2 * np.pi * COIL_Q_FREQUENCY * inductance / COIL_Q


def coupler_impedance(frequency, capacitance):
    """CR: an lna_mim of side 5.1 um, with its plate inductance and feed."""
    omega = 2 * np.pi * np.asarray(frequency)
    plate = (8.772 + 0.44646 * COUPLER_SIDE_UM) * 1e-12
    return FEED_OHMS + 1j * omega * plate + 1 / (1j * omega * capacitance)


def branch_keywords(elements):
    """Z2's arguments, the drawn cell's TOP and LA capacitance included."""
    return {name: elements[name] for name in
            ("series_ohms", "inductance", "coil_ohms", "capacitance", "parallel_ohms", "top_farads", "la_farads")}


def resonator_section(frequency, elements, kelvin, branch=True):
    """Z2 and CWR from N4 to ground, then CR in series, with thermal noise."""
    f = frequency.f
    wire = 1 / (2j * np.pi * f * WIRE_FARADS)
    if branch:
        z2 = branch_impedance(f, **branch_keywords(elements))
        shunt = z2 * wire / (z2 + wire)
    else:
        shunt = wire
    section = shunt_section(frequency, shunt) ** series_section(frequency, coupler_impedance(f, elements["coupler_farads"]))
    return passive_noise(section, kelvin)


def branch_frequency(elements):
    """fr2, the frequency of least |Z2|."""
    keywords = branch_keywords(elements)
    return least_impedance(lambda frequency: branch_impedance(frequency, **keywords), 1e9, 1e12)


# Readers

def check_grid(frequency, path):
    expected = frequency_grid().f
    if len(frequency) != len(expected) or np.any(np.abs(frequency - expected) > expected * 1e-6):
        raise MeasurementError(f"{path}: sweep is not {SWEEP[0] / 1e9:g} to {SWEEP[1] / 1e9:g} GHz in {SWEEP[2]} points")


def mode_suffix(mode):
    if mode not in MODES:
        raise MeasurementError(f"gain mode '{mode}' is not one of {', '.join(MODES)}")
    return MODES[mode]


def port_voltages(path, parts):
    """Both port voltages of each part from one AC run."""
    columns = ["frequency"] + [f"{part}_{port}_{side}" for part in parts for port in ("v1", "v2") for side in ("re", "im")]
    table = read_table(path, columns)
    check_grid(table["frequency"], path)
    return {part: (table[f"{part}_v1_re"] + 1j * table[f"{part}_v1_im"],
                   table[f"{part}_v2_re"] + 1j * table[f"{part}_v2_im"]) for part in parts}


def read_two_ports(run_dir, parts, frequency=None, mode="high"):
    """S parameters of each part from a forward and a reverse run in one gain mode.

    Each part sits between two 50 ohm ports. The forward run drives port 1
    with an EMF of 1 V and the reverse run drives port 2, so S11 = 2 V1 - 1
    and S21 = 2 V2 forward, S12 = 2 V1 and S22 = 2 V2 - 1 reverse.
    """
    frequency = frequency_grid() if frequency is None else frequency
    suffix = mode_suffix(mode)
    forward = port_voltages(Path(run_dir) / f"ac_forward{suffix}.txt", parts)
    reverse = port_voltages(Path(run_dir) / f"ac_reverse{suffix}.txt", parts)
    networks = {}
    for part in parts:
        (v1, v2), (u1, u2) = forward[part], reverse[part]
        networks[part] = two_port(frequency, 2 * v1 - 1, 2 * v2, 2 * u1, 2 * u2 - 1)
    return networks


def read_factors(run_dir, part, mode="high"):
    """F of one section at each source impedance, against 4 k T0 R of the source."""
    suffix = mode_suffix(mode)
    factors = []
    for index, (ohms, _, _) in enumerate(SOURCES):
        path = Path(run_dir) / f"noise_{part}_z{index}{suffix}.txt"
        table = read_table(path, ["frequency", "inoise"])
        check_grid(table["frequency"], path)
        factors.append(1 + table["inoise"] ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * ohms))
    return np.array(factors)


def source_impedances(frequency):
    omega = 2 * np.pi * np.asarray(frequency)[:, None]
    ohms, henries, farads = (np.array(column) for column in zip(*SOURCES))
    return ohms + 1j * omega * henries + 1 / (1j * omega * farads)


def add_noise(network, run_dir, part, mode="high"):
    factors = read_factors(run_dir, part, mode)
    impedances = source_impedances(network.f)
    fits = [fit_noise(impedances[point], factors[:, point]) for point in range(len(network.f))]
    rn, c12, c22 = (np.array(values) for values in zip(*fits))
    return set_noise(network, rn, c12, c22)


def read_elements(run_dir):
    """RS, RP, CF, CR and the capacitance at TOP and LA from the block copies."""
    run_dir = Path(run_dir)
    dc = read_table(run_dir / "elements_dc.txt", ["v-sweep", "top_amps", "lb_amps"])
    ac = read_table(run_dir / "elements_ac.txt", ["frequency", "top_im", "la_im", "lb_im", "coupler_im"])
    if len(dc["top_amps"]) != 1 or len(ac["frequency"]) != 1:
        raise MeasurementError(f"{run_dir}: element tables must hold one row each")
    if abs(ac["frequency"][0] / ELEMENT_FREQUENCY - 1) > 1e-6:
        raise MeasurementError(f"{run_dir}: admittances are not at {ELEMENT_FREQUENCY / 1e9:g} GHz")
    omega = 2 * np.pi * ELEMENT_FREQUENCY

    values = {
        "series_ohms": ELEMENT_VOLTS / dc["top_amps"][0],
        "parallel_ohms": ELEMENT_VOLTS / dc["lb_amps"][0],
        "capacitance": ac["lb_im"][0] / omega,
        "top_farads": ac["top_im"][0] / omega,
        "la_farads": ac["la_im"][0] / omega,
        "coupler_farads": ac["coupler_im"][0] / omega,
    }
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"{run_dir}: {name} is {value}, it must be positive")
    values["inductance"] = COIL_HENRIES + PLATE_HENRIES
    values["coil_ohms"] = coil_ohms()
    return values


def chain_factor(run_dir, mode="high"):
    """F of the whole chain from a noiseless 50 ohm source."""
    path = Path(run_dir) / f"noise_chain{mode_suffix(mode)}.txt"
    table = read_table(path, ["frequency", "inoise"])
    check_grid(table["frequency"], path)
    return 1 + table["inoise"] ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * REFERENCE_OHMS)


# Cascade and figures

def cascade(sections):
    result = sections[0]
    for section in sections[1:]:
        result = result**section
    return result


def model_chain(sections, elements, kelvin, branch=True):
    frequency = sections["input"].frequency
    parts = dict(sections, resonator=resonator_section(frequency, elements, kelvin, branch))
    return cascade([parts[name] for name in CHAIN_ORDER])


def at(frequency, values, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] / target - 1) > 1e-6:
        raise MeasurementError(f"no sweep point at {target / 1e9:g} GHz")
    return float(values[index])


def gain_figures(network):
    f = network.f
    s21 = decibels(network.s[:, 1, 0])
    band = (f >= BAND[0] * (1 - 1e-6)) & (f <= BAND[1] * (1 + 1e-6))
    return {
        "s21_79_db": at(f, s21, PASS_FREQUENCY),
        "s21_55_db": at(f, s21, REJECT_FREQUENCY),
        "s21_min_db": float(np.min(s21[band])),
        "rejection_db": at(f, s21, PASS_FREQUENCY) - at(f, s21, REJECT_FREQUENCY),
    }


def noise_figure_db(network):
    return 10 * np.log10(np.real(network.nf(REFERENCE_OHMS)))


def rs_sweep(sections, elements, kelvin):
    """Least in-band S21, rejection and suppression of the model over RS."""
    reference = gain_figures(model_chain(sections, elements, kelvin, branch=False))
    rows = []
    for ohms in SWEEP_OHMS:
        figures = gain_figures(model_chain(sections, dict(elements, series_ohms=ohms), kelvin))
        rows.append((ohms, figures["s21_min_db"], figures["rejection_db"],
                     reference["s21_55_db"] - figures["s21_55_db"]))
    return np.array(rows)


def curves(network):
    s = network.s
    return np.column_stack([
        network.f / 1e9,
        decibels(s[:, 1, 0]),
        decibels(s[:, 0, 0]),
        decibels(s[:, 1, 1]),
        rollett_k(s, "model"),
        np.abs(delta(s)),
        noise_figure_db(network),
    ])


def write_csv(path, columns, rows):
    lines = [",".join(columns)] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_mode(run_dir, mode, frequency):
    """The chain, its sections with their noise, and the chain's F in one gain mode."""
    networks = read_two_ports(run_dir, ("chain",) + SECTIONS, frequency, mode)
    sections = {part: add_noise(networks[part], run_dir, part, mode) for part in SECTIONS}
    return sections, networks["chain"], chain_factor(run_dir, mode)


def measure_run(run_dir, kelvin):
    """Figures of the model bench from the files of one run; writes the three CSVs."""
    run_dir = Path(run_dir)
    frequency = frequency_grid()
    elements = read_elements(run_dir)
    sections, chain, factor = read_mode(run_dir, "high", frequency)
    low_sections, low_chain, low_factor = read_mode(run_dir, "low", frequency)

    model = model_chain(sections, elements, kelvin)
    low_model = model_chain(low_sections, elements, kelvin)
    reference = model_chain(sections, elements, kelvin, branch=False)
    write_csv(run_dir / "model_curves.csv", CURVE_COLUMNS, curves(model))
    write_csv(run_dir / "model_curves_low.csv", CURVE_COLUMNS, curves(low_model))
    write_csv(run_dir / "rs_sweep.csv", SWEEP_COLUMNS, rs_sweep(sections, elements, kelvin))

    ours, theirs = gain_figures(model), gain_figures(chain)
    figures = {
        "model_s21_79_db": ours["s21_79_db"],
        "chain_s21_79_db": theirs["s21_79_db"],
        "s21_error_db": abs(ours["s21_79_db"] - theirs["s21_79_db"]),
        "model_s21_min_db": ours["s21_min_db"],
        "chain_s21_min_db": theirs["s21_min_db"],
        "model_rejection_db": ours["rejection_db"],
        "chain_rejection_db": theirs["rejection_db"],
        "model_suppression_db": gain_figures(reference)["s21_55_db"] - ours["s21_55_db"],
        "model_nf_db": at(frequency.f, noise_figure_db(model), PASS_FREQUENCY),
        "chain_nf_db": at(frequency.f, 10 * np.log10(factor), PASS_FREQUENCY),
        "rs_ohms": elements["series_ohms"],
        "rp_ohms": elements["parallel_ohms"],
        "cf_ff": elements["capacitance"] * 1e15,
        "top_ff": elements["top_farads"] * 1e15,
        "la_ff": elements["la_farads"] * 1e15,
        "cr_ff": elements["coupler_farads"] * 1e15,
        "fr2_ghz": branch_frequency(elements) / 1e9,
    }
    for part in SECTIONS:
        figures[f"{part}_s21_79_db"] = at(frequency.f, decibels(sections[part].s[:, 1, 0]), PASS_FREQUENCY)
        figures[f"{part}_nfmin_79_db"] = at(frequency.f, sections[part].nfmin_db, PASS_FREQUENCY)

    # Low gain, GS at the supply
    low_ours, low_theirs = gain_figures(low_model), gain_figures(low_chain)
    figures.update({
        "lowgain_model_s21_79_db": low_ours["s21_79_db"],
        "lowgain_chain_s21_79_db": low_theirs["s21_79_db"],
        "lowgain_s21_error_db": abs(low_ours["s21_79_db"] - low_theirs["s21_79_db"]),
        "lowgain_model_rejection_db": low_ours["rejection_db"],
        "lowgain_chain_rejection_db": low_theirs["rejection_db"],
        "lowgain_model_nf_db": at(frequency.f, noise_figure_db(low_model), PASS_FREQUENCY),
        "lowgain_chain_nf_db": at(frequency.f, 10 * np.log10(low_factor), PASS_FREQUENCY),
        "model_gain_step_db": ours["s21_79_db"] - low_ours["s21_79_db"],
    })
    for part in ("stage2", "stage3"):
        figures[f"lowgain_{part}_s21_79_db"] = at(frequency.f, decibels(low_sections[part].s[:, 1, 0]), PASS_FREQUENCY)
    return figures


# Decks

def stage_line(prefix, part, node_in, node_out):
    stage = STAGES[part]
    return (f"X{part.upper()}{prefix} {node_in} {node_out} {prefix}b{stage} {prefix}e{stage} "
            f"{prefix}c{stage} {prefix}f{stage} vcc{prefix} 0 lna_{part} ladder=0")


def section_lines(prefix):
    """Every section of the chain between its own two nodes, on one core."""
    pins = " ".join(f"{prefix}{pin}{stage}" for stage in range(1, 5) for pin in ("c", "b", "e"))
    feeds = " ".join(f"{prefix}f{stage}" for stage in range(1, 5))
    lines = [
        f"LSUP{prefix} vsup vsup{prefix} {{lsup}}",
        f"RSUP{prefix} vsup{prefix} vcc{prefix} 0.3",
        f"IREF{prefix} 0 iref{prefix} 2.4m",
        f"XCORE{prefix} {pins} {feeds} vcc{prefix} 0 iref{prefix} pd fc lna_core",
    ]
    for part in SECTIONS:
        node_in, node_out = f"{prefix}{part}_in", f"{prefix}{part}_out"
        if part in STAGES:
            lines.append(stage_line(prefix, part, node_in, node_out))
        else:
            lines.append(f"X{part.upper()}{prefix} {node_in} {node_out} 0 lna_{part} ladder=0")
    lines += [f"CWF{stage}{prefix} {prefix}f{stage} 0 5f" for stage in range(1, 5)]

    # The N2 and N3 switches sit at the inputs of stages 2 and 3, and the N4
    # switch at stage 3's output, so the resonator section stays closed form.
    lines.append(f"XGS{prefix} {prefix}stage2_in {prefix}stage3_in {prefix}stage3_out gsn 0 lna_gain_step")
    # The overload detector taps RFOUT, so it loads the output section's far end
    lines.append(f"XDET{prefix} {prefix}output_out gsn pd {prefix}sat vcc{prefix} 0 lna_detect")
    return lines


def port_lines(prefix, part, blocked):
    """50 ohm ports on both ends of a part, each driven in its own run."""
    first = f"{prefix}{part}_p1" if blocked else f"{prefix}{part}_in"
    lines = [
        f"VF{part} {prefix}{part}_e1 0 dc 0 ac {{forward}}",
        f"RF{part} {prefix}{part}_e1 {first} 50",
        f"VR{part} {prefix}{part}_e2 0 dc 0 ac {{1 - forward}}",
        f"RR{part} {prefix}{part}_e2 {prefix}{part}_out 50",
    ]
    if blocked:
        lines.append(f"CB{part} {first} {prefix}{part}_in 1n")
    return lines, (first, f"{prefix}{part}_out")


def voltage_lines(parts, name):
    lines, vectors = [], []
    for part, (first, second) in parts.items():
        for port, node in (("v1", first), ("v2", second)):
            lines.append(f"let {part}_{port}_re = real(v({node}))")
            lines.append(f"let {part}_{port}_im = imag(v({node}))")
            vectors += [f"{part}_{port}_re", f"{part}_{port}_im"]
    lines.append(f"wrdata {name} {' '.join(vectors)}")
    return lines


def deck(header, netlist, root):
    """One deck: the element copies, the chain and its sections for S parameters and for noise, in both gain modes."""
    lines = [
        "rostra-lna cascade model blocks",
        f".include {header}",
        f".include {netlist}",
        f".include {root}/circuits/coil.sp",
        f".include {root}/circuits/rostra_lna.sp",
        "",
        "* operating point aid",
        "* Every analysis solves the operating point again. At slow_hot, with the",
        "* gain-step switches in place, gmin stepping took about 1500 Newton",
        "* iterations there, and about 370 with a 1 Tohm shunt on every node,",
        "* which moves the figures by less than 0.0001 dB.",
        ".option rshunt=1e12",
        "",
        "* supply feed of every copy",
        "* The cut sections and the chain each have their own bond wire. A cascade",
        "* cannot follow one stage reaching another through a shared feed, but",
        "* each collector coil returns to its own decoupled node, so the stages",
        "* share next to nothing there.",
        ".param lsup=1n",
        ".param forward=1",
        "VCC vsup 0 {vdd}",
        "VPD pd 0 0",
        "VFC fc 0 0",
        "",
        "* gain step, 0 high gain and 1 low gain",
        ".param gs=0",
        "VGS gsn 0 {gs*vdd}",
        "",
        "* lna_filter and CR's plates, one port driven at a time",
        f"VTOP etop 0 dc {ELEMENT_VOLTS} ac 1",
        "XFTOP etop 0 0 0 lna_filter",
        "VLA ela 0 dc 0 ac 1",
        "XFLA 0 ela 0 0 lna_filter",
        f"VLB elb 0 dc {ELEMENT_VOLTS} ac 1",
        "XFLB 0 0 elb 0 lna_filter",
        "VCR ecr 0 dc 0 ac 1",
        f"XCR ecr 0 cap_cmim w={COUPLER_SIDE_UM}u l={COUPLER_SIDE_UM}u",
        "",
        "* whole chain between two ports",
        "LSUPA vsup vsupa {lsup}",
        "RSUPA vsupa vcca 0.3",
        "IREFA 0 irefa 2.4m",
        "XCHAIN schain_in schain_out vcca 0 irefa pd fc gsn sata rostra_lna ladder=0",
    ]
    chain_ports, ports = port_lines("s", "chain", False)
    lines += chain_ports
    nodes = {"chain": ports}
    lines += [
        "",
        "* sections between their own ports",
        "* A stage's input carries its base bias through LB, so its port is",
        "* DC-blocked to leave the bias as in the chain.",
    ]
    lines += section_lines("s")
    for part in SECTIONS:
        section_ports, nodes[part] = port_lines("s", part, part in STAGES)
        lines += section_ports
    lines += [
        "",
        "* sections for noise, each from a noiseless source of altered impedance",
        "* into a noiseless 50 ohm load",
    ]
    lines += section_lines("n")
    ohms, henries, farads = SOURCES[0]
    for part in SECTIONS:
        lines += [
            f"VN{part} ns{part} 0 dc 0 ac 1",
            f"RN{part} ns{part} nr{part} {ohms} noisy=0",
            f"LN{part} nr{part} nl{part} {henries}",
            f"CN{part} nl{part} n{part}_in {farads}",
            f"RLN{part} n{part}_out 0 50 noisy=0",
        ]
    lines += [
        "* the input section's RFIN has no DC path through the source cap",
        "RDCNinput ninput_in 0 1G noisy=0",
        "",
        "* whole chain for noise, noiseless 50 ohm source and load",
        "LSUPC vsup vsupc {lsup}",
        "RSUPC vsupc vccc 0.3",
        "IREFC 0 irefc 2.4m",
        "VNC c_src 0 dc 0 ac 1",
        "RNC c_src c_in 50 noisy=0",
        "XCHAINN c_in c_out vccc 0 irefc pd fc gsn satc rostra_lna ladder=0",
        "RLC c_out 0 50 noisy=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* write the element copies' DC currents and admittances",
        f"dc VTOP {ELEMENT_VOLTS} {ELEMENT_VOLTS} {ELEMENT_VOLTS}",
        "let top_amps = -i(VTOP)",
        "let lb_amps = -i(VLB)",
        "wrdata elements_dc.txt top_amps lb_amps",
        f"ac lin 1 {ELEMENT_FREQUENCY:g} {ELEMENT_FREQUENCY:g}",
        "let top_im = imag(-i(VTOP))",
        "let la_im = imag(-i(VLA))",
        "let lb_im = imag(-i(VLB))",
        "let coupler_im = imag(-i(VCR))",
        "wrdata elements_ac.txt top_im la_im lb_im coupler_im",
    ]
    for mode, suffix in MODES.items():
        lines += mode_lines(nodes, mode, suffix)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def mode_lines(nodes, mode, suffix):
    """Control lines of one gain mode: both AC runs, then every noise run."""
    start, stop, points = SWEEP
    lines = ["", f"* switch to {mode} gain"]
    lines += [f"alterparam gs={int(mode == 'low')}", "alterparam forward=1", "reset"]
    lines += [
        "",
        "* write the port voltages, port 1 driven then port 2",
        f"ac lin {points} {start:g} {stop:g}",
    ]
    lines += voltage_lines(nodes, f"ac_forward{suffix}.txt")
    lines += ["alterparam forward=0", "reset", f"ac lin {points} {start:g} {stop:g}"]
    lines += voltage_lines(nodes, f"ac_reverse{suffix}.txt")

    for index, (ohms, henries, farads) in enumerate(SOURCES):
        lines += ["", f"* write each section's input noise from source {index}"]
        for part in SECTIONS:
            lines += [f"alter RN{part} = {ohms}", f"alter LN{part} = {henries}", f"alter CN{part} = {farads}"]
        for part in SECTIONS:
            lines += [
                f"noise v(n{part}_out) VN{part} lin {points} {start:g} {stop:g}",
                "setplot previous",
                "let inoise = inoise_spectrum",
                f"wrdata noise_{part}_z{index}{suffix}.txt inoise",
                "destroy all",
            ]
    lines += [
        "",
        "* write the chain's input noise",
        f"noise v(c_out) VNC lin {points} {start:g} {stop:g}",
        "setplot previous",
        "let inoise = inoise_spectrum",
        f"wrdata noise_chain{suffix}.txt inoise",
    ]
    return lines


def simulate(run_dir, header, netlist, root):
    """Write the deck into the run folder and run ngspice there."""
    run_dir = Path(run_dir)
    (run_dir / "model.sp").write_text(deck(header, netlist, root))
    try:
        result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=run_dir, capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        raise MeasurementError("ngspice ran past 900 s on model.sp") from None
    (run_dir / "model.log").write_text(result.stdout + result.stderr)

    # ngspice exits 0 after most errors, so read its log as well
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "doAnalyses" in line]
    if result.returncode != 0 or errors:
        shown = "\n".join(errors[:10]) or result.stderr[-2000:]
        raise MeasurementError(f"ngspice failed on model.sp (exit {result.returncode}):\n{shown}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set, run the model through signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rostra_lna.model",
                                     description="Cascade the chain's sections and print 'name = number' figures.")
    parser.add_argument("run_dir", type=Path, nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--measure-only", action="store_true", help="measure the files of an earlier run")
    arguments = parser.parse_args(argv)

    try:
        run_dir = arguments.run_dir or Path(environment("SIGNOFF_DIR"))
        if not run_dir.is_dir():
            raise MeasurementError(f"{run_dir}: run folder not found")
        kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
        if not arguments.measure_only:
            root = Path(__file__).resolve().parents[1]
            print("model: simulating the chain, its sections and the filter's elements", file=sys.stderr)
            simulate(run_dir, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), root)
        print("model: fitting noise and cascading", file=sys.stderr)
        print_figures(measure_run(run_dir, kelvin))
    except MeasurementError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
