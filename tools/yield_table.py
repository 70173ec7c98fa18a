#!/usr/bin/env python3
"""Mismatch spread table."""

import argparse
import csv
import math
import re
import shlex
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Sample k of a run with --seed N carries the seed N x 10000 + k
SEED_STRIDE = 10_000


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    label: str
    unit: str
    bound: str
    limit: float
    strict: bool = False

    def beyond(self, value):
        if self.bound == "none":
            return False
        if self.bound == "min":
            return value <= self.limit if self.strict else value < self.limit
        return value >= self.limit if self.strict else value > self.limit

    def worse(self, values):
        if self.bound == "none":
            return max(values, key=abs)
        return min(values) if self.bound == "min" else max(values)

    def limit_text(self):
        if self.bound == "none":
            return "none"
        words = {("min", False): "at least", ("min", True): "above", ("max", False): "at most", ("max", True): "below"}
        return f"{words[self.bound, self.strict]} {self.limit:g} {self.unit}".strip()


# The specification's limits
FIGURES = (
    Figure("yield", "s21_min_db", "S21, least over 76 to 81 GHz", "dB", "min", 15.0),
    Figure("yield", "s11_max_db", "S11, greatest over 76 to 81 GHz", "dB", "max", -6.0),
    Figure("yield", "k_min", "Rollett k, least over 1 to 150 GHz", "", "min", 1.0, strict=True),
    Figure("yield", "rejection_db", "S21 at 79 GHz less S21 at 55 GHz", "dB", "min", 8.0),
    Figure("yield", "nf_db", "Noise figure at 79 GHz", "dB", "max", 8.0),
    Figure("yield", "gain_step_db", "Gain step at 79 GHz, high less low gain", "dB", "min", 15.0),
    Figure("rx2_match", "gain_match_db", "Gain match of the two channels at 79 GHz", "dB", "max", 0.5),
    Figure("rx2_match", "phase_match_deg", "Phase match of the two channels at 79 GHz", "deg", "max", 5.0),
    Figure("rx2_match", "phase_difference_deg", "Phase of channel 1 less channel 2 at 79 GHz", "deg", "none", math.nan),
)

VALUE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


class YieldError(Exception):
    """A run is missing, short or broken."""


@dataclass
class Run:
    name: str
    command: str
    config: Path
    bench: str
    corner: str
    samples: int
    seed: int
    wall: float
    cpu: float
    values: dict

    @property
    def seeds(self):
        first = self.seed * SEED_STRIDE + 1
        return first, first + self.samples - 1


def option(words, flag, path):
    if flag not in words or words.index(flag) + 1 >= len(words):
        raise YieldError(f"{path}: the command gives no {flag}")
    return words[words.index(flag) + 1]


def read_times(path):
    """Wall and CPU seconds from /usr/bin/time -f '%e %U %S', whose last line holds them."""
    if not path.is_file():
        raise YieldError(f"{path}: no times, so the run did not finish")
    lines = path.read_text().split("\n")
    fields = [line for line in lines if line.strip()][-1:]
    try:
        wall, user, system = (float(word) for word in fields[0].split())
    except (IndexError, ValueError):
        raise YieldError(f"{path}: expected 'wall user system' seconds, found {fields}") from None
    return wall, user + system


def read_figures(path):
    """Every 'name = number' of a post log."""
    if not path.is_file():
        raise YieldError(f"{path}: not found, so the sample did not run its post")
    figures = {}
    for line in path.read_text().splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise YieldError(f"{path}: {match[1]} is '{match[2]}', not a number") from None
    return figures


def rows_of(config, bench):
    """Rows of the configuration that judge a figure of the bench, as {row name: figure}."""
    table = tomllib.loads(config.read_text())
    return {row["name"]: row["figure"].split(".", 1)[1] for row in table.get("spec", [])
            if row.get("figure", "").startswith(f"{bench}.") and row.get("samples")}


