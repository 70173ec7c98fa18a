"""Datasheet plots and characteristics table"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rostra_lna.band import decibels, rollett_k  # noqa: E402
from rostra_lna.errors import MeasurementError  # noqa: E402
from rostra_lna.fourport import read_four_port  # noqa: E402
from rostra_lna.settling import TONE_FREQUENCY, measure_switch, tone_envelope  # noqa: E402
from rostra_lna.table import read_table  # noqa: E402
from rostra_lna.touchstone import read_two_port  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green"}
CHAIN = "chain_fixed_lsup1n.s2p"
CHAIN_LOW = "chain_fixed_lsup1n_low.s2p"
PLOT_BAND = (50e9, 110e9)
LIMIT_BYTES = 200_000


def read_csv(path, columns):
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(column not in rows[0] for column in columns):
        raise MeasurementError(f"{path}: expected the columns {', '.join(columns)}")
    try:
        return {column: np.array([float(row[column]) for row in rows]) for column in columns}
    except (TypeError, ValueError):
        raise MeasurementError(f"{path}: a value is not a number") from None


def read_values(path):
    """signoff's values.csv as lists of (where, figure, netlist) by row, leaving out unmeasured ones."""
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    rows = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            if entry.get("value", "") == "":
                continue
            try:
                figure = float(entry["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}: row {entry.get('row')} has a value that is not a number") from None
            rows.setdefault(entry["row"], []).append((entry["where"], figure, entry["netlist"]))
    return rows


def chain(run, corner, name=CHAIN):
    return read_two_port(run / "sp" / corner / name)


def model_curves(model, corner, name="model_curves.csv"):
    return read_csv(model / corner / name, ["freq_ghz", "s21_db", "s11_db", "s22_db", "k", "nf_db"])


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        raise MeasurementError(f"{path}: {size} bytes, over the {LIMIT_BYTES} allowed")
    print(f"plots: wrote {path} ({size // 1000} kB)")


def shade_band(axis):
    axis.axvspan(76, 81, color="0.9", zorder=0)


def finish(figure, axis, path, xlabel, ylabel, title, ncol=1):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, ncol=ncol)
    save(figure, path)


# S-parameters against frequency, chain and model, one panel a parameter
PARAMETERS = {"s21_db": ((1, 0), "S21 (dB)"), "s11_db": ((0, 0), "S11 (dB)"), "s22_db": ((1, 1), "S22 (dB)")}


def plot_sparameters(run, model, output, names, touchstone, curve_file, title, path):
    figure, axes = plt.subplots(len(names), 1, figsize=(6.4, 1.4 + 1.9 * len(names)), sharex=True)
    for corner in CORNERS:
        network = chain(run, corner, touchstone)
        keep = (network.f >= PLOT_BAND[0]) & (network.f <= PLOT_BAND[1])
        ghz = network.f[keep] / 1e9
        curves = model_curves(model, corner, curve_file)
        for axis, name in zip(axes, names):
            (i, j), _ = PARAMETERS[name]
            axis.plot(ghz, decibels(network.s[keep, i, j]), color=COLOURS[corner], label=corner)
            axis.plot(curves["freq_ghz"], curves[name], color=COLOURS[corner], linestyle="--", linewidth=0.8)

    for axis, name in zip(axes, names):
        shade_band(axis)
        axis.set_ylabel(PARAMETERS[name][1])
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8, ncol=4, loc="lower center")
    axes[0].set_title(title, fontsize=9)
    axes[-1].set_xlabel("Frequency (GHz)")
    save(figure, output / path)


# Two channels: each channel's S21 and the transmission between them
RX2_FILE = "rx2_fixed_lsup1n_high.txt"


