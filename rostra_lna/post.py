"""Bench post-processing."""

import argparse
import re
import sys
from pathlib import Path

from . import band, coupling, detect, detect_cell, filter, fourport, noise, overload, settling, stress, tone, yield_bench
from .errors import MeasurementError
from .table import print_figures

BENCHES = ("sp", "yield", "rx2_sp", "rx2_match", "core2_coupling", "rx2_wakeup", "rx2_function", "wakeup", "function",
           "p1db", "noise", "filter", "switch", "stress", "overload", "detect", "auto", "detect_cell")

# Options each bench accepts beyond the run folder
OPTIONS = {
    "sp": set(),
    "yield": set(),
    "rx2_sp": set(),
    "rx2_match": set(),
    "core2_coupling": set(),
    "rx2_wakeup": set(),
    "rx2_function": {"freq", "start", "stop"},
    "wakeup": {"tone_stop"},
    "function": {"freq", "start", "stop"},
    "p1db": {"freq", "start", "stop", "pin_dbm"},
    "noise": {"freq", "rs", "variants", "lowgain"},
    "filter": set(),
    "switch": set(),
    "stress": {"raw", "stop", "window", "survival"},
    "overload": {"freq", "start", "stop", "window"},
    "detect": {"freq", "start", "hold", "response_start"},
    "auto": {"freq"},
    "detect_cell": set(),
}


def levels(text):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: '{text}'") from None


def labelled(text):
    label, separator, value = text.partition("=")
    if not separator or not re.fullmatch(r"\w+", label) or not value:
        raise argparse.ArgumentTypeError(f"not LABEL=VALUE: '{text}'")
    return label, value


def window(text):
    label, span = labelled(text)
    try:
        start, stop = (float(word) for word in span.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"not LABEL=START:STOP in seconds: '{text}'") from None
    return label, start, stop


def survival_levels(text):
    pairs = [labelled(word) for word in text.split(",") if word]
    try:
        return [(label, float(value)) for label, value in pairs]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not WINDOW=DBM,...: '{text}'") from None


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python -m rostra_lna.post",
        description="Print the figures of one bench run, one 'name = number' a line.",
    )
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("run_dir", type=Path, help="folder holding the bench's data files")
    parser.add_argument("--freq", type=float, help="tone frequency in Hz (default 79e9)")
    parser.add_argument("--start", type=float, help="start of the analysis window in s (default: first sample)")
    parser.add_argument("--stop", type=float, help="end of the analysis window in s (default: last sample); stress bench: the stop time "
                             "that every raw file must reach")
    parser.add_argument("--pin-dbm", type=levels, help="available input level of each p1db file in dBm, in order")
    parser.add_argument("--rs", type=float, help="source resistance of the noise bench in ohm (default 50)")
    parser.add_argument("--variants", type=lambda text: [word for word in text.split(",") if word],
                        help="noise bench: read noise_VARIANT.txt for each and print the worse as nf_db")
    parser.add_argument("--tone-stop", type=float,
                        help="wakeup bench: also read tone.txt, whose tone stops at this time in s, and print "
                             "wake_ns as the later of the currents' and the tone's settling")
    parser.add_argument("--lowgain", action="store_true", default=None,
                        help="noise bench: also read noise_lowgain_VARIANT.txt and print the worse as lowgain_nf_db")
    parser.add_argument("--raw", type=labelled, action="append",
                        help="stress bench: LABEL=FILE, a raw file of the run; repeat for more")
    parser.add_argument("--window", type=window, action="append",
                        help="stress bench: LABEL=START:STOP in s, a span judged on its own; overload bench: a "
                             "burst from START to STOP; repeat for more")
    parser.add_argument("--hold", type=float, help="detect bench: time each level of the staircase is held, in s")
    parser.add_argument("--response-start", type=float,
                        help="detect bench: start of the level of the response run, in s")
    parser.add_argument("--survival", type=survival_levels,
                        help="stress bench: WINDOW=DBM,... the input level of each window, for survival_dbm")
    return parser


