"""Resonator branch against its closed form."""

import numpy as np
import pytest

from rostra_lna import MeasurementError
from rostra_lna.filter import measure_run
from rostra_lna.resonator import branch_impedance

VALUES = {
    "series_ohms": 224.0,
    "inductance": 90e-12,
    "coil_ohms": 2.98,
    "capacitance": 100e-15,
    "parallel_ohms": 1000.0,
    "top_farads": 1e-15,
    "la_farads": 2e-15,
}
BARE = dict(VALUES, top_farads=0.0, la_farads=0.0)

# Element figures that the values above must read back as
ELEMENT_FIGURES = {"rs_ohms": 224.0, "rp_ohms": 1000.0, "cf_ff": 100.0, "lf_ph": 90.0, "rl_ohms": 2.98,
                   "ctop_ff": 1.0, "cla_ff": 2.0}
SWEEP = np.arange(55, 80) * 1e9


def reflection(impedance):
    return (impedance - 50) / (impedance + 50)


@pytest.fixture
def run(tmp_path, write_table):
    """Write the bench's three tables for the values given, with the branch's |Z| scaled per frequency."""

    def write(values=VALUES, scale55=1.0, scale79=1.0, capacitance_sign=1):
        volts = 0.1
        write_table(tmp_path / "filter_dc.txt", {
            "v-sweep": [volts],
            "series_volts": [volts],
            "series_amps": [volts / values["series_ohms"]],
            "parallel_volts": [volts],
            "parallel_amps": [volts / values["parallel_ohms"]],
        })
        write_table(tmp_path / "filter_ac.txt", {
            "frequency": [1e9],
            "lb_re": [1 / values["parallel_ohms"]],
            "lb_im": [capacitance_sign * 2 * np.pi * 1e9 * values["capacitance"]],
            "top_im": [2 * np.pi * 1e9 * values["top_farads"]],
            "la_im": [2 * np.pi * 1e9 * values["la_farads"]],
        })

        branch = branch_impedance(SWEEP, **values)
        branch[0] *= scale55
        branch[-1] *= scale79
        coil = values["coil_ohms"] + 2j * np.pi * SWEEP * values["inductance"]
        s11, s22 = reflection(branch), reflection(coil)
        write_table(tmp_path / "filter_sp.txt", {
            "frequency": SWEEP,
            "s11_re": s11.real,
            "s11_im": s11.imag,
            "s22_re": s22.real,
            "s22_im": s22.imag,
        })
        return tmp_path

    return write


def test_exact_branch_has_no_error(run):
    figures = measure_run(run())
    assert {name: figures[name] for name in ELEMENT_FIGURES} == pytest.approx(ELEMENT_FIGURES, rel=1e-6)
    assert figures["branch_error_pct"] < 1e-4


def test_swapped_terminal_capacitance_is_caught(run):
    # RS of 224 ohm separates the two terminals, so 1 fF and 2 fF trade places visibly
    tables = run()
    replace_column(tables / "filter_ac.txt", 3, [2 * np.pi * 1e9 * 2e-15])
    replace_column(tables / "filter_ac.txt", 4, [2 * np.pi * 1e9 * 1e-15])
    figures = measure_run(tables)
    assert figures["ctop_ff"] == pytest.approx(2.0, rel=1e-6)
    assert figures["branch_error_pct"] > 0.3


def test_negative_terminal_capacitance_fails(run):
    tables = run()
    replace_column(tables / "filter_ac.txt", 4, [-2 * np.pi * 1e9 * 2e-15])
    with pytest.raises(MeasurementError, match="C at LA is .* must not be negative"):
        measure_run(tables)


def test_known_error_is_reported_in_percent(run):
    # A branch 3 % high at 79 GHz reads 3.00, not 0.03 or 6
    figures = measure_run(run(scale79=1.03))
    assert figures["error79_pct"] == pytest.approx(3.0, abs=1e-3)
    assert figures["error55_pct"] < 1e-4
    assert figures["branch_error_pct"] == pytest.approx(3.0, abs=1e-3)


def test_branch_at_55_ghz_is_near_rs(run):
    # At 55 GHz, w L = 31.10 ohm and RP || CF = 0.837 - j 28.91 ohm, so
    # |Z| = |226.98 + 0.837 + j 2.19| = 227.83 ohm
    figures = measure_run(run(values=BARE))
    assert figures["z55_ohms"] == pytest.approx(227.83, abs=0.02)