def plot_rx2(run, output):
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in CORNERS:
        network = read_four_port(run / "rx2_sp" / corner / RX2_FILE)
        keep = (network.f >= PLOT_BAND[0]) & (network.f <= PLOT_BAND[1])
        ghz = network.f[keep] / 1e9
        axes[0].plot(ghz, decibels(network.s[keep, 1, 0]), color=COLOURS[corner], label=f"{corner}, channel 1")
        axes[0].plot(ghz, decibels(network.s[keep, 3, 2]), color=COLOURS[corner], linestyle="--", linewidth=0.8)
        axes[1].plot(ghz, decibels(network.s[keep, 3, 0]), color=COLOURS[corner], label=f"{corner}, 1 to 2")
        axes[1].plot(ghz, decibels(network.s[keep, 1, 2]), color=COLOURS[corner], linestyle="--", linewidth=0.8)
    for axis, label in zip(axes, ("S21 of each channel (dB)", "Between channels (dB)")):
        shade_band(axis)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7, ncol=2, loc="lower center")
    axes[0].set_title("Two channels, extracted, 1 nH feed, ideal ground: channel 1 and 1 to 2 solid, channel 2 and 2 to 1 dashed",
                      fontsize=9)
    axes[1].set_xlabel("Frequency (GHz)")
    save(figure, output / "rx2_sparameters.png")


