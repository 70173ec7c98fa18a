"""Shared test fixtures."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rostra_lna.post import main

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def spice(tmp_path):
    """Run a deck from tests/cases in a fresh folder and return the folder."""

    def run(deck):
        shutil.copy(CASES / deck, tmp_path / deck)
        result = subprocess.run(
            ["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=60
        )
        assert result.returncode == 0, f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}"
        return tmp_path

    return run


def table_text(columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value: .8e} " for value in row) for row in rows]
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_table():
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""

    def write(path, columns):
        Path(path).write_text(table_text(columns))
        return path

    return write


@pytest.fixture
def write_touchstone():
    """Write a two-port as ngspice's wrs2p does."""

    def write(path, frequency, s):
        lines = ["!2-port S-parameter file", "!Title: synthetic", "# Hz S RI R 50"]
        for point, matrix in zip(frequency, s):
            values = [point]
            for row, column in ((0, 0), (1, 0), (0, 1), (1, 1)):
                values += [matrix[row, column].real, matrix[row, column].imag]
            lines.append(" " + "   ".join(f"{value:.6e}" for value in values))
        Path(path).write_text("\n".join(lines) + "\n")
        return path

    return write


@pytest.fixture
def post(capsys):
    """Run the post command in this process; return exit code, figures and stderr."""

    def run(*arguments):
        code = main([str(argument) for argument in arguments])
        captured = capsys.readouterr()
        figures = {}
        for line in captured.out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return code, figures, captured.err

    return run
