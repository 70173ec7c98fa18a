"""Overload recovery."""

import numpy as np
import pytest

from rostra_lna import MeasurementError
from rostra_lna.overload import current_recovery, tone_recovery

from test_stress import write_raw

NS = 1e-9
TONE = 79e9
BURST = 77e9
SETTLED = 0.08
FINALS = (4.6e-3, 4.3e-3, 4.8e-3, 4.8e-3)
ONE_DB_DOWN = 10 ** (-1 / 20)


def time_grid(stop, step=0.25e-12, seed=1):
    """A fine grid with uneven steps, as the simulator's own step control gives."""
    count = int(round(stop / step))
    jitter = np.random.default_rng(seed).uniform(-0.3, 0.3, count - 1) * step
    return np.concatenate([[0], np.arange(1, count) * step + jitter, [stop]])


def tone_recovery_ns(dip, tau):
    """Time for dip exp(-t/tau) below the settled amplitude to shrink to 1 dB."""
    return tau * np.log(dip / (1 - ONE_DB_DOWN))


def current_recovery_ns(excess, tau):
    return tau * np.log(excess / 0.02)


def overload_vectors(time, bursts):
    """A settled tone and collector currents with bursts, each (start, end, tone dip, tone tau, current excess, current tau).

    During a burst the tone is compressed under a strong 77 GHz line and the
    currents triple. After it the tone's amplitude and the currents return
    exponentially, each current carrying a 79 GHz ripple of its own.
    """
    amplitude = np.full(len(time), SETTLED)
    burst_line = np.zeros(len(time))
    scale = np.ones(len(time))
    for start, end, dip, tone_tau, excess, current_tau in bursts:
        inside = (time >= start) & (time < end)
        amplitude[inside] = 0.3 * SETTLED
        burst_line[inside] = 0.5
        after = time >= end
        elapsed = time[after] - end
        amplitude[after] = SETTLED * (1 - dip * np.exp(-elapsed / tone_tau))
        scale[inside] = 3
        scale[after] = 1 + excess * np.exp(-elapsed / current_tau)
    vectors = {"time": time,
               "vout": amplitude * np.cos(2 * np.pi * TONE * time) + burst_line * np.sin(2 * np.pi * BURST * time)}
    for number, final in enumerate(FINALS, start=1):
        ripple = 0.2 * final * np.cos(2 * np.pi * TONE * time + number)
        vectors[f"ic{number}"] = final * scale + ripple
    return vectors


# Core on plain arrays

def test_tone_recovers_at_its_1db_crossing():
    time = time_grid(40 * NS)
    elapsed = np.clip(time - 10 * NS, 0, None)
    amplitude = SETTLED * (1 - 0.9 * np.exp(-elapsed / (4 * NS)))
    tone = amplitude * np.cos(2 * np.pi * TONE * time)
    # 4 ns ln(0.9 / 0.109) is 8.45 ns, within half an envelope window of 0.5 ns
    recovery = tone_recovery(time, tone, SETTLED, 10 * NS, 40 * NS)
    assert recovery == pytest.approx(tone_recovery_ns(0.9, 4 * NS), abs=0.3 * NS)


def test_tone_above_its_settled_amplitude_counts_too():
    time = time_grid(30 * NS)
    elapsed = np.clip(time - 5 * NS, 0, None)
    amplitude = SETTLED * (1 + 0.5 * np.exp(-elapsed / (3 * NS)))
    tone = amplitude * np.cos(2 * np.pi * TONE * time)
    # 1 dB up is a factor of 1.122, reached at 3 ns ln(0.5 / 0.122)
    recovery = tone_recovery(time, tone, SETTLED, 5 * NS, 30 * NS)
    assert recovery == pytest.approx(3 * NS * np.log(0.5 / (10 ** (1 / 20) - 1)), abs=0.3 * NS)


def test_tone_still_off_at_the_end_fails():
    time = time_grid(20 * NS)
    elapsed = np.clip(time - 5 * NS, 0, None)
    tone = SETTLED * (1 - 0.9 * np.exp(-elapsed / (20 * NS))) * np.cos(2 * np.pi * TONE * time)
    with pytest.raises(MeasurementError, match="not recovered by 20 ns"):
        tone_recovery(time, tone, SETTLED, 5 * NS, 20 * NS)


@pytest.mark.parametrize("taus", [(3, 9), (9, 3)])
def test_slowest_current_sets_the_recovery(taus):
    time = time_grid(80 * NS, step=10e-12)
    elapsed = np.clip(time - 10 * NS, 0, None)
    currents = [final * (1 + 0.5 * np.exp(-elapsed / (tau * NS))) for final, tau in zip(FINALS, taus)]
    recovery = current_recovery(time, currents, FINALS[:2], 10 * NS, 80 * NS, ["ic1", "ic2"])
    assert recovery == pytest.approx(current_recovery_ns(0.5, 9 * NS), rel=1e-3)


def test_current_still_off_at_the_next_burst_fails():
    time = time_grid(40 * NS, step=10e-12)
    elapsed = np.clip(time - 10 * NS, 0, None)
    currents = [FINALS[0] * (1 + 0.5 * np.exp(-elapsed / (9 * NS)))]
    with pytest.raises(MeasurementError, match="not recovered by 30 ns: ic1"):
        current_recovery(time, currents, FINALS[:1], 10 * NS, 30 * NS, ["ic1"])


# Whole bench through the post command

def bench_arguments(run_dir, stop, bursts):
    arguments = ["overload", run_dir, "--start", 1 * NS, "--stop", stop]
    for label, start, end in bursts:
        arguments += ["--window", f"{label}={start}:{end}"]
    return arguments


