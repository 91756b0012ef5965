"""Beta-expansion decoding of the loop's decisions with the two effective radices."""

import numpy

FULL_SCALE = 0.8
CODES = 1024


def weights(count, beta_a, beta_b):
    """Weight of decision n, the product of 1/beta of the stages that decisions 0 to n passed; stage A first."""
    if beta_a <= 1 or beta_b <= 1:
        raise ValueError("a radix must exceed 1")
    factors = [1 / beta_a if n % 2 == 0 else 1 / beta_b for n in range(count)]
    return numpy.cumprod(factors)


def value(signs, beta_a, beta_b, step_b):
    """The input in volts that the decisions (+1 or -1, d0 first) encode, with step_b the dac step of stage B."""
    signs = numpy.asarray(signs, dtype=float)
    if not set(numpy.unique(signs)) <= {-1.0, 0.0, 1.0}:
        raise ValueError("a decision is not +1, 0 (mid-scale) or -1")
    return step_b * float(weights(len(signs), beta_a, beta_b) @ signs)


def code(volts):
    """10-bit output code of a differential input in volts, saturating at 0 and 1023."""
    level = numpy.floor((numpy.asarray(volts, dtype=float) / FULL_SCALE + 0.5) * CODES)
    return numpy.clip(level, 0, CODES - 1).astype(int)
