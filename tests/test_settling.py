"""Wake-up settling."""

import numpy as np
import pytest

from rostra_lna import MeasurementError
from rostra_lna.settling import enable_edge, last_exit, settling_time

NS = 1e-9
ENABLE_AT = 10 * NS
SETTLE_TO_2_PERCENT = np.log(50)


def time_grid(stop=400 * NS, count=6000, seed=1):
    """Uneven time points, as the simulator's own step control gives."""
    inner = np.random.default_rng(seed).uniform(0, stop, count)
    return np.unique(np.concatenate([[0, stop], inner, ENABLE_AT + np.array([-0.5, 0, 0.5]) * NS]))


def enable(time):
    return np.interp(time, ENABLE_AT + np.array([-0.5, 0.5]) * NS, [0, 1.2])


def rc_step(time, final, tau):
    elapsed = np.clip(time - ENABLE_AT, 0, None)
    return final * (1 - np.exp(-elapsed / tau))


def awake_then_step(time, final, tau):
    """The awake operating point at 0 s, power-down, then a step at the enable edge."""
    signal = rc_step(time, final, tau)
    signal[time == 0] = final
    return signal


def wake_columns(time, taus=(4, 6, 10, 8), finals=(1e-3, 2e-3, 3e-3, 4e-3), charge_tau=5):
    columns = {"time": time, "en": enable(time)}
    for number, (tau, final) in enumerate(zip(taus, finals), start=1):
        columns[f"ic{number}"] = awake_then_step(time, final, tau * NS)
    columns["vm"] = awake_then_step(time, 0.9, charge_tau * NS)
    return columns


# Core on plain arrays
def test_enable_edge_is_half_way_up():
    time = np.linspace(0, 400 * NS, 4001)
    rising_then_falling = np.interp(time, np.array([20, 22, 300, 302]) * NS, [0, 1.2, 1.2, 0])
    assert enable_edge(time, rising_then_falling) == pytest.approx(21 * NS, rel=1e-9)


def test_enable_high_from_start_fails():
    time = np.linspace(0, 400 * NS, 401)
    with pytest.raises(MeasurementError, match="no rising edge"):
        enable_edge(time, np.full(len(time), 1.2))


def test_rc_step_settles_in_ln50_tau():
    time = time_grid()
    tau = 10 * NS
    wake = settling_time(time, [rc_step(time, 1e-3, tau)], [1e-3], 0.02, ENABLE_AT)
    assert wake == pytest.approx(SETTLE_TO_2_PERCENT * tau, rel=0.01)


def test_overshoot_is_judged_at_last_exit():
    # Rise to 1.05 at 20 ns, fall back to 1.00 at 60 ns: the signal crosses the
    # band near 19 ns, overshoots, and last leaves 1.02 on the way down at 44 ns.
    time = time_grid()
    signal = np.interp(time - ENABLE_AT, np.array([0, 20, 60]) * NS, [0, 1.05, 1.0], left=0)
    exit_time = last_exit(time, signal, 1.0, 0.02, ENABLE_AT)
    assert exit_time - ENABLE_AT == pytest.approx(44 * NS, rel=1e-6)


@pytest.mark.parametrize("taus", [(5, 15), (15, 5)])
def test_slowest_of_two_currents(taus):
    time = time_grid()
    signals = [rc_step(time, final, tau * NS) for tau, final in zip(taus, (2e-3, 5e-4))]
    wake = settling_time(time, signals, [2e-3, 5e-4], 0.02, ENABLE_AT)
    assert wake == pytest.approx(SETTLE_TO_2_PERCENT * 15 * NS, rel=0.01)


def test_current_already_settled_gives_zero():
    time = time_grid()
    assert settling_time(time, [np.full(len(time), 1e-3)], [1e-3], 0.02, ENABLE_AT) == 0


def test_unsettled_last_sample_fails():
    time = time_grid(stop=300 * NS)
    with pytest.raises(MeasurementError, match="ic2: run too short or current not settled: last sample"):
        settling_time(time, [rc_step(time, 1e-3, 5 * NS), rc_step(time, 1e-3, 100 * NS)],
                      [1e-3, 1e-3], 0.02, ENABLE_AT, ["ic1", "ic2"])