# Tone dip and tau, current excess and tau: the first recovers by its tone in
# 8.45 ns (currents 4.6 ns), the second by its currents in 19.3 ns (tone 1.5 ns)
TONE_LIMITED = (0.9, 4 * NS, 0.2, 2 * NS)
CURRENT_LIMITED = (0.5, 1 * NS, 0.5, 6 * NS)


@pytest.mark.parametrize("order", ["slow first", "slow last"])
def test_bench_takes_the_slower_burst(tmp_path, post, order):
    shapes = (CURRENT_LIMITED, TONE_LIMITED) if order == "slow first" else (TONE_LIMITED, CURRENT_LIMITED)
    spans = [(3 * NS, 13 * NS), (43 * NS, 53 * NS)]
    bursts = [(*span, *shape) for span, shape in zip(spans, shapes)]
    write_raw(tmp_path / "overload.raw", overload_vectors(time_grid(90 * NS), bursts))

    code, figures, error = post(*bench_arguments(tmp_path, 90 * NS, [("low", *spans[0]), ("high", *spans[1])]))
    assert code == 0, error

    # Each burst is timed from its own end
    slow = current_recovery_ns(0.5, 6)
    quick = tone_recovery_ns(0.9, 4)
    slow_label, quick_label = ("low", "high") if order == "slow first" else ("high", "low")
    assert figures["overload_recovery_ns"] == pytest.approx(slow, rel=0.01)
    assert figures[f"{slow_label}_current_ns"] == pytest.approx(slow, rel=0.01)
    assert figures[f"{slow_label}_recovery_ns"] == pytest.approx(slow, rel=0.01)
    assert figures[f"{quick_label}_tone_ns"] == pytest.approx(quick, abs=0.3)
    assert figures[f"{quick_label}_current_ns"] == pytest.approx(current_recovery_ns(0.2, 2), rel=0.01)
    assert figures[f"{quick_label}_recovery_ns"] == pytest.approx(quick, abs=0.3)
    assert figures["settled_tone_mv"] == pytest.approx(SETTLED * 1e3, rel=5e-3)
    assert [figures[f"ic{number}_ma"] for number in range(1, 5)] == pytest.approx([final * 1e3 for final in FINALS],
                                                                                  rel=1e-3)


def one_burst_run(tmp_path, stop=40 * NS):
    time = time_grid(stop)
    write_raw(tmp_path / "overload.raw", overload_vectors(time, [(3 * NS, 13 * NS, *TONE_LIMITED)]))
    return tmp_path


def test_bench_fails_without_its_raw_file(tmp_path, post):
    code, _, error = post(*bench_arguments(tmp_path, 40 * NS, [("high", 3 * NS, 13 * NS)]))
    assert code == 1
    assert "raw file not found" in error


def test_bench_fails_on_a_truncated_raw_file(tmp_path, post):
    one_burst_run(tmp_path)
    path = tmp_path / "overload.raw"
    path.write_bytes(path.read_bytes()[:-800])
    code, _, error = post(*bench_arguments(tmp_path, 40 * NS, [("high", 3 * NS, 13 * NS)]))
    assert code == 1
    assert "truncated" in error


def test_bench_fails_when_the_run_stopped_early(tmp_path, post):
    one_burst_run(tmp_path, stop=35 * NS)
    code, _, error = post(*bench_arguments(tmp_path, 40 * NS, [("high", 3 * NS, 13 * NS)]))
    assert code == 1
    assert "before its stop time" in error


def test_bench_fails_on_a_missing_current(tmp_path, post):
    vectors = overload_vectors(time_grid(40 * NS), [(3 * NS, 13 * NS, *TONE_LIMITED)])
    del vectors["ic3"]
    write_raw(tmp_path / "overload.raw", vectors)
    code, _, error = post(*bench_arguments(tmp_path, 40 * NS, [("high", 3 * NS, 13 * NS)]))
    assert code == 1
    assert "missing vectors ['ic3']" in error


def test_bench_fails_when_the_next_burst_comes_too_soon(tmp_path, post):
    one_burst_run(tmp_path)
    code, _, error = post(*bench_arguments(tmp_path, 40 * NS, [("low", 3 * NS, 13 * NS), ("high", 20 * NS, 30 * NS)]))
    assert code == 1
    assert "burst low" in error and "not recovered by 20 ns" in error


def test_bench_fails_on_bursts_out_of_order(tmp_path, post):
    one_burst_run(tmp_path)
    code, _, error = post(*bench_arguments(tmp_path, 40 * NS, [("high", 20 * NS, 30 * NS), ("low", 3 * NS, 13 * NS)]))
    assert code == 1
    assert "must follow one another" in error


def test_bench_fails_when_the_tone_moves_before_the_first_burst(tmp_path, post):
    time = time_grid(40 * NS)
    vectors = overload_vectors(time, [(3 * NS, 13 * NS, *TONE_LIMITED)])
    early = time < 3 * NS
    vectors["vout"][early] *= 1 + 0.2 * time[early] / (3 * NS)
    write_raw(tmp_path / "overload.raw", vectors)
    code, _, error = post(*bench_arguments(tmp_path, 40 * NS, [("high", 3 * NS, 13 * NS)]))
    assert code == 1
    assert "tone not settled before the first burst" in error


def test_bench_needs_its_bursts(tmp_path, post):
    one_burst_run(tmp_path)
    code, _, error = post("overload", tmp_path, "--start", 1 * NS, "--stop", 40 * NS)
    assert code == 1
    assert "needs --start, --stop and a --window" in error
