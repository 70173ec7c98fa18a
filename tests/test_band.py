"""Band figures from Touchstone files."""

import numpy as np
import pytest

from rostra_lna import MeasurementError
from rostra_lna.band import chain_figures, filter_figures, rollett_k, value_at
from rostra_lna.touchstone import read_two_port

GHZ = 1e9
SWEEP = np.arange(1, 150.5, 0.5) * GHZ


def parallel(first, second):
    return first * second / (first + second)


def pad_s(series_in, shunt, series_out, z0=50.0):
    """Hand S parameters of a resistive T pad between z0 ports."""
    input_ohms = series_in + parallel(shunt, series_out + z0)
    output_ohms = series_out + parallel(shunt, series_in + z0)
    s11 = (input_ohms - z0) / (input_ohms + z0)
    s22 = (output_ohms - z0) / (output_ohms + z0)

    # Drive port 1 from a 2 V EMF, i.e. a 1 V incident wave, into the divider
    port_in = 2 * input_ohms / (input_ohms + z0)
    middle = port_in * parallel(shunt, series_out + z0) / input_ohms
    s21 = middle * z0 / (series_out + z0)
    return s11, s21, s22


def hand_k(s11, s22, s12, s21):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def amplifier(gain_db, slope_db, s11, s22, s12, frequency=SWEEP):
    """Flat ports and an S21 tent peaking at 79 GHz, falling slope_db per GHz."""
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 1], s[:, 0, 1] = s11, s22, s12
    s[:, 1, 0] = 10 ** ((gain_db - slope_db * np.abs(frequency / GHZ - 79)) / 20)
    return s


# T pad run through ngspice
@pytest.fixture
def pad_files(spice):
    spice("pad_sp.sp")
    folder = spice("pad_sp_reversed.sp")
    return folder / "pad.s2p", folder / "pad_reversed.s2p"


def test_pad_matches_hand_values(pad_files):
    s11, s21, s22 = pad_s(20, 100, 30)
    # Hand values: Zin = 20 + 100 || 80 = 64.44 ohm, Zout = 30 + 100 || 70 = 71.18 ohm
    assert (s11, s21, s22) == pytest.approx((0.126214, 0.485437, 0.174757), abs=1e-6)
    assert hand_k(s11, s22, s21, s21) == pytest.approx(2.12, abs=0.005)

    network = read_two_port(pad_files[0])
    assert len(network.f) == 150
    assert network.s[:, 0, 0] == pytest.approx(np.full(150, s11), abs=1e-6)
    assert network.s[:, 1, 0] == pytest.approx(np.full(150, s21), abs=1e-6)
    assert network.s[:, 0, 1] == pytest.approx(np.full(150, s21), abs=1e-6)
    assert network.s[:, 1, 1] == pytest.approx(np.full(150, s22), abs=1e-6)
    assert rollett_k(network.s) == pytest.approx(np.full(150, hand_k(s11, s22, s21, s21)), rel=1e-5)


def test_pad_chain_figures(pad_files):
    s11, s21, s22 = pad_s(20, 100, 30)
    figures = chain_figures(read_two_port(pad_files[0]), "pad")
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(s21), abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(s11), abs=1e-4)
    assert figures["rejection_db"] == pytest.approx(0, abs=1e-9)
    assert figures["k_min"] == pytest.approx(2.12, abs=0.005)
    assert figures["delta_max"] == pytest.approx(abs(s11 * s22 - s21 * s21), abs=1e-5)


def test_reversed_pad_swaps_ports(pad_files):
    forward, reverse = (read_two_port(path) for path in pad_files)
    assert reverse.s[:, 0, 0] == pytest.approx(forward.s[:, 1, 1], abs=1e-7)
    assert reverse.s[:, 1, 1] == pytest.approx(forward.s[:, 0, 0], abs=1e-7)
    assert reverse.s[:, 1, 0] == pytest.approx(forward.s[:, 1, 0], abs=1e-7)
    assert abs(forward.s[0, 0, 0] - forward.s[0, 1, 1]) > 0.04


