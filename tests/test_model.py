"""Cascade model of the chain."""

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from rostra_lna import MeasurementError
from rostra_lna import model
from rostra_lna.resonator import branch_impedance

GHZ = 1e9
PADS = {"first": (20, 100, 30), "second": (10, 50, 40), "swapped": (30, 100, 20)}

# Resonator elements near the drawn ones, with TOP and LA left bare
ELEMENTS = {
    "series_ohms": 4.5,
    "inductance": 205.2e-12,
    "coil_ohms": 6.42,
    "capacitance": 48e-15,
    "parallel_ohms": 1690.0,
    "top_farads": 0.0,
    "la_farads": 0.0,
    "coupler_farads": 40e-15,
}


def parallel(first, second):
    return first * second / (first + second)


def pad_z(series_in, shunt, series_out):
    return np.array([[series_in + shunt, shunt], [shunt, series_out + shunt]], dtype=complex)


def pad_s(values, z0=50.0):
    """S = (Z - z0) (Z + z0)^-1 of a T pad."""
    z = pad_z(*values)
    return (z - z0 * np.eye(2)) @ np.linalg.inv(z + z0 * np.eye(2))


def cascade_hand(first, second, z0=50.0):
    """S11, S21 and S22 of two T pads in a row, by voltage division from a 2 V EMF."""
    a1, a2, a3 = first
    b1, b2, b3 = second
    into_second = b1 + parallel(b2, b3 + z0)
    into_first = a1 + parallel(a2, a3 + into_second)
    out_of_first = a3 + parallel(a2, a1 + z0)
    out_of_second = b3 + parallel(b2, b1 + out_of_first)

    port = 2 * into_first / (into_first + z0)
    middle = port * parallel(a2, a3 + into_second) / into_first
    joint = middle * into_second / (a3 + into_second)
    middle = joint * parallel(b2, b3 + z0) / into_second
    s21 = middle * z0 / (b3 + z0)
    return (into_first - z0) / (into_first + z0), s21, (out_of_second - z0) / (out_of_second + z0)


def available_gain(z, source):
    """Ga of a resistive two-port from a source impedance, from its Z matrix."""
    output = z[1, 1] - z[0, 1] * z[1, 0] / (z[0, 0] + source)
    open_circuit = z[1, 0] / (z[0, 0] + source)
    return abs(open_circuit) ** 2 * source.real / output.real


@pytest.fixture
def pads(spice):
    print("running the pad decks")
    spice("model_pads.sp")
    return spice("model_pad_noise.sp")


def test_pad_sections_match_hand_values(pads):
    networks = model.read_two_ports(pads, tuple(PADS))
    for name, values in PADS.items():
        hand = pad_s(values)
        print(f"{name}: S11 {networks[name].s[0, 0, 0].real:.6f}, S21 {networks[name].s[0, 1, 0].real:.6f}")
        assert networks[name].s == pytest.approx(np.broadcast_to(hand, (121, 2, 2)), abs=1e-6)

    # Hand values: Zin = 20 + 100 || 80 = 64.44 ohm, Zout = 30 + 100 || 70 = 71.18 ohm
    assert networks["first"].s[0, 0, 0].real == pytest.approx(0.126214, abs=1e-6)
    assert networks["first"].s[0, 1, 1].real == pytest.approx(0.174757, abs=1e-6)
    assert networks["first"].s[0, 1, 0].real == pytest.approx(0.485437, abs=1e-6)


def test_one_way_section_keeps_its_direction(pads):
    amplifier = model.read_two_ports(pads, ("amplifier",))["amplifier"]

    # Hand values: S11 = (100 - 50) / 150, S22 = (200 - 50) / 250,
    # S21 = -0.01 S x 2 V x 100 / 150 x (200 || 50) = -0.5333, S12 = 0
    print(f"one-way: S21 {amplifier.s[0, 1, 0].real:.6f}, S12 {abs(amplifier.s[0, 0, 1]):.2e}")
    hand = np.array([[1 / 3, 0], [-0.01 * 2 * 100 / 150 * 40, 0.6]])
    assert amplifier.s == pytest.approx(np.broadcast_to(hand, (121, 2, 2)), abs=1e-6)