# Whole bench through the post command
@pytest.mark.parametrize("taus", [(4, 6, 10, 8), (10, 6, 4, 8)])
def test_wakeup_bench(tmp_path, write_table, post, taus):
    write_table(tmp_path / "wake.txt", wake_columns(time_grid(), taus=taus))
    code, figures, error = post("wakeup", tmp_path)
    assert code == 0, error
    assert figures["wake_ns"] == pytest.approx(SETTLE_TO_2_PERCENT * 10, rel=0.01)
    assert figures["charge_ns"] == pytest.approx(SETTLE_TO_2_PERCENT * 5, rel=0.01)
    assert [figures[f"ic{number}_ma"] for number in range(1, 5)] == pytest.approx([1, 2, 3, 4])


def two_channel_columns(time, slow_channel):
    """Eight collector currents and two master nodes, one channel's stage 3 the slowest."""
    columns = {"time": time, "en": enable(time)}
    for channel in (1, 2):
        taus = (4, 6, 12 if channel == slow_channel else 5, 8)
        for stage, tau in enumerate(taus, start=1):
            columns[f"ic{stage}_{channel}"] = awake_then_step(time, stage * 1e-3, tau * NS)
        columns[f"vm{channel}"] = awake_then_step(time, 0.9, (7 if channel == slow_channel else 5) * NS)
    return columns


@pytest.mark.parametrize("slow_channel", [1, 2])
def test_two_channel_wakeup_takes_the_slower_channel(tmp_path, write_table, post, slow_channel):
    write_table(tmp_path / "wake.txt", two_channel_columns(time_grid(), slow_channel))
    code, figures, error = post("rx2_wakeup", tmp_path)
    assert code == 0, error
    assert figures["wake_ns"] == pytest.approx(SETTLE_TO_2_PERCENT * 12, rel=0.01)
    assert figures["charge_ns"] == pytest.approx(SETTLE_TO_2_PERCENT * 7, rel=0.01)
    assert figures["ic3_2_ma"] == pytest.approx(3)


def test_two_channel_wakeup_needs_both_masters(tmp_path, write_table, post):
    columns = two_channel_columns(time_grid(), 1)
    del columns["vm2"]
    write_table(tmp_path / "wake.txt", columns)
    code, figures, error = post("rx2_wakeup", tmp_path)
    assert code == 1 and figures == {}
    assert "vm2" in error


def test_short_run_fails(tmp_path, write_table, post):
    write_table(tmp_path / "wake.txt", wake_columns(time_grid(stop=150 * NS)))
    code, figures, error = post("wakeup", tmp_path)
    assert code == 1 and figures == {}
    assert "needs 200 ns" in error


def test_awake_at_enable_fails(tmp_path, write_table, post):
    columns = wake_columns(time_grid())
    columns["ic3"] = np.where(columns["time"] > 0, np.maximum(columns["ic3"], 0.5 * 3e-3), 3e-3)
    write_table(tmp_path / "wake.txt", columns)
    code, _, error = post("wakeup", tmp_path)
    assert code == 1
    assert "ic3 is 0.0015 at the enable edge, not powered down" in error


def test_first_sample_after_zero_fails(tmp_path, write_table, post):
    columns = wake_columns(time_grid())
    columns = {name: values[1:] for name, values in columns.items()}
    write_table(tmp_path / "wake.txt", columns)
    code, _, error = post("wakeup", tmp_path)
    assert code == 1
    assert "not the operating point at 0 s" in error


def test_uncharged_master_fails(tmp_path, write_table, post):
    columns = wake_columns(time_grid())
    columns["vm"] = np.where(columns["time"] > 0, 0.5 * columns["vm"], columns["vm"])
    write_table(tmp_path / "wake.txt", columns)
    code, _, error = post("wakeup", tmp_path)
    assert code == 1
    assert "vm against 98% of its awake value" in error


def test_missing_column_fails(tmp_path, write_table, post):
    columns = wake_columns(time_grid())
    del columns["vm"]
    write_table(tmp_path / "wake.txt", columns)
    code, _, error = post("wakeup", tmp_path)
    assert code == 1
    assert "missing columns ['vm']" in error


def test_missing_file_fails(tmp_path, post):
    code, _, error = post("wakeup", tmp_path)
    assert code == 1
    assert "wake.txt: file not found" in error


# Low-gain wake-up: the output tone's envelope
TONE_STOP = 176 * NS
SETTLE_TO_HALF_DB = -np.log(1 - 10 ** (-0.5 / 20))


