"""Band figures from S parameters."""

from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .touchstone import read_two_port

BAND = (76e9, 81e9)
PASS_FREQUENCY = 79e9
REJECT_FREQUENCY = 55e9
SWEEP = (1e9, 150e9)
VARIANTS = ("fixed", "ladder")
FEEDS = ("lsup0", "lsup100p", "lsup1n")
RUNS = tuple((variant, feed) for variant in VARIANTS for feed in FEEDS)
STAGES = (1, 2, 3, 4)
MODES = ("", "_low")
GROUND_HENRIES = ("0.5p", "1p", "2p", "5p")
GROUND_MODES = ("high", "low")

# What the chain must keep over a common ground inductance
GROUND_K_MIN = 1.0
GROUND_DELTA_MAX = 1.0
GROUND_S11_MAX_DB = -6.0

# Allow for the rounding of frequencies in the file
TOLERANCE = 1e-6

# Which way is worse for each chain figure
WORSE = {
    "s21_min_db": min,
    "s11_max_db": max,
    "rejection_db": min,
    "k_min": min,
    "delta_max": max,
}

# Which way is worse for each filter figure
FILTER_WORSE = {
    "filter_suppression_db": min,
    "filter_inband_loss_db": max,
}


def decibels(values):
    return 20 * np.log10(np.abs(values))


def delta(s):
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollett_k(s, label="network"):
    feedback = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(feedback == 0):
        raise MeasurementError(f"{label}: Rollett k is undefined where S12 S21 = 0")
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta(s)) ** 2
    return numerator / (2 * feedback)


def require_sweep(frequency, label):
    low, high = SWEEP
    if frequency[0] > low * (1 + TOLERANCE) or frequency[-1] < high * (1 - TOLERANCE):
        raise MeasurementError(
            f"{label}: sweep {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz "
            f"does not cover {low / 1e9:g} to {high / 1e9:g} GHz"
        )


def band_mask(frequency, label, band=BAND):
    low, high = band
    mask = (frequency >= low * (1 - TOLERANCE)) & (frequency <= high * (1 + TOLERANCE))
    if np.count_nonzero(mask) < 3:
        raise MeasurementError(f"{label}: fewer than 3 points lie in {low / 1e9:g} to {high / 1e9:g} GHz")
    return mask


def value_at(frequency, values, target, label):
    """Linear interpolation between neighbouring points, exact on a point."""
    if target < frequency[0] * (1 - TOLERANCE) or target > frequency[-1] * (1 + TOLERANCE):
        raise MeasurementError(f"{label}: {target / 1e9:g} GHz is outside the sweep")
    return float(np.interp(target, frequency, values))


def chain_figures(network, label):
    frequency, s = network.f, network.s
    require_sweep(frequency, label)
    band = band_mask(frequency, label)
    s21 = decibels(s[:, 1, 0])
    s11 = decibels(s[:, 0, 0])

    return {
        "s21_min_db": float(np.min(s21[band])),
        "s11_max_db": float(np.max(s11[band])),
        "rejection_db": value_at(frequency, s21, PASS_FREQUENCY, label)
        - value_at(frequency, s21, REJECT_FREQUENCY, label),
        "k_min": float(np.min(rollett_k(s, label))),
        "delta_max": float(np.max(np.abs(delta(s)))),
    }


def worst_of(runs, worse=WORSE):
    """Worst value of each figure over a list of per-run figure dicts."""
    return {name: pick(run[name] for run in runs) for name, pick in worse.items()}


def filter_figures(chain, reference, labels):
    """What the resonator branch does: the reference chain is the same chain without it."""
    values = []
    for network, label in zip((chain, reference), labels):
        require_sweep(network.f, label)
        s21 = decibels(network.s[:, 1, 0])
        values.append((value_at(network.f, s21, REJECT_FREQUENCY, label),
                       float(np.min(s21[band_mask(network.f, label)]))))
    (chain_55, chain_band), (reference_55, reference_band) = values

    return {
        "filter_suppression_db": reference_55 - chain_55,
        "filter_inband_loss_db": reference_band - chain_band,
    }


def stage_figures(networks, labels):
    """Stability over every run, gain from the first run alone."""
    k_values, delta_values = [], []
    for network, label in zip(networks, labels):
        require_sweep(network.f, label)
        k_values.append(float(np.min(rollett_k(network.s, label))))
        delta_values.append(float(np.max(np.abs(delta(network.s)))))
    first = networks[0]
    s21 = decibels(first.s[:, 1, 0])

    return {
        "k_min": min(k_values),
        "delta_max": max(delta_values),
        "s21_db_79": value_at(first.f, s21, PASS_FREQUENCY, labels[0]),
        "s21_db_76": value_at(first.f, s21, BAND[0], labels[0]),
        "s21_db_81": value_at(first.f, s21, BAND[1], labels[0]),
    }


def henries(text):
    """'0.5p' as 0.5e-12."""
    if not text.endswith("p"):
        raise MeasurementError(f"inductance '{text}' is not given in pH")
    return float(text[:-1]) * 1e-12