# Broken Touchstone files
def test_truncated_touchstone_fails(pad_files, tmp_path):
    text = pad_files[0].read_text()
    path = tmp_path / "cut.s2p"
    path.write_text(text[: len(text) - 40])
    with pytest.raises(MeasurementError, match="truncated"):
        read_two_port(path)

    # Cut at a row boundary, the sweep comes up short
    path.write_text("".join(text.splitlines(keepends=True)[:100]))
    with pytest.raises(MeasurementError, match="does not cover 1 to 150 GHz"):
        chain_figures(read_two_port(path), "cut.s2p")


def test_ragged_touchstone_row_fails(pad_files, tmp_path):
    lines = pad_files[0].read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:7])
    path = tmp_path / "ragged.s2p"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="line 11 has 7 fields"):
        read_two_port(path)


@pytest.mark.parametrize("old, new, message", [
    ("4.854369e-01", "4.85x369e-01", "is not a number"),
    ("4.854369e-01", "nan", "value is nan"),
    ("# Hz S RI R 50", "# Hz S RI R 75", "reference is 75.0 ohm"),
    ("# Hz S RI R 50", "", "data before the option line"),
])
def test_garbled_touchstone_fails(pad_files, tmp_path, old, new, message):
    path = tmp_path / "garbled.s2p"
    path.write_text(pad_files[0].read_text().replace(old, new, 1))
    with pytest.raises(MeasurementError, match=message):
        read_two_port(path)


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        read_two_port(tmp_path / "chain_fixed.s2p")


# Band edges and interpolation
def test_rejection_interpolates_between_points(tmp_path, write_touchstone):
    frequency = np.append(np.arange(1, 150, 0.7), 150) * GHZ
    s = amplifier(0, 0, 0.1, 0.1, 0.01, frequency)
    s[:, 1, 0] = 10 ** ((10 + 0.25 * frequency / GHZ) / 20)
    figures = chain_figures(read_two_port(write_touchstone(tmp_path / "a.s2p", frequency, s)), "a")
    assert figures["rejection_db"] == pytest.approx(0.25 * (79 - 55), abs=1e-4)
    assert figures["s21_min_db"] == pytest.approx(10 + 0.25 * 76.6, abs=1e-4)


def test_value_outside_sweep_fails():
    with pytest.raises(MeasurementError, match="outside the sweep"):
        value_at(SWEEP, np.zeros(len(SWEEP)), 200 * GHZ, "a")


def test_sparse_band_fails(tmp_path, write_touchstone):
    frequency = np.append(np.arange(1, 150, 3), 150) * GHZ
    path = write_touchstone(tmp_path / "a.s2p", frequency, amplifier(20, 0.5, 0.4, 0.3, 0.01, frequency))
    with pytest.raises(MeasurementError, match="fewer than 3 points"):
        chain_figures(read_two_port(path), "a")


# Worst over the coil variants and supply feeds
RUNS = [(variant, feed) for variant in ("fixed", "ladder") for feed in ("lsup0", "lsup100p", "lsup1n")]
VARIANT_A = dict(gain_db=20, slope_db=0.5, s11=0.4, s22=0.3, s12=0.01)
VARIANT_B = dict(gain_db=18, slope_db=0.8, s11=0.2, s22=0.5, s12=0.02)
# Without the branch: 55 GHz gain 21 - 24 x 0.2 = 16.2 dB, least in-band gain 21 - 3 x 0.2 = 20.4 dB
REFERENCE = dict(gain_db=21, slope_db=0.2, s11=0.3, s22=0.3, s12=0.01)


def expected_chain(gain_db, slope_db, s11, s22, s12):
    # k falls as |S21| rises here, so its least value sits at the 79 GHz peak.
    # |Delta| = S11 S22 - S12 S21 is greatest where S21 is least, at 1 GHz.
    return {
        "s21_min_db": gain_db - 3 * slope_db,
        "s11_max_db": 20 * np.log10(s11),
        "rejection_db": 24 * slope_db,
        "k_min": hand_k(s11, s22, s12, 10 ** (gain_db / 20)),
        "delta_max": s11 * s22 - s12 * 10 ** ((gain_db - 78 * slope_db) / 20),
    }


