"""Integral nonlinearity against the line through the end readings."""

from . import MeasureError
from .reading import numbers


def endpoint_inl(currents, readings):
    """(largest |deviation|, signed deviations in input order), in percent of the highest-current reading."""
    currents, readings = numbers("currents", currents, 3), numbers("readings", readings, 3)
    if len(currents) != len(readings):
        raise MeasureError(f"{len(currents)} currents against {len(readings)} readings")
    if len(set(currents)) != len(currents):
        raise MeasureError(f"a current is repeated in {currents}")

    lowest = min(range(len(currents)), key=currents.__getitem__)
    highest = max(range(len(currents)), key=currents.__getitem__)
    full_scale = readings[highest]
    if full_scale <= 0:
        raise MeasureError(f"the reading at the highest current is {full_scale}; it must be positive")
    slope = (readings[highest] - readings[lowest]) / (currents[highest] - currents[lowest])

    deviations = [100 * (reading - readings[lowest] - slope * (current - currents[lowest])) / full_scale
                  for current, reading in zip(currents, readings)]
    return max(map(abs, deviations)), deviations
