"""Floating-point solution of the two calibration equations e = 0 (the reference for the logic's fixed-point solve)."""

import numpy

from .decode import weights


class SolveError(ValueError):
    pass


def difference_sums(captures):
    """Per-index sums of d(kind 1) - d(kind 2), stage A forced, and d(kind 3) - d(kind 4), stage B forced.

    captures: (kind, signs) with signs +1 or -1, d0 first. Decision 0 of kinds 3 and 4 was mid-scale and counts 0.
    """
    sums = [None, None]
    counts = {kind: 0 for kind in (1, 2, 3, 4)}
    for kind, signs in captures:
        signs = numpy.array(signs, dtype=float)
        if kind not in counts or signs.ndim != 1 or not set(numpy.unique(signs)) <= {-1.0, 1.0}:
            raise SolveError(f"capture of kind {kind} is not a sequence of +1 and -1")
        counts[kind] += 1
        if kind in (3, 4):
            signs[0] = 0.0
        equation = 0 if kind in (1, 2) else 1
        term = signs if kind in (1, 3) else -signs
        sums[equation] = term if sums[equation] is None else sums[equation] + term
    if len(set(counts.values())) != 1 or not counts[1]:
        raise SolveError(f"each kind needs the same number of captures, found {counts}")
    return sums[0], sums[1]


def solve(first, second, start=1.86, iterations=20):
    """(beta_A, beta_B) that make both weighted sums zero, by Newton's method on the reciprocal radices."""
    count = len(first)
    if len(second) != count or count < 4:
        raise SolveError("the two sums differ in length or are too short")
    sums = numpy.vstack([first, second]).astype(float)
    powers_a = numpy.array([n // 2 + 1 for n in range(count)], dtype=float)
    powers_b = numpy.array([(n + 1) // 2 for n in range(count)], dtype=float)
    reciprocal = numpy.array([1 / start, 1 / start])
    for _ in range(iterations):
        terms = weights(count, 1 / reciprocal[0], 1 / reciprocal[1])
        residual = sums @ terms
        jacobian = numpy.column_stack([sums @ (terms * powers_a) / reciprocal[0], sums @ (terms * powers_b) / reciprocal[1]])
        try:
            step = numpy.linalg.solve(jacobian, residual)
        except numpy.linalg.LinAlgError:
            raise SolveError("the equations are singular here") from None
        reciprocal = reciprocal - step
        if numpy.any(reciprocal <= 0.5) or numpy.any(reciprocal >= 1):
            raise SolveError("the iteration left the radices between 1 and 2")
        if numpy.max(numpy.abs(step)) < 1e-14:
            return float(1 / reciprocal[0]), float(1 / reciprocal[1])
    raise SolveError("Newton's method did not converge")