def test_cascade_of_two_pads(pads):
    networks = model.read_two_ports(pads, ("first", "second"))
    chain = model.cascade([networks["first"], networks["second"]])
    s11, s21, s22 = cascade_hand(PADS["first"], PADS["second"])

    # Hand values: 20 + 100 || (30 + 10 + 50 || 90) = 61.91 ohm in
    print(f"cascade: S11 {chain.s[0, 0, 0].real:.6f} (hand {s11:.6f}), S21 {chain.s[0, 1, 0].real:.6f} (hand {s21:.6f})")
    assert (s11, s21) == pytest.approx((0.106415, 0.185391), abs=1e-6)
    assert chain.s[:, 0, 0] == pytest.approx(np.full(121, s11), abs=1e-6)
    assert chain.s[:, 1, 1] == pytest.approx(np.full(121, s22), abs=1e-6)
    assert chain.s[:, 1, 0] == pytest.approx(np.full(121, s21), abs=1e-6)
    assert chain.s[:, 0, 1] == pytest.approx(np.full(121, s21), abs=1e-6)


def test_section_swapped_end_for_end(pads):
    networks = model.read_two_ports(pads, tuple(PADS))
    first, swapped = networks["first"], networks["swapped"]

    # The reversed pad trades S11 for S22, and the arms are unequal
    print(f"S11 {first.s[0, 0, 0].real:.6f} and {swapped.s[0, 0, 0].real:.6f}")
    assert swapped.s[:, 0, 0] == pytest.approx(first.s[:, 1, 1], abs=1e-6)
    assert swapped.s[:, 1, 1] == pytest.approx(first.s[:, 0, 0], abs=1e-6)
    assert abs(first.s[0, 0, 0] - swapped.s[0, 0, 0]) > 0.04

    # The cascade sees which end faces the next section
    forward = model.cascade([first, networks["second"]])
    backward = model.cascade([swapped, networks["second"]])
    s11, _, s22 = cascade_hand(PADS["swapped"], PADS["second"])
    assert backward.s[0, 0, 0].real == pytest.approx(s11, abs=1e-6)
    assert backward.s[0, 1, 1].real == pytest.approx(s22, abs=1e-6)
    assert abs(forward.s[0, 0, 0] - backward.s[0, 0, 0]) > 0.04
    assert abs(forward.s[0, 1, 1] - backward.s[0, 1, 1]) > 0.005


def test_missing_section_file(pads):
    (pads / "ac_reverse.txt").unlink()
    print("reading without ac_reverse.txt")
    with pytest.raises(MeasurementError, match="not found"):
        model.read_two_ports(pads, ("first",))


def test_truncated_section_file(pads):
    path = pads / "ac_forward.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    print("reading a half-written ac_forward.txt")
    with pytest.raises(MeasurementError, match="truncated"):
        model.read_two_ports(pads, ("first",))


def test_section_of_another_sweep(pads):
    path = pads / "ac_forward.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-1]))
    with pytest.raises(MeasurementError, match="sweep"):
        model.read_two_ports(pads, ("first",))


