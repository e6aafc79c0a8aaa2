"""Measurement code shared by the culmen-count benches."""


class MeasureError(Exception):
    """A simulation gave no usable figure."""