def measure(arguments):
    frequency = 79e9 if arguments.freq is None else arguments.freq
    run_dir = arguments.run_dir

    if arguments.bench == "sp":
        return band.measure_run(run_dir)
    if arguments.bench == "yield":
        return yield_bench.measure_run(run_dir)
    if arguments.bench == "rx2_sp":
        return fourport.measure_run(run_dir)
    if arguments.bench == "rx2_match":
        return fourport.measure_match(run_dir)
    if arguments.bench == "core2_coupling":
        figures, (source, load) = coupling.measure_run(run_dir)
        print(f"worst pair: {source} to {load}")
        return figures
    if arguments.bench == "rx2_wakeup":
        currents = [f"ic{stage}_{number}" for number in (1, 2) for stage in (1, 2, 3, 4)]
        return settling.measure_run(run_dir, None, currents, ("vm1", "vm2"))
    if arguments.bench == "wakeup":
        figures = settling.measure_run(run_dir, None if arguments.tone_stop is None else 1 / settling.TONE_FREQUENCY)
        if arguments.tone_stop is not None:
            figures["current_wake_ns"] = figures["wake_ns"]
            figures.update(settling.measure_tone(run_dir, arguments.tone_stop))
            figures["wake_ns"] = max(figures["current_wake_ns"], figures["tone_wake_ns"])
        return figures
    if arguments.bench == "filter":
        return filter.measure_run(run_dir)
    if arguments.bench == "switch":
        return settling.measure_switch(run_dir)
    if arguments.bench == "function":
        return tone.measure_function(run_dir, frequency, arguments.start, arguments.stop)
    if arguments.bench == "rx2_function":
        figures = tone.measure_function(run_dir, frequency, arguments.start, arguments.stop, "func2.txt")
        asleep = tone.measure_function(run_dir, frequency, arguments.start, arguments.stop, "func1.txt")
        figures["asleep_gain_db"] = asleep["gain_db"]
        return figures
    if arguments.bench == "stress":
        if not arguments.raw or arguments.stop is None:
            raise MeasurementError("the stress bench needs --raw and --stop")
        windows = arguments.window or []
        if arguments.survival and {label for label, _ in arguments.survival} - {label for label, _, _ in windows}:
            raise MeasurementError("every --survival level needs a --window of the same label")
        figures, notes = stress.measure_run(run_dir, arguments.raw, arguments.stop, windows, arguments.survival)
        for note in notes:
            print(f"stress: {note}")
        return figures
    if arguments.bench == "overload":
        if arguments.start is None or arguments.stop is None or not arguments.window:
            raise MeasurementError("the overload bench needs --start, --stop and a --window for each burst")
        return overload.measure_run(run_dir, arguments.start, arguments.stop, arguments.window, frequency=frequency)
    if arguments.bench == "detect":
        if arguments.start is None or arguments.hold is None or arguments.response_start is None:
            raise MeasurementError("the detect bench needs --start, --hold and --response-start")
        return detect.measure_run(run_dir, frequency, arguments.start, arguments.hold, arguments.response_start)
    if arguments.bench == "detect_cell":
        return detect_cell.measure_run(run_dir)
    if arguments.bench == "auto":
        return detect.measure_auto(run_dir, frequency)
    if arguments.bench == "p1db":
        return tone.measure_p1db(run_dir, frequency, arguments.start, arguments.stop, arguments.pin_dbm)
    return noise.measure_run(run_dir, frequency, 50.0 if arguments.rs is None else arguments.rs, arguments.variants,
                             bool(arguments.lowgain))


def main(argv=None):
    parser = build_parser()
    arguments = parser.parse_args(argv)

    # Refuse options the bench would ignore
    given = {name for name in ("freq", "start", "stop", "pin_dbm", "rs", "variants", "lowgain", "tone_stop",
                               "raw", "window", "survival", "hold", "response_start")
             if getattr(arguments, name) is not None}
    unused = given - OPTIONS[arguments.bench]
    if unused:
        flags = ", ".join("--" + name.replace("_", "-") for name in sorted(unused))
        parser.error(f"bench {arguments.bench} takes no {flags}")

    try:
        if not arguments.run_dir.is_dir():
            raise MeasurementError(f"{arguments.run_dir}: run folder not found")
        print_figures(measure(arguments))
    except MeasurementError as error:
        print(f"post {arguments.bench}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