def test_shunt_section_matches_nodal_solve():
    frequency = model.frequency_grid()
    z2 = branch_impedance(frequency.f, **{name: ELEMENTS[name] for name in
                                          ("series_ohms", "inductance", "coil_ohms", "capacitance", "parallel_ohms")})
    section = model.shunt_section(frequency, z2)

    # Nodal solve of the branch between two 50 ohm ports: port node, LA side, LB
    omega = 2 * np.pi * frequency.f
    for index in (10, 58):
        w = omega[index]
        series = 1 / (ELEMENTS["series_ohms"] + ELEMENTS["coil_ohms"] + 1j * w * ELEMENTS["inductance"])
        shunt = 1j * w * ELEMENTS["capacitance"] + 1 / ELEMENTS["parallel_ohms"]
        admittance = np.array([[2 / 50 + series, -series], [-series, series + shunt]])
        port, _ = np.linalg.solve(admittance, np.array([2 / 50, 0]))
        print(f"{frequency.f[index] / GHZ:g} GHz: S21 {section.s[index, 1, 0]:.6f}, nodal {port:.6f}")
        assert section.s[index, 1, 0] == pytest.approx(port, rel=1e-9)
        assert section.s[index, 0, 0] == pytest.approx(port - 1, rel=1e-9)
        assert section.s[index, 1, 1] == pytest.approx(port - 1, rel=1e-9)

    # Hand value at 55 GHz: 10.92 + j 70.91 ohm + 1690 / (1 + j 28.03) ohm = 13.07 + j 10.70 ohm
    assert z2[10] == pytest.approx(13.068 + 10.703j, abs=2e-3)
    assert section.s_db[10, 1, 0] == pytest.approx(20 * np.log10(2 * abs(z2[10]) / abs(2 * z2[10] + 50)), abs=1e-9)


def test_resonator_section_matches_nodal_solve():
    frequency = model.frequency_grid()
    section = model.resonator_section(frequency, ELEMENTS, 290.0)
    plate = (8.772 + 0.44646 * 5.1) * 1e-12

    # Nodes: N4, LA side of the coil, LB, CR's inner node, N4B
    for index in (10, 58, 120):
        w = 2 * np.pi * frequency.f[index]
        coil = 1 / (ELEMENTS["series_ohms"] + ELEMENTS["coil_ohms"] + 1j * w * ELEMENTS["inductance"])
        bottom = 1j * w * ELEMENTS["capacitance"] + 1 / ELEMENTS["parallel_ohms"]
        feed = 1 / (0.5 + 1j * w * plate)
        plates = 1j * w * ELEMENTS["coupler_farads"]
        wire = 1j * w * 3e-15
        admittance = np.array([
            [1 / 50 + coil + wire + feed, -coil, -feed, 0],
            [-coil, coil + bottom, 0, 0],
            [-feed, 0, feed + plates, -plates],
            [0, 0, -plates, plates + 1 / 50],
        ])
        voltages = np.linalg.solve(admittance, np.array([2 / 50, 0, 0, 0]))
        print(f"{frequency.f[index] / GHZ:g} GHz: S21 {section.s[index, 1, 0]:.6f}, nodal {voltages[3]:.6f}")
        assert section.s[index, 1, 0] == pytest.approx(voltages[3], rel=1e-9)
        assert section.s[index, 0, 0] == pytest.approx(voltages[0] - 1, rel=1e-9)


def test_noise_fit_of_hand_parameters():
    fmin, rn, optimum = 2.0, 20.0, 0.015 - 0.005j
    impedances = model.source_impedances(np.array([79 * GHZ]))[0]
    admittance = 1 / impedances
    factors = fmin + rn / admittance.real * np.abs(admittance - optimum) ** 2

    fitted_rn, c12, c22 = model.fit_noise(impedances, factors)
    fitted_fmin, fitted_optimum = model.noise_parameters(fitted_rn, c12, c22)
    print(f"Fmin {fitted_fmin:.6f}, Rn {fitted_rn:.6f}, Yopt {fitted_optimum:.6f}")
    assert fitted_rn == pytest.approx(rn, rel=1e-9)
    assert fitted_fmin == pytest.approx(fmin, rel=1e-9)
    assert fitted_optimum == pytest.approx(optimum, rel=1e-9)


def test_noise_fit_refuses_scattered_points():
    impedances = model.source_impedances(np.array([79 * GHZ]))[0]
    factors = np.array([2.0, 3.0, 2.5, 4.0, 2.2, 5.0])
    with pytest.raises(MeasurementError, match="misses"):
        model.fit_noise(impedances, factors)
    with pytest.raises(MeasurementError, match="at least 4"):
        model.fit_noise(impedances[:3], factors[:3])


