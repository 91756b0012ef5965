"""Straight-line fits of one stage's transfer, r = G x - d D + c, and the effective radices they give."""

import dataclasses

import numpy


class FitError(ValueError):
    pass


@dataclasses.dataclass
class StageFit:
    gain: float
    step: float
    offset: float
    points: int
    residual_max: float


def fit_stage(inputs, decisions, residues, least_per_decision=9):
    """Least-squares G, D and c from sampled inputs, decisions (+1 or -1) and residues, in volts."""
    x = numpy.asarray(inputs, dtype=float)
    d = numpy.asarray(decisions, dtype=float)
    r = numpy.asarray(residues, dtype=float)
    if not (x.shape == d.shape == r.shape) or x.ndim != 1:
        raise FitError("inputs, decisions and residues differ in length")
    if not set(numpy.unique(d)) <= {-1.0, 1.0}:
        raise FitError("a decision is neither +1 nor -1")
    for sign in (-1.0, 1.0):
        if numpy.count_nonzero(d == sign) < least_per_decision:
            raise FitError(f"fewer than {least_per_decision} points with decision {sign:+.0f}")
    if not numpy.all(numpy.isfinite(numpy.concatenate([x, r]))):
        raise FitError("an input or residue is not finite")
    columns = numpy.column_stack([x, -d, numpy.ones_like(x)])
    (gain, step, offset), *_ = numpy.linalg.lstsq(columns, r, rcond=None)
    residual = r - columns @ numpy.array([gain, step, offset])
    return StageFit(float(gain), float(step), float(offset), len(x), float(numpy.max(numpy.abs(residual))))


def radices(stage_a, stage_b):
    """Effective radices: beta_A = G_A D_B / D_A and beta_B = G_B D_A / D_B."""
    if stage_a.step <= 0 or stage_b.step <= 0:
        raise FitError("a fitted dac step is not positive")
    return stage_a.gain * stage_b.step / stage_a.step, stage_b.gain * stage_a.step / stage_b.step