def check_values_csv(run, folder):
    """signoff's own table of the sampled rows must hold every sample with the post's value."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise YieldError(f"{path}: not found")
    rows = rows_of(run.config, run.bench)
    if not rows:
        raise YieldError(f"{run.config}: no sampled row judges bench {run.bench}")
    with path.open(newline="") as handle:
        entries = [entry for entry in csv.DictReader(handle) if entry["row"] in rows]
    for row, figure in rows.items():
        samples = {}
        for entry in entries:
            if entry["row"] == row:
                match = re.fullmatch(rf"{re.escape(run.corner)} sample (\d+)", entry["where"])
                if not match:
                    raise YieldError(f"{path}: row {row} at '{entry['where']}' is not a sample at {run.corner}")
                samples[int(match[1])] = float(entry["value"])
        if len(samples) != run.samples:
            raise YieldError(f"{path}: row {row} has {len(samples)} samples, the run asked for {run.samples}")
        for seed, value in samples.items():
            posted = run.values[figure][seed]
            if not math.isclose(value, posted, rel_tol=1e-4, abs_tol=1e-9):
                raise YieldError(f"{path}: row {row} sample {seed} is {value}, its post printed {posted}")


def read_run(folder):
    """One sampled run of signoff sim, judged whole."""
    name = folder.name
    command_path = folder.with_suffix(".cmd")
    if not command_path.is_file():
        raise YieldError(f"{command_path}: not found")
    command = command_path.read_text().strip()
    words = shlex.split(command)
    if words[1:2] != ["sim"] or len(words) < 4:
        raise YieldError(f"{command_path}: '{command}' is not a signoff sim command")
    config, bench = Path(words[2]), words[3]
    corner = option(words, "--corner", command_path)
    samples = int(option(words, "--samples", command_path))
    seed = int(option(words, "--seed", command_path))
    print(f"yield: reading {folder}, {bench} at {corner}, {samples} samples")

    # Refuse a run that stopped or lost samples
    log_path = folder.with_suffix(".log")
    log = log_path.read_text() if log_path.is_file() else ""
    if not log:
        raise YieldError(f"{log_path}: empty or missing")
    if "runs failed" in log or "run failed" in log:
        raise YieldError(f"{log_path}: some samples failed: {log.strip().splitlines()[0]}")
    status_path = folder.with_suffix(".status")
    status = status_path.read_text().strip() if status_path.is_file() else ""
    if status not in ("0", "1"):
        raise YieldError(f"{status_path}: signoff sim exited with '{status}'")
    wall, cpu = read_times(folder.with_suffix(".time"))

    # Read every sample's figures
    first = seed * SEED_STRIDE + 1
    values = {figure.name: {} for figure in FIGURES if figure.bench == bench}
    if not values:
        raise YieldError(f"{command_path}: the table has no figure of bench {bench}")
    bench_folder = folder / "spec" / bench
    found = sorted(path.name for path in bench_folder.glob(f"{corner}_sample_*")) if bench_folder.is_dir() else []
    expected = [f"{corner}_sample_{sample}" for sample in range(first, first + samples)]
    if sorted(expected) != found:
        missing = sorted(set(expected) - set(found))
        raise YieldError(f"{bench_folder}: {len(found)} sample folders, expected {samples} "
                         f"(missing {missing[:3]}{' and more' if len(missing) > 3 else ''})")
    for sample in range(first, first + samples):
        figures = read_figures(bench_folder / f"{corner}_sample_{sample}" / "post.log")
        for figure in values:
            if figure not in figures or not math.isfinite(figures[figure]):
                raise YieldError(f"{bench_folder}/{corner}_sample_{sample}/post.log: no finite {figure}")
            values[figure][sample] = figures[figure]

    run = Run(name, command, config, bench, corner, samples, seed, wall, cpu, values)
    check_values_csv(run, folder)
    return run


def summarise(figure, run):
    by_sample = run.values[figure.name]
    values = list(by_sample.values())
    worst = figure.worse(values)
    worst_sample = next(sample for sample, value in by_sample.items() if value == worst)
    return {
        "figure": figure.name,
        "label": figure.label,
        "corner": run.corner,
        "limit": figure.limit_text(),
        "samples": len(values),
        "mean": statistics.fmean(values),
        "sigma": statistics.stdev(values),
        "worst": worst,
        "worst_sample": worst_sample,
        "beyond": sum(figure.beyond(value) for value in values) if figure.bound != "none" else "",
    }


def number(value):
    return f"{value:.3g}" if abs(value) < 1 else f"{value:.2f}"


def beyond(line):
    return f"{line['beyond']} of {line['samples']}" if line["beyond"] != "" else f"no limit, {line['samples']} samples"


def markdown(lines, runs):
    text = ["| Figure | Limit | Corner | Mean | Sigma | Worst (sample) | Beyond the limit |",
            "|---|---|---|---|---|---|---|"]
    for line in lines:
        text.append(f"| {line['label']} | {line['limit']} | {line['corner']} | {number(line['mean'])} | "
                    f"{number(line['sigma'])} | {number(line['worst'])} ({line['worst_sample']}) | "
                    f"{beyond(line)} |")
    text += ["", "| Run | Command | Sample seeds | Wall | CPU |", "|---|---|---|---|---|"]
    for run in runs:
        first, last = run.seeds
        text.append(f"| {run.name} | `{run.command}` | {first} to {last} | {run.wall:.0f} s | {run.cpu:.0f} s |")
    wall = sum(run.wall for run in runs)
    cpu = sum(run.cpu for run in runs)
    text += ["", f"The {len(runs)} runs took {wall:.0f} s of wall time and {cpu:.0f} s of CPU time."]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the mismatch spread of make yield's runs as a table.")
    parser.add_argument("folder", type=Path, help="folder of the runs, each with its .cmd, .log, .status and .time")
    parser.add_argument("--runs", default="yield_tt,yield_slow_hot,yield_fast_cold,match_tt",
                        help="run names, with commas between them")
    arguments = parser.parse_args(argv)

    try:
        runs = [read_run(arguments.folder / name) for name in arguments.runs.split(",") if name]
    except YieldError as error:
        print(f"yield: error: {error}", file=sys.stderr)
        return 1

    # Tabulate each figure at each corner, in the order of the figures
    lines = [summarise(figure, run) for figure in FIGURES for run in runs if run.bench == figure.bench]
    table = arguments.folder / "yield.md"
    table.write_text(markdown(lines, runs))
    with (arguments.folder / "yield.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, ["figure", "corner", "limit", "samples", "mean", "sigma", "worst",
                                         "worst_sample", "beyond"], extrasaction="ignore")
        writer.writeheader()
        writer.writerows(lines)
    print(f"yield: wrote {table} and yield.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