def test_noise_fit_of_pad(pads):
    network = model.read_two_ports(pads, ("first",))["first"]
    noisy = model.add_noise(network, pads, "first")
    z = pad_z(*PADS["first"])

    # At 290 K a passive two-port has F = 1 / Ga from every source
    for source in (50.0, 35 + 20j, 120 - 45j):
        hand = 1 / available_gain(z, complex(source))
        print(f"source {source}: F {noisy.nf(source)[58].real:.6f}, hand {hand:.6f}")
        assert noisy.nf(source)[58].real == pytest.approx(hand, rel=1e-6)

    # Fmin is one over the pad's greatest available gain
    sources = np.linspace(10, 400, 4000)
    best = 1 / max(available_gain(z, complex(ohms)) for ohms in sources)
    assert noisy.nfmin[58] == pytest.approx(best, rel=1e-5)
    assert 10 * np.log10(noisy.nf(50.0)[0].real) == pytest.approx(10 * np.log10(4.114), abs=1e-3)

    # The thermal noise of the pad's own Z matrix gives the same parameters
    passive = model.passive_noise(network.copy(), 290.0)
    assert passive.rn == pytest.approx(noisy.rn, rel=1e-6)
    assert passive.nfmin == pytest.approx(noisy.nfmin, rel=1e-6)
    assert passive.nf(35 + 20j) == pytest.approx(noisy.nf(35 + 20j), rel=1e-6)


def test_noise_follows_temperature(pads):
    network = model.read_two_ports(pads, ("first",))["first"]
    cold = model.passive_noise(network.copy(), 290.0).nf(50.0)[0].real
    hot = model.passive_noise(network.copy(), 580.0).nf(50.0)[0].real
    print(f"F at 290 K {cold:.4f}, at 580 K {hot:.4f}")
    assert hot - 1 == pytest.approx(2 * (cold - 1), rel=1e-9)


def test_missing_noise_file(pads):
    (pads / "noise_first_z3.txt").unlink()
    network = model.read_two_ports(pads, ("first",))["first"]
    with pytest.raises(MeasurementError, match="noise_first_z3.txt: file not found"):
        model.add_noise(network, pads, "first")


def test_resonator_suppresses_near_its_resonance():
    frequency = model.frequency_grid()
    with_branch = model.resonator_section(frequency, ELEMENTS, 300.0)
    without = model.resonator_section(frequency, ELEMENTS, 300.0, branch=False)
    loss_55 = without.s_db[10, 1, 0] - with_branch.s_db[10, 1, 0]
    loss_79 = without.s_db[58, 1, 0] - with_branch.s_db[58, 1, 0]
    print(f"branch costs {loss_55:.2f} dB at 55 GHz and {loss_79:.2f} dB at 79 GHz between 50 ohm ports")
    assert loss_55 > 3 * loss_79
    assert model.branch_frequency(ELEMENTS) == pytest.approx(50.6 * GHZ, rel=0.01)


def test_factor_uses_reference_temperature(pads):
    # A density of 4 k 290 K R, the source's own, is F = 2 at every source
    for index, (ohms, _, _) in enumerate(model.SOURCES):
        rows = [" frequency       inoise"]
        rows += [f" {f:.8e} {np.sqrt(4 * BOLTZMANN * 290 * ohms):.8e}" for f in model.frequency_grid().f]
        (pads / f"noise_first_z{index}.txt").write_text("\n".join(rows) + "\n")
    factors = model.read_factors(pads, "first")
    print(f"F from 4 k 290 K R: {factors.min():.8f} to {factors.max():.8f}")
    assert factors == pytest.approx(np.full_like(factors, 2.0), rel=1e-7)


# Both gain modes

# Section losses of the synthetic run in dB, every section a matched pad
LOSSES = {
    "high": {part: 1.0 for part in model.SECTIONS},
    "low": {part: {"stage2": 5.0, "stage3": 10.0}.get(part, 1.0) for part in model.SECTIONS},
}

# The chain's S21 against the model's and its F, in each mode
CHAIN_OFFSETS = {"high": -0.25, "low": 0.6}
CHAIN_FACTORS = {"high": 2.0, "low": 25.0}


