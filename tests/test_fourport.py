"""Two-channel figures from four-port tables."""

import numpy as np
import pytest

from rostra_lna import MeasurementError
from rostra_lna.fourport import (channel, even_mode, isolation_db, match_figures, measure_match,
                                 read_four_port, Network)

GHZ = 1e9
SWEEP = np.arange(1, 151) * GHZ


def polar(db, degrees):
    return 10 ** (db / 20) * np.exp(1j * np.radians(degrees))


def two_channels(gain_1=20.0, gain_2=19.6, phase_1=10.0, phase_2=13.0, cross_41=-30.0, cross_23=-25.0):
    """Flat four-port: each channel's S21, and a cross transmission each way."""
    s = np.zeros((len(SWEEP), 4, 4), dtype=complex)
    s[:, 0, 0] = s[:, 2, 2] = 0.2
    s[:, 1, 1] = s[:, 3, 3] = -0.1
    s[:, 0, 1] = s[:, 2, 3] = 0.01
    s[:, 1, 0] = polar(gain_1, phase_1)
    s[:, 3, 2] = polar(gain_2, phase_2)
    s[:, 3, 0] = polar(cross_41, 0)
    s[:, 1, 2] = polar(cross_23, 0)
    return Network(SWEEP, s)


def write_table(path, network, names=None):
    """Write a table as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = names or [f"s_{i + 1}_{j + 1}" for i in range(4) for j in range(4)]
    header = ["frequency"] + [name for name in names for _ in range(2)]
    lines = [" ".join(header)]
    for point, frequency in enumerate(network.f):
        row = [f"{frequency:.10e}"]
        for name in names:
            i, j = int(name.split("_")[1]) - 1, int(name.split("_")[2]) - 1
            value = network.s[point, i, j]
            row += [f"{value.real:.10e}", f"{value.imag:.10e}"]
        lines.append(" ".join(row))
    path.write_text("\n".join(lines) + "\n")


def test_round_trip(tmp_path):
    network = two_channels()
    write_table(tmp_path / "four.txt", network)
    read = read_four_port(tmp_path / "four.txt")
    assert np.allclose(read.s, network.s)
    assert np.allclose(read.f, SWEEP)


def test_channel_two_port_takes_its_own_ports():
    network = two_channels()
    second = channel(network, 2)
    assert np.allclose(second.s[:, 1, 0], polar(19.6, 13.0))
    assert np.allclose(second.s[:, 0, 0], 0.2)
    assert np.allclose(second.s[:, 0, 1], 0.01)


def test_isolation_takes_weaker_gain_and_stronger_cross():
    # 19.6 dB against -25 dB, in either order of the channels
    assert isolation_db(two_channels(), "flat") == pytest.approx(44.6)
    swapped = two_channels(gain_1=19.6, gain_2=20.0, cross_41=-25.0, cross_23=-30.0)
    assert isolation_db(swapped, "flat") == pytest.approx(44.6)


def test_match_figures_in_both_orders():
    figures = match_figures(two_channels(), "flat")
    assert figures["gain_match_db"] == pytest.approx(0.4)
    assert figures["phase_match_deg"] == pytest.approx(3.0)
    swapped = match_figures(two_channels(gain_1=19.6, gain_2=20.0, phase_1=13.0, phase_2=10.0), "flat")
    assert swapped["gain_match_db"] == pytest.approx(0.4)
    assert swapped["phase_match_deg"] == pytest.approx(3.0)
    assert figures["phase_difference_deg"] == pytest.approx(-3.0)
    assert swapped["phase_difference_deg"] == pytest.approx(3.0)


def test_phase_match_wraps_round_180_degrees():
    figures = match_figures(two_channels(phase_1=178.0, phase_2=-179.0), "flat")
    assert figures["phase_match_deg"] == pytest.approx(3.0)
    assert figures["phase_difference_deg"] == pytest.approx(-3.0)


def test_even_mode_of_identical_channels():
    # Se21 = S21 + S23 when the channels are the same and couple equally
    network = two_channels(gain_2=20.0, phase_2=10.0, cross_41=-25.0, cross_23=-25.0)
    even = even_mode(network)
    assert np.allclose(even.s[:, 1, 0], polar(20.0, 10.0) + polar(-25.0, 0))
    assert np.allclose(even.s[:, 0, 0], 0.2)


def test_match_bench_reads_its_two_vectors(tmp_path):
    write_table(tmp_path / "match.txt", Network(SWEEP[77:80], two_channels().s[77:80]), ["s_2_1", "s_4_3"])
    figures = measure_match(tmp_path)
    assert figures["gain_match_db"] == pytest.approx(0.4)
    assert figures["s21_ch2_db_79"] == pytest.approx(19.6)


def test_truncated_table_fails(tmp_path):
    write_table(tmp_path / "four.txt", two_channels())
    text = (tmp_path / "four.txt").read_text()
    (tmp_path / "four.txt").write_text(text[:-40])
    with pytest.raises(MeasurementError):
        read_four_port(tmp_path / "four.txt")


def test_missing_vector_fails(tmp_path):
    names = [f"s_{i + 1}_{j + 1}" for i in range(4) for j in range(4)][:-1]
    write_table(tmp_path / "four.txt", two_channels(), names)
    with pytest.raises(MeasurementError, match="columns"):
        read_four_port(tmp_path / "four.txt")