@pytest.mark.parametrize("scale55, scale79, worst", [(1.01, 1.04, 4.0), (1.04, 1.01, 4.0), (0.97, 1.01, 3.0)])
def test_worst_frequency_is_taken(run, scale55, scale79, worst):
    figures = measure_run(run(scale55=scale55, scale79=scale79))
    assert figures["error55_pct"] == pytest.approx(abs(scale55 - 1) * 100, abs=1e-3)
    assert figures["error79_pct"] == pytest.approx(abs(scale79 - 1) * 100, abs=1e-3)
    assert figures["branch_error_pct"] == pytest.approx(worst, abs=1e-3)


def replace_column(path, column, values):
    lines = path.read_text().splitlines()
    rows = [[float(field) for field in line.split()] for line in lines[1:]]
    for row, value in zip(rows, values):
        row[column] = value
    path.write_text("\n".join([lines[0]] + [" " + "".join(f"{value: .8e} " for value in row) for row in rows]) + "\n")


def test_doubled_series_resistance_is_caught(run):
    # The element table says RS = 448 ohm while the branch was made with 224 ohm
    tables = run(values=BARE)
    replace_column(tables / "filter_dc.txt", 2, [0.1 / 448.0])
    figures = measure_run(tables)
    assert figures["rs_ohms"] == pytest.approx(448.0, rel=1e-6)

    # |Z| of 227.83 ohm drawn against 451.82 ohm closed at 55 GHz
    assert figures["branch_error_pct"] == pytest.approx(49.58, abs=0.02)


def test_doubled_capacitance_is_caught(run):
    # With RS = 5 ohm the branch is mostly reactive. |Z| with 100 fF against
    # 200 fF is 9.08 against 18.54 ohm at 55 GHz and 25.93 against 35.53 ohm at 79 GHz.
    values = dict(BARE, series_ohms=5.0)
    tables = run(values=values)
    replace_column(tables / "filter_ac.txt", 2, [2 * np.pi * 1e9 * 200e-15])
    figures = measure_run(tables)
    assert figures["cf_ff"] == pytest.approx(200.0, rel=1e-6)
    assert figures["error55_pct"] == pytest.approx(51.01, abs=0.02)
    assert figures["error79_pct"] == pytest.approx(27.03, abs=0.02)
    assert figures["branch_error_pct"] == pytest.approx(51.01, abs=0.02)


def test_negative_capacitance_fails(run):
    with pytest.raises(MeasurementError, match="CF is .* must be positive"):
        measure_run(run(capacitance_sign=-1))


def test_inverted_reflection_is_caught(run):
    tables = run()
    path = tables / "filter_sp.txt"
    rows = [[float(field) for field in line.split()] for line in path.read_text().splitlines()[1:]]
    replace_column(path, 1, [-row[1] for row in rows])
    replace_column(path, 2, [-row[2] for row in rows])
    assert measure_run(tables)["branch_error_pct"] > 50


def test_missing_table_fails(run, post):
    tables = run()
    (tables / "filter_ac.txt").unlink()
    code, figures, error = post("filter", tables)
    assert code == 1
    assert figures == {}
    assert "filter_ac.txt: file not found" in error


def test_truncated_table_fails(run, post):
    tables = run()
    text = (tables / "filter_sp.txt").read_text()
    (tables / "filter_sp.txt").write_text(text[:-20])
    code, figures, error = post("filter", tables)
    assert code == 1
    assert figures == {}
    assert "truncated" in error


def test_sweep_without_79_ghz_fails(run):
    tables = run()
    path = tables / "filter_sp.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="no single point at 79 GHz"):
        measure_run(tables)


def test_filter_bench_in_ngspice(spice, post):
    # Ideal elements stand in for the cell: RS 224, RP 1 k, CF 100 fF, LF 90 pH with 2.98 ohm,
    # 1 fF at TOP and 2 fF at LA
    code, figures, error = post("filter", spice("filter_branch.sp"))
    assert code == 0, error
    assert {name: figures[name] for name in ELEMENT_FIGURES} == pytest.approx(ELEMENT_FIGURES, rel=1e-3)
    assert figures["branch_error_pct"] < 0.01
