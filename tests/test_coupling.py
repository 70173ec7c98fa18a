"""Coupling between the two channels' cores."""

import numpy as np
import pytest

from rostra_lna import MeasurementError
from rostra_lna.coupling import DRIVES, figure_name, measure_run, worst_pair
from rostra_lna.post import main

OMEGA = 2 * np.pi * 79e9
SOURCE = 41.51 + 1j * OMEGA * 126.2e-12
BLOCK = 1 / (1j * OMEGA * 1e-9)
LOADS = {"B1": 33.99 + 1j * OMEGA * 33.7e-12, "B2": 68.92 + 1j * OMEGA * 48.5e-12,
         "B3": 36.85 + 1j * OMEGA * 112e-12, "B4": 22.27 + 1j * OMEGA * 39.2e-12}
SERIES = {"C4_1": (100, 1000, 10000, 100000), "C4_2": (200, 2000, 20000, 50)}


def transducer_db(load, series):
    """Power into the load over the power available from the source, through a series resistor."""
    total = SOURCE + 2 * BLOCK + series + load
    return 10 * np.log10(4 * SOURCE.real * load.real / abs(total) ** 2)


def levels(overrides=None):
    """Every pair at its own level from -80 dB down, 1 dB apart, with some pairs set."""
    pairs = [(source, load) for source, (_, loads) in DRIVES.items() for load in loads]
    values = {pair: -80.0 - index for index, pair in enumerate(pairs)}
    values.update(overrides or {})
    return values


def write_runs(folder, values, frequency=(79e9,)):
    """One table a driven collector, as wrdata writes complex vectors, each transmission at 30 degrees."""
    for source, (name, loads) in DRIVES.items():
        header = ["frequency"] + [f"t_{load.lower()}" for load in loads for _ in range(2)]
        lines = [" ".join(header)]
        for point, hertz in enumerate(frequency):
            fields = [f"{hertz:.10e}"]
            for load in loads:
                level = np.atleast_1d(values[source, load])[point]
                transmission = 10 ** (level / 20) * np.exp(1j * np.radians(30))
                fields += [f"{transmission.real:.10e}", f"{transmission.imag:.10e}"]
            lines.append(" ".join(fields))
        (folder / name).write_text("\n".join(lines) + "\n")
    return folder


def run_post(folder, capsys):
    capsys.readouterr()
    code = main(["core2_coupling", str(folder)])
    captured = capsys.readouterr()
    figures, notes = {}, []
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
        else:
            notes.append(line)
    return code, figures, notes, captured.err


def test_series_resistors_give_their_transducer_gain(spice, capsys):
    print("coupling: series resistors between the bench's loads in ngspice")
    code, figures, notes, error = run_post(spice("coupling_pad.sp"), capsys)
    assert code == 0, error
    for source, (_, loads) in DRIVES.items():
        for load, series in zip(loads, SERIES[source]):
            expected = transducer_db(LOADS[load[:2]], series)
            assert figures[figure_name(source, load)] == pytest.approx(expected, abs=1e-3), (source, load)
    assert figures["coupling_db"] == pytest.approx(transducer_db(LOADS["B4"], 50), abs=1e-3)
    assert notes == ["worst pair: C4_2 to B4_1"]


def test_known_levels_and_a_factor_of_two(tmp_path):
    print("coupling: -60 dB and twice that amplitude")
    values = levels({("C4_1", "B2_2"): -60.0, ("C4_2", "B3_1"): -60 + 20 * np.log10(2)})
    figures, pair = measure_run(write_runs(tmp_path, values))
    assert figures[figure_name("C4_1", "B2_2")] == pytest.approx(-60.0, abs=1e-6)
    assert figures[figure_name("C4_2", "B3_1")] == pytest.approx(-53.9794, abs=1e-4)
    assert figures["coupling_db"] == pytest.approx(-53.9794, abs=1e-4)
    assert pair == ("C4_2", "B3_1")


@pytest.mark.parametrize("strong, weak", [(("C4_1", "B1_2"), ("C4_2", "B4_1")), (("C4_2", "B4_1"), ("C4_1", "B1_2"))])
def test_worst_pair_in_either_order(tmp_path, strong, weak):
    print(f"coupling: {strong} above {weak}")
    values = levels({strong: -61.0, weak: -62.0})
    figures, pair = measure_run(write_runs(tmp_path, values))
    assert pair == strong
    assert figures["coupling_db"] == pytest.approx(-61.0, abs=1e-6)


def test_worst_of_a_dict_in_either_order():
    assert worst_pair({"a": -70.0, "b": -65.0}) == ("b", -65.0)
    assert worst_pair({"b": -65.0, "a": -70.0}) == ("b", -65.0)


def test_reads_the_point_at_79_ghz(tmp_path):
    print("coupling: three points, the strongest away from 79 GHz")
    values = {pair: np.array([-20.0, level, -10.0]) for pair, level in levels().items()}
    figures, _ = measure_run(write_runs(tmp_path, values, frequency=(78e9, 79e9, 80e9)))
    assert figures["coupling_db"] == pytest.approx(-80.0, abs=1e-6)


def test_post_prints_the_worst_pair(tmp_path, capsys):
    write_runs(tmp_path, levels({("C4_1", "B3_2"): -70.0}))
    code, figures, notes, error = run_post(tmp_path, capsys)
    assert code == 0, error
    assert notes == ["worst pair: C4_1 to B3_2"]
    assert list(figures)[0] == "coupling_db"
    assert len(figures) == 9


def test_missing_file_fails(tmp_path, capsys):
    print("coupling: one of the two tables missing")
    write_runs(tmp_path, levels())
    (tmp_path / "coupling_c4_2.txt").unlink()
    code, figures, _, error = run_post(tmp_path, capsys)
    assert code == 1
    assert figures == {}
    assert "coupling_c4_2.txt: file not found" in error


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("t_b3_2 t_b3_2 ", ""), "columns"),
    (lambda text: text[:-20], "truncated"),
    (lambda text: text.replace("e-", "x-", 1), "not a number"),
    (lambda text: text.splitlines()[0] + "\n", "no data rows"),
])
def test_garbled_table_fails(tmp_path, garble, message):
    print(f"coupling: garbled table, expecting '{message}'")
    write_runs(tmp_path, levels())
    path = tmp_path / "coupling_c4_1.txt"
    path.write_text(garble(path.read_text()))
    with pytest.raises(MeasurementError, match=message):
        measure_run(tmp_path)


def test_no_point_at_79_ghz_fails(tmp_path):
    write_runs(tmp_path, levels(), frequency=(78e9,))
    with pytest.raises(MeasurementError, match="no point at 79 GHz"):
        measure_run(tmp_path)


def test_zero_transmission_fails(tmp_path):
    write_runs(tmp_path, levels())
    path = tmp_path / "coupling_c4_2.txt"
    fields = path.read_text().splitlines()
    row = fields[1].split()
    row[3:5] = ["0.0000000000e+00", "0.0000000000e+00"]
    path.write_text(fields[0] + "\n" + " ".join(row) + "\n")
    with pytest.raises(MeasurementError, match="C4_2 to B2_1 is exactly zero"):
        measure_run(tmp_path)