GROUND_RUNS = [(variant, henries, mode) for variant in ("fixed", "ladder")
               for henries in ("0.5p", "1p", "2p", "5p") for mode in ("high", "low")]
# S11 of 0.6 is -4.4 dB, outside the -6 dB that a ground must keep
MISMATCHED = dict(VARIANT_A, s11=0.6)


def write_run(folder, write_touchstone, chains, references=None, lowgain=None, ground=None):
    """chains, references and lowgain map each (variant, feed) run to amplifier arguments.

    Low gain defaults to each chain 18 dB down, and every ground run to
    VARIANT_A unless ground maps it to other arguments.
    """
    references = references or {run: REFERENCE for run in RUNS}
    lowgain = lowgain or {run: dict(chain, gain_db=chain["gain_db"] - 18) for run, chain in chains.items()}
    ground = ground or {}
    for mode, sets in (("", chains), ("_low", lowgain)):
        for index, (variant, feed) in enumerate(RUNS):
            chain = sets[variant, feed]
            write_touchstone(folder / f"chain_{variant}_{feed}{mode}.s2p", SWEEP, amplifier(**chain))
            write_touchstone(folder / f"reference_{variant}_{feed}{mode}.s2p", SWEEP,
                             amplifier(**references[variant, feed]))
            for stage in range(1, 5):
                write_touchstone(folder / f"stage{stage}_{variant}_{feed}{mode}.s2p", SWEEP,
                                 amplifier(**dict(chain, gain_db=stage + 5.0 - index)))
    for run in GROUND_RUNS:
        variant, henries, mode = run
        write_touchstone(folder / f"ground_{variant}_lg{henries}_{mode}.s2p", SWEEP,
                         amplifier(**ground.get(run, VARIANT_A)))
    return folder


def one_apart(odd, rest, place):
    """Every run gets rest, except the run at place, which gets odd."""
    return {run: (odd if run == RUNS[place] else rest) for run in RUNS}


