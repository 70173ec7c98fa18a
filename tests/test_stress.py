"""Device stress against the kit's ratings."""

import shutil
import subprocess

import numpy as np
import pytest

from rostra_lna import MeasurementError
from rostra_lna.post import main
from rostra_lna.stress import (Device, flatten, measure_run, read_raw, stress_ratio, survival_level,
                               worst_peaks)

from conftest import CASES


def write_raw(path, vectors, points=None, tail=b""):
    """Write vectors as ngspice's binary raw file of one real plot."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    count = len(table) if points is None else points
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes("\n".join(header).encode() + b"\n" + table.astype("<f8").tobytes() + tail)
    return path


def nested_run(tmp_path):
    """Run the nested deck and put the devices' netlist beside its raw file as run.sp."""
    for name in ("stress_nested.sp", "stress_nested_devices.sp"):
        shutil.copy(CASES / name, tmp_path / name)
    result = subprocess.run(["ngspice", "-b", "stress_nested.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    shutil.copy(tmp_path / "stress_nested_devices.sp", tmp_path / "run.sp")
    return tmp_path


# Netlist

def test_flatten_lists_rated_devices_with_ngspice_node_names():
    devices = flatten(CASES / "stress_nested_devices.sp")
    names = sorted(device.name for device in devices)
    assert len(devices) == 10
    assert names[:2] == ["xa.x1.xc", "xa.x1.xq"]
    by_name = {device.name: device for device in devices}
    assert by_name["xa.x1.xq"].nodes == {"c": "top", "b": "xa.x1.mid", "e": "xa.inner"}
    assert by_name["xb.x2.xq"].nodes == {"c": "xb.inner", "b": "xb.x2.mid", "e": "0"}
    assert by_name["xa.xm"].kind == "mos"
    assert by_name["xa.xm"].nodes == {"d": "mid", "g": "xa.inner", "s": "top"}


def test_flatten_classes_thick_oxide_devices_apart(tmp_path):
    deck = tmp_path / "hv.sp"
    deck.write_text("hv devices\n.subckt sw a b en vdd\nXMH a en vdd vdd sg13_hv_pmos w=1u l=0.45u\n"
                    "XMF b en 0 0 sg13_hv_nmos w=1u l=0.45u\nXML b en 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n"
                    "XS p q r s sw\n.end\n")
    kinds = {device.name: device.kind for device in flatten(deck)}
    assert kinds == {"xs.xmh": "hv", "xs.xmf": "hv", "xs.xml": "mos"}


def test_flatten_names_match_the_simulator(tmp_path):
    print("stress: running the nested deck in ngspice")
    run_dir = nested_run(tmp_path)
    vectors = read_raw(run_dir / "stress_nested.raw")
    nodes = {node for device in flatten(run_dir / "run.sp") for node in device.nodes.values()} - {"0"}
    assert nodes <= {name[2:-1] for name in vectors if name.startswith("v(")}


def test_flatten_fails_on_a_missing_netlist_or_a_port_count(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        flatten(tmp_path / "run.sp")
    (tmp_path / "run.sp").write_text("t\n.subckt two a b\nXC a b cap_cmim\n.ends\nX1 n1 two\n.end\n")
    with pytest.raises(MeasurementError, match="1 nodes for the 2 ports"):
        flatten(tmp_path / "run.sp")
    (tmp_path / "run.sp").write_text("t\nR1 a 0 1k\n.end\n")
    with pytest.raises(MeasurementError, match="no rated device"):
        flatten(tmp_path / "run.sp")


# Waveforms

def test_read_raw_of_ngspice_gives_the_pulse(tmp_path):
    vectors = read_raw(nested_run(tmp_path) / "stress_nested.raw")
    assert vectors["time"][-1] == pytest.approx(40e-9)
    assert np.max(vectors["v(top)"]) == pytest.approx(1.0)
    # XA's input resistance is 2 kohm against XB's 2.67 kohm total to ground
    assert np.max(vectors["v(mid)"]) < 0.6


def test_read_raw_fails_on_truncated_or_garbled_files(tmp_path):
    vectors = {"time": [0, 1e-9, 2e-9], "v(a)": [0, 1, 0]}
    with pytest.raises(MeasurementError, match="truncated"):
        read_raw(write_raw(tmp_path / "short.raw", vectors, points=4))
    with pytest.raises(MeasurementError, match="more than one plot"):
        read_raw(write_raw(tmp_path / "two.raw", vectors, tail=b"Title: another\n"))
    (tmp_path / "text.raw").write_text("Title: nothing here\n")
    with pytest.raises(MeasurementError, match="not an ngspice raw file"):
        read_raw(tmp_path / "text.raw")
    with pytest.raises(MeasurementError, match="not found"):
        read_raw(tmp_path / "none.raw")


# Peaks

def hbt(name, c, b, e):
    return Device("hbt", name, {"c": c, "b": b, "e": e})


def mos(name, d, g, s):
    return Device("mos", name, {"d": d, "g": g, "s": s})


def vectors_of(**nodes):
    time = np.linspace(0, 10e-9, 11)
    return {"time": time, **{f"v({name})": np.asarray(value, dtype=float) for name, value in nodes.items()}}


def test_worst_peaks_picks_the_worst_device_in_either_order():
    ramp = np.linspace(0, 1, 11)
    vectors = vectors_of(c=np.full(11, 1.2), b=np.full(11, 0.3), e=ramp,
                         c2=np.full(11, 1.1), b2=np.full(11, -0.1), e2=0.4 * ramp)
    first = hbt("q1", "c", "b", "e")
    second = hbt("q2", "c2", "b2", "e2")
    for order in ([first, second], [second, first]):
        worst = worst_peaks(order, vectors, "test")
        assert worst["vbe_reverse_v"] == (pytest.approx(0.7), "q1")
        assert worst["vcb_v"] == (pytest.approx(1.2), "q2")
        assert worst["vce_v"] == (pytest.approx(1.2), "q1")


def test_forward_bias_is_not_counted_as_reverse_stress():
    # The base above the emitter and the collector is forward bias, never breakdown
    vectors = vectors_of(c=np.full(11, 0.1), b=np.full(11, 0.9), e=np.full(11, 0.0))
    worst = worst_peaks([hbt("q", "c", "b", "e")], vectors, "test")
    assert worst["vbe_reverse_v"][0] == pytest.approx(-0.9)
    assert worst["vcb_v"][0] == pytest.approx(-0.8)


def test_mos_gate_takes_the_worse_of_source_and_drain():
    vectors = vectors_of(d=np.full(11, -0.5), g=np.full(11, 1.2), s=np.full(11, 0.0))
    worst = worst_peaks([mos("m", "d", "g", "s")], vectors, "test")
    assert worst["mos_gate_v"][0] == pytest.approx(1.7)
    assert worst["mos_vds_v"][0] == pytest.approx(0.5)
    assert stress_ratio(worst) == pytest.approx(1.7 / 1.65)


def test_thick_oxide_mos_has_its_own_ratings():
    # The same 1.7 V on a thick-oxide gate is within its 3.3 V, and is not
    # counted as thin-oxide stress
    vectors = vectors_of(d=np.full(11, -0.5), g=np.full(11, 1.2), s=np.full(11, 0.0))
    worst = worst_peaks([Device("hv", "mh", {"d": "d", "g": "g", "s": "s"})], vectors, "test")
    assert "mos_gate_v" not in worst
    assert worst["hv_gate_v"][0] == pytest.approx(1.7)
    assert stress_ratio(worst) == pytest.approx(1.7 / 3.3)
    assert stress_ratio({"hv_vds_v": (5.3, "mh")}) == pytest.approx(1.0)


def test_stress_ratio_divides_by_each_rating():
    assert stress_ratio({"vcb_v": (3.8, "q"), "vbe_reverse_v": (0.5, "q")}) == pytest.approx(1.0)
    assert stress_ratio({"vcb_v": (1.9, "q"), "vbe_reverse_v": (1.0, "q")}) == pytest.approx(1.0)
    assert stress_ratio({"mim_v": (7.5, "c"), "vce_v": (9.0, "q")}) == pytest.approx(0.5)


def test_window_leaves_out_a_peak_outside_it():
    vectors = vectors_of(c=[0, 0, 5, 0, 0, 0, 0, 0, 0, 0, 0], b=np.zeros(11), e=np.zeros(11))
    device = [hbt("q", "c", "b", "e")]
    assert worst_peaks(device, vectors, "test")["vcb_v"][0] == pytest.approx(5)
    assert worst_peaks(device, vectors, "test", 4e-9, 10e-9)["vcb_v"][0] == pytest.approx(0)
    with pytest.raises(MeasurementError, match="not inside the run"):
        worst_peaks(device, vectors, "test", 4e-9, 20e-9)


def test_missing_node_fails():
    vectors = vectors_of(c=np.zeros(11), b=np.zeros(11))
    with pytest.raises(MeasurementError, match="did not save the nodes e"):
        worst_peaks([hbt("q", "c", "b", "e")], vectors, "test")


def test_survival_level_in_any_order():
    assert survival_level([0, 5, 10], [0.5, 0.9, 1.3]) == 5
    assert survival_level([10, 0, 5], [1.3, 0.5, 0.9]) == 5
    assert survival_level([0, 5, 10], [0.5, 1.1, 0.9]) == 0
    assert survival_level([0, 5, 10], [1.2, 1.1, 0.9]) == -5
    assert survival_level([0, 5, 10], [0.2, 0.3, 0.4]) == 10


# Bench

def test_measure_run_judges_each_raw_and_fails_when_a_run_stopped_early(tmp_path):
    run_dir = nested_run(tmp_path)
    figures, notes = measure_run(run_dir, [("pos", "stress_nested.raw")], 40e-9)
    # XA.X1's cap sees top less its inner node, about a quarter of the 1 V pulse
    assert 0.1 < figures["mim_v"] < 0.5
    assert figures["stress_ratio"] == pytest.approx(max(figures["vbe_reverse_v"] / 1.0, figures["vcb_v"] / 3.8,
                                                        figures["mim_v"] / 15, figures["mos_gate_v"] / 1.65,
                                                        figures["mos_vds_v"] / 2.0))
    assert figures["pos_stress_ratio"] == figures["stress_ratio"]
    assert any(note.startswith("rated devices: 4 hbt, 4 mim, 2 mos") for note in notes)
    with pytest.raises(MeasurementError, match="stopped at 4e-08 s, before its stop time"):
        measure_run(run_dir, [("pos", "stress_nested.raw")], 50e-9)


def test_post_prints_the_figures_and_windows(tmp_path, capsys):
    run_dir = nested_run(tmp_path)
    status = main(["stress", str(run_dir), "--raw", "pos=stress_nested.raw", "--stop", "40e-9",
                   "--window", "low=0:5e-9", "--window", "high=10e-9:20e-9", "--survival", "low=0,high=5"])
    output = capsys.readouterr().out
    assert status == 0
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert float(figures["pos_low_mim_v"]) < float(figures["pos_high_mim_v"])
    assert float(figures["survival_dbm"]) == 5
    assert "stress: worst MIM voltage" in output


def test_post_fails_without_a_raw_file(tmp_path, capsys):
    run_dir = nested_run(tmp_path)
    assert main(["stress", str(run_dir), "--raw", "pos=none.raw", "--stop", "40e-9"]) == 1
    assert main(["stress", str(run_dir), "--stop", "40e-9"]) == 1
    assert "needs --raw" in capsys.readouterr().err
