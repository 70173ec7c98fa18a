"""Two-port Touchstone reader."""

import numpy as np

from .errors import MeasurementError
from .table import is_number, read_text

REFERENCE_OHMS = 50.0


def check_options(path, number, fields):
    words = [word.upper() for word in fields]
    if "S" not in words:
        raise MeasurementError(f"{path}: line {number}: option line does not give S parameters")
    if not {"RI", "MA", "DB"} & set(words):
        raise MeasurementError(f"{path}: line {number}: option line gives no data format")

    # Check the reference resistance
    if "R" in words:
        place = words.index("R") + 1
        if place >= len(words) or not is_number(words[place]):
            raise MeasurementError(f"{path}: line {number}: option line has no reference resistance")
        reference = float(words[place])
    else:
        reference = REFERENCE_OHMS
    if reference != REFERENCE_OHMS:
        raise MeasurementError(f"{path}: reference is {reference} ohm, the figures need {REFERENCE_OHMS:g} ohm")


def check_rows(path, text):
    options = []
    frequencies = []
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("#"):
            options.append((number, body[1:].split()))
            continue
        if options == []:
            raise MeasurementError(f"{path}: line {number}: data before the option line")

        # Expect one whole frequency point a line, as ngspice writes it
        fields = body.split()
        if len(fields) != 9:
            raise MeasurementError(f"{path}: line {number} has {len(fields)} fields, a two-port row has 9")
        for field in fields:
            if not is_number(field):
                raise MeasurementError(f"{path}: line {number}: '{field}' is not a number")
            if not np.isfinite(float(field)):
                raise MeasurementError(f"{path}: line {number}: value is {field}")
        frequencies.append((number, float(fields[0])))

    if len(options) != 1:
        raise MeasurementError(f"{path}: expected one option line, found {len(options)}")
    check_options(path, *options[0])
    if not frequencies:
        raise MeasurementError(f"{path}: no data rows")
    for (_, previous), (number, frequency) in zip(frequencies, frequencies[1:]):
        if frequency <= previous:
            raise MeasurementError(f"{path}: line {number}: frequency does not increase")
    return len(frequencies)


def read_two_port(path):
    """Return a checked two-port skrf.Network from a Touchstone v1 file."""
    text = read_text(path)
    count = check_rows(path, text)

    # Import scikit-rf here, so the benches without Touchstone files start faster
    import skrf

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: scikit-rf cannot read the file ({error})") from None

    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports}-port network, expected 2 ports")
    if len(network.f) != count:
        raise MeasurementError(f"{path}: scikit-rf read {len(network.f)} points, the file has {count}")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: S parameters are not all finite")
    return network