# Noise figure against frequency
def plot_noise(run, model, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    measured = {where: figure for where, figure, _ in read_values(run / "values.csv").get("noise_figure", [])}
    for corner in CORNERS:
        curves = model_curves(model, corner)
        axis.plot(curves["freq_ghz"], curves["nf_db"], color=COLOURS[corner], linestyle="--", label=f"{corner} model")
        if corner not in measured:
            raise MeasurementError(f"{run / 'values.csv'}: no noise_figure at {corner}")
        axis.plot([79], [measured[corner]], "o", color=COLOURS[corner])

    shade_band(axis)
    finish(figure, axis, output / "noise_figure.png", "Frequency (GHz)", "Noise figure (dB)",
           "Cascade model (dashed), extracted chain's .noise at 79 GHz (dots)", ncol=2)


# Rollett k over the whole stability sweep
def plot_stability(run, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        network = chain(run, corner)
        axis.semilogy(network.f / 1e9, rollett_k(network.s, CHAIN), color=COLOURS[corner], label=corner)
    axis.axhline(1, color="0.4", linewidth=0.8)
    finish(figure, axis, output / "stability.png", "Frequency (GHz)", "Rollett k",
           "Extracted chain, fixed-loss coils, 1 nH supply feed", ncol=4)


# Collector currents through a wake-up
def plot_wakeup(run, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    table = read_table(run / "wakeup" / "tt" / "wake.txt", ["time", "en", "ic1", "ic2", "ic3", "ic4"])
    nanoseconds = table["time"] * 1e9
    for stage in range(1, 5):
        axis.plot(nanoseconds, table[f"ic{stage}"] * 1e3, label=f"stage {stage}")
    axis.plot(nanoseconds, table["en"] * 4, color="0.5", linestyle=":", label="en (scaled)")
    axis.set_xlim(50, 160)
    finish(figure, axis, output / "wakeup.png", "Time (ns)", "Collector current (mA)",
           "Wake-up at tt, extracted core, filter and step", ncol=3)


# Output tone through a GS pulse on the awake chain
def plot_gs_switch(switch, output):
    table = read_table(switch / "switch.txt", ["time", "gs", "vout"])
    time, gs, vout = table["time"], table["gs"], table["vout"]
    times = measure_switch(switch)

    # Fit the tone over windows of eight periods for its envelope
    periods = 8
    try:
        ends, amplitudes = tone_envelope(time, vout, TONE_FREQUENCY, time[0], time[-1], periods)
    except MeasurementError as error:
        raise MeasurementError(f"{switch / 'switch.txt'}: {error}") from None
    centres = (ends - periods / TONE_FREQUENCY / 2) * 1e9
    power_dbm = 10 * np.log10(np.maximum(amplitudes, 1e-12) ** 2 / 2 / 50 / 1e-3)

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    nanoseconds = time * 1e9
    scale = np.max(np.abs(vout)) * 1e3 / np.max(gs)
    axes[0].plot(nanoseconds, vout * 1e3, color="tab:blue", linewidth=0.3, label="RFOUT")
    axes[0].plot(nanoseconds, gs * scale, color="0.3", linestyle=":", label="GS (scaled)")
    axes[0].set_ylabel("RFOUT (mV)")
    axes[0].legend(fontsize=8, loc="lower left")
    axes[0].set_title(f"GS switched on the awake chain at {switch.name}, -40 dBm at 79 GHz in\n"
                      f"signoff sim signoff/rostra_lna.toml gs_switch --corner {switch.name}", fontsize=9)

    label = (f"settled within 0.5 dB: {times['gs_on_ns']:.2f} ns after GS rises, "
             f"{times['gs_off_ns']:.2f} ns after it falls")
    axes[1].plot(centres, power_dbm, color="tab:blue", marker=".", markersize=2, linewidth=0.8, label=label)
    axes[1].legend(fontsize=8, loc="center right")
    axes[1].set_ylabel("79 GHz output tone (dBm)")
    axes[1].set_xlabel("Time (ns)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    save(figure, output / "gs_switch.png")


# Two frames of the automatic gain step: overloaded, then low gain
def plot_auto_step(run, output, corner="fast_cold"):
    path = run / "auto_function" / corner / "auto.txt"
    table = read_table(path, ["time", "vsrc", "rfout", "gs", "sat", "ovl1", "vcc"])
    time, vcc = table["time"], table["vcc"]
    try:
        ends, amplitudes = tone_envelope(time, table["rfout"], TONE_FREQUENCY, time[0], time[-1], 8)
        _, sources = tone_envelope(time, table["vsrc"], TONE_FREQUENCY, time[0], time[-1], 8)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    centres = (ends - 8 / TONE_FREQUENCY / 2) * 1e9
    output_dbm = 10 * np.log10(np.maximum(amplitudes, 1e-9) ** 2 / 2 / 50 / 1e-3)
    input_dbm = 10 * np.log10(np.maximum(sources / 2, 1e-9) ** 2 / 2 / 50 / 1e-3)
    echo = sources > 1e-4

    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    nanoseconds = time * 1e9
    for name, offset in (("gs", 0.0), ("sat", 1.5), ("ovl1", 3.0)):
        axes[0].plot(nanoseconds, table[name] / vcc + offset, linewidth=0.8, label=name.upper() if name != "ovl1" else "ovl1")
    axes[0].set_yticks([])
    axes[0].legend(fontsize=8, loc="upper left", ncol=3)
    axes[0].set_title(f"Automatic gain step at {corner}: an echo 6 dB above the trip in frame 1, frame 2 woken in\n"
                      f"low gain by the sequencer (signoff run signoff/rostra_lna.toml, bench auto_function)", fontsize=9)
    axes[1].plot(centres[echo], input_dbm[echo], ".", markersize=2, color="0.5", label="available at RFIN")
    axes[1].plot(centres[echo], output_dbm[echo], ".", markersize=2, color="tab:blue", label="at RFOUT")
    axes[1].legend(fontsize=8, loc="lower right")
    axes[1].set_ylabel("79 GHz tone (dBm)")
    axes[1].set_xlabel("Time (ns)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    save(figure, output / "auto_step.png")


# Gain and rejection over the resonator's RS
def plot_rs_sweep(model, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    sweep = read_csv(model / "tt" / "rs_sweep.csv", ["rs_ohm", "s21_min_db", "rejection_db"])
    axis.semilogx(sweep["rs_ohm"], sweep["s21_min_db"], label="S21, least over 76 to 81 GHz")
    axis.semilogx(sweep["rs_ohm"], sweep["rejection_db"], label="S21(79 GHz) less S21(55 GHz)")
    finish(figure, axis, output / "rs_sweep.png", "RS (ohm)", "dB", "Cascade model at tt")


# Characteristics table, one line a row of every configuration
CONFIGS = ("rostra_lna", "rostra_lna_stress", "lna_core", "lna_filter", "lna_step", "lna_detect", "rostra_lna_rx2", "lna_core2")
TABLE_START = "<!-- characteristics: written by tools/datasheet.py from the values.csv of each configuration's last run -->"
TABLE_END = "<!-- end of characteristics -->"
SOURCES = {
    "layout": "extracted cell",
    "configured": "extracted cells",
    "schematic": "extracted cells, the kit's supply pad cell from its SPICE",
}
BENCH_SOURCES = {
    "model": "model, from sections of the extracted core, filter and step",
    "ctrl": "RTL in Icarus",
    "flow": "routed lna_ctrl",
}


def rows_of(config):
    data = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    rows = list(data.get("spec", []))
    if "include" in data:
        rows = tomllib.loads((ROOT / data["include"]).read_text()).get("spec", []) + rows
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


def figure_text(value):
    if value is None:
        return ""
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.3g}"


def characteristics(signoff_dir):
    lines = [
        "| Parameter | Limit | Least | Typical | Greatest | Unit | Source | Run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for config in CONFIGS:
        measured = read_values(signoff_dir / config / "spec" / "values.csv")
        for row in rows_of(config):
            found = measured.get(row["name"], [])
            figures = [figure for _, figure, _ in found]
            typical = [figure for where, figure, _ in found if where.split()[0] == "tt" and "sample" not in where]
            bench = row["figure"].split(".")[0]
            if not found:
                source = "not measured"
            else:
                netlist = found[0][2]
                source = BENCH_SOURCES.get(bench, SOURCES.get(netlist, netlist))
            about = row.get("about", row["name"]).split(". ")[0].rstrip(".")
            lines.append("| {} | {} | {} | {} | {} | {} | {} | {} |".format(
                about.replace("|", "\\|"),
                limit_text(row),
                figure_text(min(figures) if figures else None),
                figure_text(typical[0] if typical else None),
                figure_text(max(figures) if figures else None),
                row.get("unit", ""),
                source,
                f"`signoff run signoff/{config}.toml`",
            ))
    return "\n".join(lines)


def write_table(signoff_dir, datasheet):
    text = datasheet.read_text()
    if TABLE_START not in text or TABLE_END not in text:
        raise MeasurementError(f"{datasheet}: no characteristics markers")
    head, rest = text.split(TABLE_START, 1)
    _, tail = rest.split(TABLE_END, 1)
    datasheet.write_text(f"{head}{TABLE_START}\n{characteristics(signoff_dir)}\n{TABLE_END}{tail}")
    print(f"plots: wrote the characteristics table into {datasheet}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "rostra_lna" / "spec")
    parser.add_argument("--rx2", type=Path, default=ROOT / "build" / "signoff" / "rostra_lna_rx2" / "spec")
    parser.add_argument("--model", type=Path, default=ROOT / "build" / "model")
    parser.add_argument("--output", type=Path, default=ROOT / "doc")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--switch", type=Path,
                        default=ROOT / "build" / "signoff" / "rostra_lna.sim.gs_switch" / "spec" / "gs_switch" / "tt")
    arguments = parser.parse_args(argv)

    try:
        plot_sparameters(arguments.run, arguments.model, arguments.output, ["s21_db", "s11_db", "s22_db"],
                         CHAIN, "model_curves.csv", "Extracted chain (solid) and cascade model (dashed)",
                         "sparameters.png")
        plot_sparameters(arguments.run, arguments.model, arguments.output, ["s21_db", "s11_db"],
                         CHAIN_LOW, "model_curves_low.csv",
                         "Low gain (GS high): extracted chain (solid) and cascade model (dashed)", "sparameters_low.png")
        plot_noise(arguments.run, arguments.model, arguments.output)
        plot_stability(arguments.run, arguments.output)
        plot_wakeup(arguments.run, arguments.output)
        plot_gs_switch(arguments.switch, arguments.output)
        plot_auto_step(arguments.run, arguments.output)
        plot_rs_sweep(arguments.model, arguments.output)
        plot_rx2(arguments.rx2, arguments.output)
        write_table(arguments.signoff, arguments.output / "datasheet.md")
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
