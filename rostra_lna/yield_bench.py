"""Figures of the light bench for the mismatch spread."""

from pathlib import Path

from .band import PASS_FREQUENCY, chain_figures, step_figures
from .noise import measure_file
from .touchstone import read_two_port

SOURCE_OHMS = 50.0


def measure_run(run_dir):
    """High-gain band figures, the step to low gain at 79 GHz and the noise figure at 79 GHz."""
    run_dir = Path(run_dir)
    high_path, low_path = run_dir / "yield_high.s2p", run_dir / "yield_low.s2p"
    high, low = read_two_port(high_path), read_two_port(low_path)

    figures = chain_figures(high, high_path.name)
    figures["gain_step_db"] = step_figures([high], [low], [f"{high_path.name} and {low_path.name}"])
    figures["nf_db"] = measure_file(run_dir / "noise.txt", PASS_FREQUENCY, SOURCE_OHMS)
    return figures