def tone_columns(tau, stop=180 * NS, amplitude=0.01, step=0.4e-12, seed=2):
    """A 79 GHz tone whose envelope rises as 1 - exp(-t / tau) from the enable edge and stops at TONE_STOP."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(0.5, 1.5, int(stop / step)) * step)
    time = np.concatenate([[0], time[time < stop]])
    envelope = amplitude * (1 - np.exp(-np.clip(time - ENABLE_AT, 0, None) / tau)) * (time < TONE_STOP)
    return {"time": time, "en": enable(time), "vout": envelope * np.sin(2 * np.pi * 79e9 * time)}


@pytest.mark.parametrize("tau", [2, 5])
def test_tone_settles_to_half_db(tmp_path, write_table, post, tau):
    write_table(tmp_path / "wake.txt", wake_columns(time_grid()))
    write_table(tmp_path / "tone.txt", tone_columns(tau * NS))
    code, figures, error = post("wakeup", tmp_path, "--tone-stop", str(TONE_STOP))
    assert code == 0, error
    assert figures["tone_wake_ns"] == pytest.approx(SETTLE_TO_HALF_DB * tau, abs=0.6)
    assert figures["tone_settled_mv"] == pytest.approx(10, rel=0.01)
    assert figures["current_wake_ns"] == pytest.approx(SETTLE_TO_2_PERCENT * 10, rel=0.01)
    assert figures["wake_ns"] == max(figures["current_wake_ns"], figures["tone_wake_ns"])


def test_slow_tone_sets_the_wake_up(tmp_path, write_table, post):
    write_table(tmp_path / "wake.txt", wake_columns(time_grid(), taus=(1, 1, 1, 1)))
    write_table(tmp_path / "tone.txt", tone_columns(8 * NS))
    code, figures, error = post("wakeup", tmp_path, "--tone-stop", str(TONE_STOP))
    assert code == 0, error
    assert figures["wake_ns"] == figures["tone_wake_ns"] == pytest.approx(SETTLE_TO_HALF_DB * 8, abs=0.6)


def test_unsettled_tone_fails(tmp_path, write_table, post):
    write_table(tmp_path / "wake.txt", wake_columns(time_grid()))
    write_table(tmp_path / "tone.txt", tone_columns(100 * NS))
    code, _, error = post("wakeup", tmp_path, "--tone-stop", str(TONE_STOP))
    assert code == 1
    assert "tone not settled" in error


def test_early_tone_stop_fails(tmp_path, write_table, post):
    write_table(tmp_path / "wake.txt", wake_columns(time_grid()))
    write_table(tmp_path / "tone.txt", tone_columns(2 * NS))
    code, _, error = post("wakeup", tmp_path, "--tone-stop", str(100 * NS))
    assert code == 1
    assert "needs 110 ns" in error


def test_missing_tone_file_fails(tmp_path, write_table, post):
    write_table(tmp_path / "wake.txt", wake_columns(time_grid()))
    code, _, error = post("wakeup", tmp_path, "--tone-stop", str(TONE_STOP))
    assert code == 1
    assert "tone.txt: file not found" in error


def test_tone_ripple_is_averaged_out_of_the_currents(tmp_path, write_table, post):
    """A 79 GHz ripple of 5 % on every current would hold them out of the 2 % band without the average.

    Where the tone stops, the average still sees part of a period for one
    period, at most 5 % / pi, which stays inside the band.
    """
    time = np.arange(0, 300 * NS, 1.25e-12)
    columns = wake_columns(time)
    ripple = 1 + 0.05 * np.sin(2 * np.pi * 79e9 * time) * (time > ENABLE_AT) * (time < TONE_STOP)
    for number in range(1, 5):
        columns[f"ic{number}"] = np.where(time > 0, columns[f"ic{number}"] * ripple, columns[f"ic{number}"])
    write_table(tmp_path / "wake.txt", columns)
    write_table(tmp_path / "tone.txt", tone_columns(2 * NS))
    code, figures, error = post("wakeup", tmp_path, "--tone-stop", str(TONE_STOP))
    assert code == 0, error
    assert figures["current_wake_ns"] == pytest.approx(SETTLE_TO_2_PERCENT * 10, rel=0.02)
    code, figures, error = post("wakeup", tmp_path)
    assert code == 0, error
    assert figures["wake_ns"] > 150


# Gain-step switching on the awake chain
RISE, FALL, SWITCH_STOP = 3 * NS, 7 * NS, 11 * NS


def switch_columns(tau_on, tau_off, ratio=8.0, amplitude=0.04, step=0.4e-12):
    """A tone that falls by ratio with tau_on after GS rises and recovers with tau_off after it falls."""
    time = np.arange(0, SWITCH_STOP + step / 2, step)
    low = amplitude / ratio
    envelope = np.full_like(time, amplitude)
    on = (time >= RISE) & (time < FALL)
    envelope[on] = low + (amplitude - low) * np.exp(-(time[on] - RISE) / tau_on)
    after = time >= FALL
    at_fall = low + (amplitude - low) * np.exp(-(FALL - RISE) / tau_on)
    envelope[after] = amplitude - (amplitude - at_fall) * np.exp(-(time[after] - FALL) / tau_off)
    gs = np.interp(time, [RISE - 25e-12, RISE + 25e-12, FALL - 25e-12, FALL + 25e-12], [0, 1.2, 1.2, 0])
    return {"time": time, "gs": gs, "vout": envelope * np.sin(2 * np.pi * 79e9 * time)}


@pytest.mark.parametrize("tau_on, tau_off", [(0.2, 0.3), (0.3, 0.1)])
def test_switch_times_both_directions(tmp_path, write_table, post, tau_on, tau_off):
    write_table(tmp_path / "switch.txt", switch_columns(tau_on * NS, tau_off * NS))
    code, figures, error = post("switch", tmp_path)
    assert code == 0, error
    on = tau_on * np.log(7 / (10 ** (0.5 / 20) - 1))
    off = tau_off * np.log((7 / 8) / (1 - 10 ** (-0.5 / 20)))
    assert figures["gs_on_ns"] == pytest.approx(on, abs=0.12)
    assert figures["gs_off_ns"] == pytest.approx(off, abs=0.12)
    assert figures["gs_switch_ns"] == max(figures["gs_on_ns"], figures["gs_off_ns"])
    assert figures["gs_step_db"] == pytest.approx(20 * np.log10(8), abs=0.05)


def test_switch_tone_moving_as_gs_starts_to_fall(tmp_path, write_table, post):
    """Switches that open before GS is at half do not unsettle the low-gain span."""
    columns = switch_columns(0.2 * NS, 0.2 * NS)
    time = columns["time"]
    # GS falls over 150 ps, and the tone doubles once GS is below 95 % of its
    # level, 60 ps before its half crossing
    columns["gs"] = np.interp(time, [RISE - 25e-12, RISE + 25e-12, FALL - 75e-12, FALL + 75e-12], [0, 1.2, 1.2, 0])
    early = (time >= FALL - 60e-12) & (time < FALL)
    columns["vout"][early] *= 2.0
    write_table(tmp_path / "switch.txt", columns)
    code, figures, error = post("switch", tmp_path)
    assert code == 0, error
    assert figures["gs_step_db"] == pytest.approx(20 * np.log10(8), abs=0.05)


def test_switch_without_a_fall_fails(tmp_path, write_table, post):
    columns = switch_columns(0.2 * NS, 0.2 * NS)
    columns["gs"] = np.where(columns["time"] > RISE, 1.2, 0.0)
    write_table(tmp_path / "switch.txt", columns)
    code, _, error = post("switch", tmp_path)
    assert code == 1
    assert "GS must rise once and then fall once" in error


def test_unsettled_switch_fails(tmp_path, write_table, post):
    write_table(tmp_path / "switch.txt", switch_columns(2 * NS, 0.2 * NS))
    code, _, error = post("switch", tmp_path)
    assert code == 1
    assert "tone not settled" in error


def test_slow_tail_in_the_settled_window_fails(tmp_path, write_table, post):
    """A tone that settles with tau = 60 ns, stopped 110 ns after the enable edge as in the bench.

    Against the mean of its last 10 ns it would read about 91 ns and pass,
    but it rises 0.3 dB inside that window, 0.15 dB either side of the mean.
    """
    write_table(tmp_path / "wake.txt", wake_columns(time_grid()))
    write_table(tmp_path / "tone.txt", tone_columns(60 * NS))
    code, _, error = post("wakeup", tmp_path, "--tone-stop", str(ENABLE_AT + 110 * NS))
    assert code == 1
    assert "tone not settled: it moves 0.15" in error
