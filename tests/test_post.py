"""Command line of the post script."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
RUNS = [f"{variant}_{feed}" for variant in ("fixed", "ladder") for feed in ("lsup0", "lsup100p", "lsup1n")]
NAMES = [f"{part}_{run}{mode}.s2p" for part in ["chain", "reference", "stage1", "stage2", "stage3", "stage4"]
         for run in RUNS for mode in ("", "_low")]
NAMES += [f"ground_{variant}_lg{henries}_{mode}.s2p" for variant in ("fixed", "ladder")
          for henries in ("0.5p", "1p", "2p", "5p") for mode in ("high", "low")]
GROUND_LABELS = ("0p5", "1", "2", "5")


def run_post(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "rostra_lna.post", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


@pytest.fixture
def pad_run(spice, tmp_path):
    spice("pad_sp.sp")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    for name in NAMES:
        shutil.copy(tmp_path / "pad.s2p", run_dir / name)
    return run_dir


def test_sp_prints_every_figure(pad_run):
    result = run_post("sp", pad_run)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?[0-9.e+-]+", line) for line in lines), lines

    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    chain = ["s21_min_db", "s11_max_db", "rejection_db", "k_min", "delta_max"]
    stage = ["k_min", "delta_max", "s21_db_79", "s21_db_76", "s21_db_81"]
    expected = chain + ["filter_suppression_db", "filter_inband_loss_db"]
    expected += [f"{name}_{run}" for run in RUNS for name in chain]
    expected += [f"stage{number}_{name}" for number in range(1, 5) for name in stage]
    expected += [f"lowgain_{name}" for name in chain]
    expected += ["lowgain_stage_k_min", "lowgain_stage_delta_max", "lowgain_s21_db_79", "gain_step_db"]
    for mode in ("high", "low"):
        expected += [f"ground_{mode}_{name}_{label}ph" for label in GROUND_LABELS for name in ("k_min", "s11_max_db")]
        expected += [f"ground_tolerance_ph_{mode}"]
    expected += ["ground_tolerance_ph"]
    assert list(figures) == expected

    # The pad is the same in both modes and on every ground
    assert figures["gain_step_db"] == pytest.approx(0, abs=1e-9)
    assert figures["ground_tolerance_ph"] == pytest.approx(5)

    # Hand values of the 20, 100, 30 ohm pad
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(0.485437), abs=1e-4)
    assert figures["k_min"] == pytest.approx(2.12, abs=0.005)
    assert figures["stage2_s21_db_79"] == pytest.approx(20 * np.log10(0.485437), abs=1e-4)

    # The same pad with and without a branch: no suppression, no loss
    assert figures["filter_suppression_db"] == pytest.approx(0, abs=1e-9)
    assert figures["filter_inband_loss_db"] == pytest.approx(0, abs=1e-9)


def test_error_exits_non_zero_and_prints_no_figures(pad_run):
    text = (pad_run / "chain_ladder_lsup1n.s2p").read_text()
    (pad_run / "chain_ladder_lsup1n.s2p").write_text(text[:-30])
    result = run_post("sp", pad_run)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "chain_ladder_lsup1n.s2p: truncated" in result.stderr


def test_missing_run_folder_fails(tmp_path, post):
    code, figures, error = post("noise", tmp_path / "absent")
    assert code == 1 and figures == {}
    assert "run folder not found" in error


def test_option_of_another_bench_is_refused(tmp_path):
    result = run_post("sp", tmp_path, "--pin-dbm", "-30 -20")
    assert result.returncode == 2
    assert "bench sp takes no --pin-dbm" in result.stderr
