"""DNL and INL from the code density of a slow ramp that overdrives both ends of the range."""

import dataclasses

import numpy


class DensityError(ValueError):
    pass


@dataclasses.dataclass
class Linearity:
    dnl: numpy.ndarray
    inl: numpy.ndarray
    hits: numpy.ndarray

    @property
    def dnl_worst(self):
        return float(numpy.max(numpy.abs(self.dnl)))

    @property
    def inl_worst(self):
        return float(numpy.max(numpy.abs(self.inl)))


def histogram(codes, levels):
    values = numpy.asarray(codes)
    if values.ndim != 1 or not values.size:
        raise DensityError("no codes")
    if not numpy.issubdtype(values.dtype, numpy.integer):
        raise DensityError("codes must be whole numbers")
    if values.min() < 0 or values.max() >= levels:
        raise DensityError(f"a code lies outside 0 to {levels - 1}")
    return numpy.bincount(values, minlength=levels)


def linearity(codes, levels=1024, least_per_code=16):
    """DNL of every code but the two end codes, and INL at every transition between them against the end-point
    line, both in LSB. A ramp that does not reach both end codes, or too short a record, is an error."""
    hits = histogram(codes, levels)
    if hits[0] == 0 or hits[-1] == 0:
        raise DensityError("the ramp does not reach both end codes")
    inner = hits[1:-1].astype(float)
    mean = inner.mean()
    if mean < least_per_code:
        raise DensityError(f"{mean:.1f} hits per code, fewer than {least_per_code}")
    dnl = inner / mean - 1
    # transition k + 1 lies at the sum of the widths of codes 1 to k, so the end-point line runs through zero
    inl = numpy.concatenate([[0.0], numpy.cumsum(dnl)])
    return Linearity(dnl, inl, hits)