@pytest.mark.parametrize("odd, rest, place", [
    (VARIANT_A, VARIANT_B, 0), (VARIANT_A, VARIANT_B, 5), (VARIANT_B, VARIANT_A, 0), (VARIANT_B, VARIANT_A, 5),
])
def test_worst_run_in_both_orders(tmp_path, write_touchstone, post, odd, rest, place):
    chains = one_apart(odd, rest, place)
    code, figures, _ = post("sp", write_run(tmp_path, write_touchstone, chains))
    assert code == 0

    # A is worse in S11, rejection and Delta, B in S21 and k
    first, second = expected_chain(**VARIANT_A), expected_chain(**VARIANT_B)
    assert figures["s21_min_db"] == pytest.approx(second["s21_min_db"], abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(first["s11_max_db"], abs=1e-3)
    assert figures["rejection_db"] == pytest.approx(first["rejection_db"], abs=1e-3)
    assert figures["k_min"] == pytest.approx(second["k_min"], rel=1e-4)
    assert figures["delta_max"] == pytest.approx(first["delta_max"], rel=1e-4)

    # Each run keeps its own suffixed figures
    for (variant, feed), values in chains.items():
        for name, value in expected_chain(**values).items():
            assert figures[f"{name}_{variant}_{feed}"] == pytest.approx(value, rel=1e-4, abs=1e-3)


@pytest.mark.parametrize("odd, rest, place", [(VARIANT_A, VARIANT_B, 0), (VARIANT_B, VARIANT_A, 3)])
def test_stage_figures(tmp_path, write_touchstone, post, odd, rest, place):
    chains = one_apart(odd, rest, place)
    code, figures, _ = post("sp", write_run(tmp_path, write_touchstone, chains))
    assert code == 0

    for stage in range(1, 5):
        # S21 comes from the first run alone (fixed coil, no feed inductance)
        first = chains[RUNS[0]]
        gain = stage + 5.0
        assert figures[f"stage{stage}_s21_db_79"] == pytest.approx(gain, abs=1e-4)
        assert figures[f"stage{stage}_s21_db_76"] == pytest.approx(gain - 3 * first["slope_db"], abs=1e-4)
        assert figures[f"stage{stage}_s21_db_81"] == pytest.approx(gain - 2 * first["slope_db"], abs=1e-4)

        # k and Delta take the worst of all six runs
        gains = [(chains[run], stage + 5.0 - index) for index, run in enumerate(RUNS)]
        k_values = [hand_k(v["s11"], v["s22"], v["s12"], 10 ** (g / 20)) for v, g in gains]
        delta_values = [v["s11"] * v["s22"] - v["s12"] * 10 ** ((g - 78 * v["slope_db"]) / 20) for v, g in gains]
        assert figures[f"stage{stage}_k_min"] == pytest.approx(min(k_values), rel=1e-4)
        assert figures[f"stage{stage}_delta_max"] == pytest.approx(max(delta_values), rel=1e-4)


# Resonator branch against the reference chain without it
def test_filter_figures_known_answer(tmp_path, write_touchstone):
    chain = write_touchstone(tmp_path / "chain.s2p", SWEEP, amplifier(**VARIANT_A))
    reference = write_touchstone(tmp_path / "reference.s2p", SWEEP, amplifier(**REFERENCE))
    figures = filter_figures(read_two_port(chain), read_two_port(reference), ("chain", "reference"))

    # 55 GHz: 16.2 dB without the branch, 20 - 24 x 0.5 = 8 dB with it.
    # Least in-band gain: 20.4 dB without, 20 - 3 x 0.5 = 18.5 dB with.
    assert figures["filter_suppression_db"] == pytest.approx(8.2, abs=1e-4)
    assert figures["filter_inband_loss_db"] == pytest.approx(1.9, abs=1e-4)


# A chain that gains from its branch shows a negative loss, not a magnitude
def test_filter_gain_keeps_its_sign(tmp_path, write_touchstone):
    chain = write_touchstone(tmp_path / "chain.s2p", SWEEP, amplifier(**dict(REFERENCE, gain_db=22)))
    reference = write_touchstone(tmp_path / "reference.s2p", SWEEP, amplifier(**REFERENCE))
    figures = filter_figures(read_two_port(chain), read_two_port(reference), ("chain", "reference"))
    assert figures["filter_suppression_db"] == pytest.approx(-1, abs=1e-4)
    assert figures["filter_inband_loss_db"] == pytest.approx(-1, abs=1e-4)


# Suppression 16.2 - 8 = 8.2 dB and loss 1.9 dB from A; the weaker reference
# gives 12.9 - 8 = 4.9 dB and 19.2 - 18.5 = 0.7 dB, the stronger one 10.2 dB and 3.9 dB.
WEAK_REFERENCE = dict(REFERENCE, gain_db=20.1, slope_db=0.3)
STRONG_REFERENCE = dict(REFERENCE, gain_db=23, slope_db=0.2)


@pytest.mark.parametrize("weak, strong", [(0, 5), (5, 0), (2, 4)])
def test_filter_worst_in_both_orders(tmp_path, write_touchstone, post, weak, strong):
    references = {run: REFERENCE for run in RUNS}
    references[RUNS[weak]] = WEAK_REFERENCE
    references[RUNS[strong]] = STRONG_REFERENCE
    folder = write_run(tmp_path, write_touchstone, {run: VARIANT_A for run in RUNS}, references)
    code, figures, _ = post("sp", folder)
    assert code == 0
    assert figures["filter_suppression_db"] == pytest.approx(4.9, abs=1e-3)
    assert figures["filter_inband_loss_db"] == pytest.approx(3.9, abs=1e-3)


@pytest.mark.parametrize("name", ["stage3_ladder_lsup100p.s2p", "reference_fixed_lsup1n.s2p"])
def test_missing_file_fails(tmp_path, write_touchstone, post, name):
    write_run(tmp_path, write_touchstone, {run: VARIANT_A for run in RUNS})
    (tmp_path / name).unlink()
    code, figures, error = post("sp", tmp_path)
    assert code == 1
    assert figures == {}
    assert f"missing {name}" in error


def test_garbled_reference_fails(tmp_path, write_touchstone, post):
    write_run(tmp_path, write_touchstone, {run: VARIANT_A for run in RUNS})
    path = tmp_path / "reference_ladder_lsup0.s2p"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = post("sp", tmp_path)
    assert code == 1
    assert figures == {}
    assert "reference_ladder_lsup0.s2p: line 41" in error


def test_short_reference_sweep_fails(tmp_path, write_touchstone):
    chain = write_touchstone(tmp_path / "chain.s2p", SWEEP, amplifier(**VARIANT_A))
    short = SWEEP[SWEEP <= 100 * GHZ]
    reference = write_touchstone(tmp_path / "reference.s2p", short, amplifier(**REFERENCE, frequency=short))
    with pytest.raises(MeasurementError, match="reference: sweep 1 to 100 GHz does not cover"):
        filter_figures(read_two_port(chain), read_two_port(reference), ("chain", "reference"))


# Low gain and the step between the modes
@pytest.mark.parametrize("place", [0, 4])
def test_step_is_the_least_over_runs(tmp_path, write_touchstone, post, place):
    chains = {run: VARIANT_A for run in RUNS}
    lowgain = {run: dict(VARIANT_A, gain_db=3.0) for run in RUNS}
    lowgain[RUNS[place]] = dict(VARIANT_B, gain_db=4.5)
    code, figures, error = post("sp", write_run(tmp_path, write_touchstone, chains, lowgain=lowgain))
    assert code == 0, error
    assert figures["gain_step_db"] == pytest.approx(20 - 4.5, abs=1e-3)
    assert figures["lowgain_s21_db_79"] == pytest.approx(3.0, abs=1e-3)
    assert figures["lowgain_s21_min_db"] == pytest.approx(3.0 - 3 * VARIANT_A["slope_db"], abs=1e-3)
    assert figures["lowgain_s11_max_db"] == pytest.approx(20 * np.log10(VARIANT_A["s11"]), abs=1e-3)
    assert figures["lowgain_rejection_db"] == pytest.approx(24 * VARIANT_A["slope_db"], abs=1e-3)
    assert figures["s21_min_db"] == pytest.approx(20 - 3 * VARIANT_A["slope_db"], abs=1e-3)


# Tolerance to a common ground inductance
@pytest.mark.parametrize("failing, expected", [
    ({("ladder", "2p", "high"), ("fixed", "5p", "high")}, (1, 5, 1)),
    ({("fixed", "1p", "low")}, (5, 0.5, 0.5)),
    ({("ladder", "0.5p", "low"), ("fixed", "5p", "low")}, (5, 0, 0)),
    # A failure at 1 pH ends the range even though 2 and 5 pH pass
    ({("fixed", "1p", "high")}, (0.5, 5, 0.5)),
])
def test_ground_tolerance(tmp_path, write_touchstone, post, failing, expected):
    ground = {run: MISMATCHED for run in failing}
    folder = write_run(tmp_path, write_touchstone, {run: VARIANT_A for run in RUNS}, ground=ground)
    code, figures, error = post("sp", folder)
    assert code == 0, error
    high, low, both = expected
    assert figures["ground_tolerance_ph_high"] == pytest.approx(high)
    assert figures["ground_tolerance_ph_low"] == pytest.approx(low)
    assert figures["ground_tolerance_ph"] == pytest.approx(both)


def test_ground_tolerance_judges_k(tmp_path, write_touchstone, post):
    # S12 of 0.2 at 20 dB of gain puts k near 0.1
    ground = {("ladder", "2p", "high"): dict(VARIANT_A, s12=0.2)}
    folder = write_run(tmp_path, write_touchstone, {run: VARIANT_A for run in RUNS}, ground=ground)
    code, figures, error = post("sp", folder)
    assert code == 0, error
    assert figures["ground_high_k_min_2ph"] < 1
    assert figures["ground_tolerance_ph"] == pytest.approx(1)


@pytest.mark.parametrize("name", ["chain_ladder_lsup1n_low.s2p", "ground_fixed_lg5p_low.s2p"])
def test_missing_mode_file_fails(tmp_path, write_touchstone, post, name):
    write_run(tmp_path, write_touchstone, {run: VARIANT_A for run in RUNS})
    (tmp_path / name).unlink()
    code, figures, error = post("sp", tmp_path)
    assert code == 1 and figures == {}
    assert f"missing {name}" in error
