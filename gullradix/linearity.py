"""Deviation of a transfer from its best-fit straight line."""

import numpy


def line_error(inputs, outputs):
    """(slope, intercept, errors) of outputs against inputs; errors are outputs less the least-squares line."""
    x = numpy.asarray(inputs, dtype=float)
    y = numpy.asarray(outputs, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise ValueError("need three or more pairs of equal length")
    if numpy.ptp(x) == 0:
        raise ValueError("the inputs do not vary")
    slope, intercept = numpy.polyfit(x, y, 1)
    return float(slope), float(intercept), y - (slope * x + intercept)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = numpy.asarray(errors, dtype=float)
    if not errors.size:
        raise ValueError("no errors to judge")
    return float(errors[numpy.argmax(numpy.abs(errors))])