def ground_tolerance(figures_by_henries):
    """Largest inductance up to which every smaller one keeps the chain stable and matched.

    figures_by_henries maps each inductance in H to the chain figures there.
    Zero means that even the least inductance fails.
    """
    tolerance = 0.0
    for inductance in sorted(figures_by_henries):
        values = figures_by_henries[inductance]
        if (values["k_min"] <= GROUND_K_MIN or values["delta_max"] >= GROUND_DELTA_MAX
                or values["s11_max_db"] > GROUND_S11_MAX_DB):
            break
        tolerance = inductance
    return tolerance


def read_all(run_dir, names):
    """Read every named Touchstone file, failing on the first missing ones."""
    paths = {key: run_dir / name for key, name in names.items()}
    missing = [path.name for path in paths.values() if not path.is_file()]
    if missing:
        raise MeasurementError(f"{run_dir}: missing {', '.join(missing)}")
    return paths, {key: read_two_port(path) for key, path in paths.items()}


def ground_figures(run_dir):
    """Tolerance of the chain to a common ground inductance, in each mode, in pH."""
    names = {(variant, inductance, mode): f"ground_{variant}_lg{inductance}_{mode}.s2p"
             for variant in VARIANTS for inductance in GROUND_HENRIES for mode in GROUND_MODES}
    paths, networks = read_all(run_dir, names)

    figures = {}
    for mode in GROUND_MODES:
        by_henries = {}
        for inductance in GROUND_HENRIES:
            runs = [chain_figures(networks[variant, inductance, mode], paths[variant, inductance, mode].name)
                    for variant in VARIANTS]
            by_henries[henries(inductance)] = worst_of(runs)
            label = inductance.replace(".", "p")[:-1] if "." in inductance else inductance[:-1]
            for name in ("k_min", "s11_max_db"):
                figures[f"ground_{mode}_{name}_{label}ph"] = by_henries[henries(inductance)][name]
        figures[f"ground_tolerance_ph_{mode}"] = ground_tolerance(by_henries) * 1e12
    figures["ground_tolerance_ph"] = min(figures[f"ground_tolerance_ph_{mode}"] for mode in GROUND_MODES)
    return figures


def step_figures(chains, lowgain, labels):
    """Least drop of S21 at 79 GHz from high to low gain over the runs."""
    steps = []
    for high, low, label in zip(chains, lowgain, labels):
        steps.append(value_at(high.f, decibels(high.s[:, 1, 0]), PASS_FREQUENCY, label)
                     - value_at(low.f, decibels(low.s[:, 1, 0]), PASS_FREQUENCY, label))
    return min(steps)


def measure_mode(run_dir, mode):
    """Chain, filter and stage figures of one gain mode, worst over coils and feeds."""
    parts = ["chain", "reference"] + [f"stage{stage}" for stage in STAGES]
    names = {(part, variant, feed): f"{part}_{variant}_{feed}{mode}.s2p"
             for part in parts for variant, feed in RUNS}
    paths, networks = read_all(run_dir, names)

    # Measure the chain and the filter in each run and keep the worst
    chains, filters = {}, {}
    for variant, feed in RUNS:
        chain, reference = ("chain", variant, feed), ("reference", variant, feed)
        chains[variant, feed] = chain_figures(networks[chain], paths[chain].name)
        filters[variant, feed] = filter_figures(networks[chain], networks[reference],
                                                (paths[chain].name, paths[reference].name))
    figures = dict(worst_of(list(chains.values())))
    figures.update(worst_of(list(filters.values()), FILTER_WORSE))
    for (variant, feed), values in chains.items():
        figures.update({f"{name}_{variant}_{feed}": value for name, value in values.items()})

    # Measure the stages
    for stage in STAGES:
        part = f"stage{stage}"
        values = stage_figures([networks[part, variant, feed] for variant, feed in RUNS],
                               [paths[part, variant, feed].name for variant, feed in RUNS])
        figures.update({f"{part}_{name}": value for name, value in values.items()})
    return figures, [networks["chain", variant, feed] for variant, feed in RUNS], \
        [paths["chain", variant, feed].name for variant, feed in RUNS]


def measure_run(run_dir):
    """Figures of the sp bench: each coil on each supply feed in each gain mode, worst reported.

    High gain keeps the plain names. Low gain prints the chain's figures and
    each stage's stability with the prefix lowgain_, the least step at 79 GHz
    and the tolerance to a common ground inductance.
    """
    run_dir = Path(run_dir)
    figures, high, labels = measure_mode(run_dir, "")
    low_figures, low, _ = measure_mode(run_dir, "_low")

    # Keep the low-gain chain and stage stability
    for name in WORSE:
        figures[f"lowgain_{name}"] = low_figures[name]
    figures["lowgain_stage_k_min"] = min(low_figures[f"stage{stage}_k_min"] for stage in STAGES)
    figures["lowgain_stage_delta_max"] = max(low_figures[f"stage{stage}_delta_max"] for stage in STAGES)
    figures["lowgain_s21_db_79"] = min(value_at(network.f, decibels(network.s[:, 1, 0]), PASS_FREQUENCY, label)
                                       for network, label in zip(low, labels))

    figures["gain_step_db"] = step_figures(high, low, labels)
    figures.update(ground_figures(run_dir))
    return figures
