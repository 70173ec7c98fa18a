"""Mismatch spread table of make yield."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("yield_table", ROOT / "tools" / "yield_table.py")
yield_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(yield_table)

CONFIG = """
[[spec]]
name = "yield_gain_mismatch"
figure = "yield.s21_min_db"
min = 15
samples = 10
"""

NAMES = ("s21_min_db", "s11_max_db", "k_min", "rejection_db", "nf_db", "gain_step_db")


def make_run(folder, config, samples=3, seed=1, corner="tt", gains=(20.0, 14.0, 18.0), status="1"):
    """A run of the yield bench as make yield leaves it, with its own S21 in each sample."""
    name = f"yield_{corner}"
    run = folder / name
    (folder / f"{name}.cmd").write_text(f"signoff sim {config} yield --corner {corner} --samples {samples} "
                                        f"--seed {seed} -j 2 --out {run}\n")
    (folder / f"{name}.log").write_text("yield tt mismatch: s21_min_db=14..20\n")
    (folder / f"{name}.status").write_text(f"{status}\n")
    (folder / f"{name}.time").write_text("Command exited with non-zero status 1\n12.5 20.0 1.5\n")
    rows = ["row,where,value,unit,netlist"]
    for index, gain in enumerate(gains):
        sample = seed * 10_000 + index + 1
        sample_folder = run / "spec" / "yield" / f"{corner}_sample_{sample}"
        sample_folder.mkdir(parents=True)
        values = dict(zip(NAMES, (gain, -10.0, 2.0 + index, 20.0, 4.0, 18.0)))
        (sample_folder / "post.log").write_text("".join(f"{key} = {value:.6g}\n" for key, value in values.items()))
        rows.append(f"yield_gain_mismatch,{corner} sample {sample},{gain:.6g},dB,configured")
    (run / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return name


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG)
    return path


def test_table_of_a_run(tmp_path, config, capsys):
    name = make_run(tmp_path, config)
    assert yield_table.main([str(tmp_path), "--runs", name]) == 0
    print(capsys.readouterr().out)

    text = (tmp_path / "yield.md").read_text()
    line = next(line for line in text.splitlines() if line.startswith("| S21"))
    assert line == "| S21, least over 76 to 81 GHz | at least 15 dB | tt | 17.33 | 3.06 | 14.00 (10002) | 1 of 3 |"
    assert "| 10001 to 10003 | 12 s | 22 s |" in text

    # k counts beyond its limit only at or below 1, and its worst is the least
    k_line = next(line for line in text.splitlines() if line.startswith("| Rollett k"))
    assert k_line.endswith("| 2.00 (10001) | 0 of 3 |")


def test_worst_in_either_order():
    figure = yield_table.FIGURES[0]
    assert figure.worse([14.0, 20.0]) == figure.worse([20.0, 14.0]) == 14.0
    noise = next(figure for figure in yield_table.FIGURES if figure.name == "nf_db")
    assert noise.worse([4.0, 6.0]) == noise.worse([6.0, 4.0]) == 6.0
    signed = next(figure for figure in yield_table.FIGURES if figure.bound == "none")
    assert signed.worse([3.0, -7.0]) == signed.worse([-7.0, 3.0]) == -7.0


def test_short_run_fails(tmp_path, config, capsys):
    name = make_run(tmp_path, config, samples=4)
    assert yield_table.main([str(tmp_path), "--runs", name]) == 1
    assert "3 sample folders, expected 4" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, config, capsys):
    make_run(tmp_path, config)
    assert yield_table.main([str(tmp_path), "--runs", "yield_slow_hot"]) == 1
    assert "yield_slow_hot.cmd: not found" in capsys.readouterr().err


def test_failed_samples_fail(tmp_path, config, capsys):
    name = make_run(tmp_path, config)
    (tmp_path / f"{name}.log").write_text("yield tt mismatch: 1 of 3 runs failed: ngspice stopped\n")
    assert yield_table.main([str(tmp_path), "--runs", name]) == 1
    assert "some samples failed" in capsys.readouterr().err


def test_garbled_post_log_fails(tmp_path, config, capsys):
    name = make_run(tmp_path, config)
    post = tmp_path / name / "spec" / "yield" / "tt_sample_10002" / "post.log"
    post.write_text(post.read_text().replace("nf_db = 4", "nf_db = four"))
    assert yield_table.main([str(tmp_path), "--runs", name]) == 1
    assert "nf_db is 'four'" in capsys.readouterr().err


def test_table_against_signoff_values(tmp_path, config, capsys):
    name = make_run(tmp_path, config)
    values = tmp_path / name / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",14,dB", ",15,dB"))
    assert yield_table.main([str(tmp_path), "--runs", name]) == 1
    assert "sample 10002 is 15.0, its post printed 14.0" in capsys.readouterr().err


def test_crashed_signoff_fails(tmp_path, config, capsys):
    name = make_run(tmp_path, config, status="2")
    assert yield_table.main([str(tmp_path), "--runs", name]) == 1
    assert "exited with '2'" in capsys.readouterr().err