def matched_pad(frequency, loss_db):
    gain = 10 ** (-loss_db / 20)
    return model.passive_noise(model.two_port(frequency, 0, gain, gain, 0), 290.0)


def port_columns(frequency, networks):
    """Port voltages of each part, forward and reverse, as the deck writes them."""
    forward, reverse = {"frequency": frequency.f}, {"frequency": frequency.f}
    for part, network in networks.items():
        s = network.s
        voltages = {
            "forward": ((s[:, 0, 0] + 1) / 2, s[:, 1, 0] / 2),
            "reverse": (s[:, 0, 1] / 2, (s[:, 1, 1] + 1) / 2),
        }
        for columns, direction in ((forward, "forward"), (reverse, "reverse")):
            for port, value in zip(("v1", "v2"), voltages[direction]):
                columns[f"{part}_{port}_re"] = value.real
                columns[f"{part}_{port}_im"] = value.imag
    return forward, reverse


def noise_density(factor, ohms):
    return np.sqrt((factor - 1) * 4 * BOLTZMANN * 290.0 * ohms)


@pytest.fixture
def synthetic_run(tmp_path, write_table):
    """A run folder of matched pads in both modes, with a chain a known step off the model."""
    frequency = model.frequency_grid()
    omega = 2 * np.pi * model.ELEMENT_FREQUENCY

    # Element copies
    write_table(tmp_path / "elements_dc.txt", {"v-sweep": [0.1], "top_amps": [0.1 / 4.5], "lb_amps": [0.1 / 1690]})
    write_table(tmp_path / "elements_ac.txt", {
        "frequency": [model.ELEMENT_FREQUENCY],
        "top_im": [omega * 1e-15],
        "la_im": [omega * 1e-15],
        "lb_im": [omega * 48e-15],
        "coupler_im": [omega * 40e-15],
    })
    elements = model.read_elements(tmp_path)
    resonator = model.resonator_section(frequency, elements, 290.0).s[:, 1, 0]

    # Sections and chain of each mode
    impedances = model.source_impedances(frequency.f)
    for mode, suffix in model.MODES.items():
        networks = {part: matched_pad(frequency, loss) for part, loss in LOSSES[mode].items()}
        total = sum(LOSSES[mode].values())
        s21 = resonator * 10 ** ((CHAIN_OFFSETS[mode] - total) / 20)
        networks = {"chain": model.two_port(frequency, 0, s21, s21, 0), **networks}
        forward, reverse = port_columns(frequency, networks)
        write_table(tmp_path / f"ac_forward{suffix}.txt", forward)
        write_table(tmp_path / f"ac_reverse{suffix}.txt", reverse)

        for part in model.SECTIONS:
            for index, (ohms, _, _) in enumerate(model.SOURCES):
                factor = networks[part].nf(impedances[:, index]).real
                write_table(tmp_path / f"noise_{part}_z{index}{suffix}.txt",
                            {"frequency": frequency.f, "inoise": noise_density(factor, ohms)})
        factor = np.full(len(frequency.f), CHAIN_FACTORS[mode])
        write_table(tmp_path / f"noise_chain{suffix}.txt",
                    {"frequency": frequency.f, "inoise": noise_density(factor, model.REFERENCE_OHMS)})
    return tmp_path


