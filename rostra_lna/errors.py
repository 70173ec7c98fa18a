"""Measurement errors."""


class MeasurementError(Exception):
    """A figure cannot be measured from the data given."""
