"""Noise figure."""

from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

from .errors import MeasurementError
from .table import read_table

REFERENCE_KELVIN = 290.0
FREQUENCY_TOLERANCE = 1e-3


def noise_factor(input_noise, source_ohms):
    """F from the input-referred noise density (V/sqrt(Hz)) against the source EMF."""
    return 1 + input_noise**2 / (4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms)


def measure_run(run_dir, frequency, source_ohms=50.0, variants=None, lowgain=False):
    """Figures of the noise bench from noise.txt, or the worse of noise_VARIANT.txt.

    With lowgain, the worse of noise_lowgain_VARIANT.txt is printed as
    lowgain_nf_db as well.
    """
    if lowgain and not variants:
        raise MeasurementError("the low-gain noise figure needs the coil variants")
    if not variants:
        return {"nf_db": measure_file(Path(run_dir) / "noise.txt", frequency, source_ohms)}

    figures = {}
    for prefix in ("", "lowgain_") if lowgain else ("",):
        values = {f"{prefix}nf_db_{variant}": measure_file(Path(run_dir) / f"noise_{prefix}{variant}.txt",
                                                           frequency, source_ohms)
                  for variant in variants}
        figures[f"{prefix}nf_db"] = max(values.values())
        figures.update(values)
    return figures


def measure_file(path, frequency, source_ohms):
    """Noise figure in dB at the tone from one file."""
    if source_ohms <= 0:
        raise MeasurementError(f"source resistance {source_ohms} ohm is not positive")
    table = read_table(path, ["frequency", "inoise"])

    # Pick the row at the tone
    offset = np.abs(table["frequency"] / frequency - 1)
    row = int(np.argmin(offset))
    if offset[row] > FREQUENCY_TOLERANCE:
        raise MeasurementError(
            f"{path}: no row within {FREQUENCY_TOLERANCE:.1%} of {frequency / 1e9:g} GHz "
            f"(nearest {table['frequency'][row] / 1e9:g} GHz)"
        )
    density = table["inoise"][row]
    if density <= 0:
        raise MeasurementError(f"{path}: inoise is {density:g} at {frequency / 1e9:g} GHz")

    return float(10 * np.log10(noise_factor(density, source_ohms)))