def test_both_modes_known_answer(synthetic_run):
    print("measuring a synthetic run of matched pads in both modes")
    figures = model.measure_run(synthetic_run, 290.0)
    for name in ("model_s21_79_db", "lowgain_model_s21_79_db", "s21_error_db", "lowgain_s21_error_db",
                 "model_nf_db", "lowgain_model_nf_db", "model_gain_step_db"):
        print(f"{name} = {figures[name]:.6f}")

    # Hand values: stages 2 and 3 lose 4 and 9 dB more in low gain
    assert figures["s21_error_db"] == pytest.approx(0.25, abs=1e-6)
    assert figures["lowgain_s21_error_db"] == pytest.approx(0.6, abs=1e-6)
    assert figures["model_gain_step_db"] == pytest.approx(13.0, abs=1e-6)
    assert figures["lowgain_chain_s21_79_db"] - figures["chain_s21_79_db"] == pytest.approx(-12.15, abs=1e-6)
    assert figures["lowgain_stage2_s21_79_db"] == pytest.approx(-5.0, abs=1e-6)
    assert figures["lowgain_stage3_s21_79_db"] == pytest.approx(-10.0, abs=1e-6)
    assert figures["stage3_s21_79_db"] == pytest.approx(-1.0, abs=1e-6)

    # A passive cascade at 290 K has F = 1 / Ga, so the step shows in the noise too
    assert figures["lowgain_model_nf_db"] - figures["model_nf_db"] == pytest.approx(13.0, abs=0.05)
    assert figures["chain_nf_db"] == pytest.approx(10 * np.log10(2.0), abs=1e-6)
    assert figures["lowgain_chain_nf_db"] == pytest.approx(10 * np.log10(25.0), abs=1e-6)


def test_low_gain_curves(synthetic_run):
    figures = model.measure_run(synthetic_run, 290.0)
    for name, key in (("model_curves.csv", "model_s21_79_db"), ("model_curves_low.csv", "lowgain_model_s21_79_db")):
        lines = (synthetic_run / name).read_text().splitlines()
        assert lines[0] == ",".join(model.CURVE_COLUMNS)
        rows = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
        point = rows[np.argmin(np.abs(rows[:, 0] - 79.0))]
        print(f"{name}: {len(rows)} rows, S21 {point[1]:.4f} dB at {point[0]:g} GHz")
        assert len(rows) == model.SWEEP[2]
        assert point[1] == pytest.approx(figures[key], abs=1e-4)


@pytest.mark.parametrize("name", ["ac_forward_low.txt", "ac_reverse_low.txt", "noise_stage3_z4_low.txt",
                                  "noise_chain_low.txt"])
def test_missing_low_gain_file(synthetic_run, name):
    (synthetic_run / name).unlink()
    print(f"measuring without {name}")
    with pytest.raises(MeasurementError, match=f"{name}: file not found"):
        model.measure_run(synthetic_run, 290.0)


def test_unknown_mode(pads):
    with pytest.raises(MeasurementError, match="gain mode 'middle'"):
        model.read_two_ports(pads, ("first",), mode="middle")


def test_deck_cuts_and_switches_as_the_chain():
    text = model.deck("header.spice", "cells.spice", "/root")
    lines = text.splitlines()

    # GS reaches both chains, and the switches hang on the cut sections
    assert "VGS gsn 0 {gs*vdd}" in lines
    assert ".param gs=0" in lines
    assert "XCHAIN schain_in schain_out vcca 0 irefa pd fc gsn sata rostra_lna ladder=0" in lines
    assert "XCHAINN c_in c_out vccc 0 irefc pd fc gsn satc rostra_lna ladder=0" in lines
    for prefix in ("s", "n"):
        line = f"XGS{prefix} {prefix}stage2_in {prefix}stage3_in {prefix}stage3_out gsn 0 lna_gain_step"
        print(line)
        assert lines.count(line) == 1
    assert sum("lna_gain_step" in line for line in lines) == 2
    assert not any("lna_gain_step" in line and "resonator" in line for line in lines)

    # Every file is written in its own mode, and both modes write the same set
    mode, written = None, {"high": set(), "low": set()}
    for line in lines:
        if line.startswith("alterparam gs="):
            mode = {"alterparam gs=0": "high", "alterparam gs=1": "low"}[line]
        elif line.startswith("wrdata ") and not line.startswith("wrdata elements_"):
            name = line.split()[1]
            assert mode is not None, f"{name} is written before GS is set"
            assert name.endswith("_low.txt") == (mode == "low"), f"{name} is written in {mode} gain"
            written[mode].add(name.replace("_low.txt", ".txt"))
    print(f"{len(written['high'])} files in each mode")
    assert written["high"] == written["low"]
    assert len(written["high"]) == 2 + len(model.SECTIONS) * len(model.SOURCES) + 1
