"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import math

import numpy


class WaveError(ValueError):
    pass


def read_table(path):
    """{name: array}, the first column being time. A short, ragged or non-numeric table is an error."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")
    names = lines[0]
    if names[0].lower() != "time" or len(set(names)) != len(names):
        raise WaveError(f"{path}: the header is not a time column followed by distinct names")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise WaveError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number") from None
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise WaveError(f"{path}: a value is not finite")
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation between points."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = value > level
    if edge == "rise":
        starts = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        starts = numpy.nonzero(above[:-1] & ~above[1:])[0]
    before, after = value[starts], value[starts + 1]
    share = (level - before) / (after - before)
    return time[starts] + share * (time[starts + 1] - time[starts])


def sample(time, value, instants):
    """value at each instant, by linear interpolation. An instant outside the record is an error."""
    instants = numpy.atleast_1d(numpy.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveError("an instant lies outside the record")
    return numpy.interp(instants, time, value)


def nearest_after(edges, instant, within=math.inf):
    """The first edge at or after instant and no more than within after it, else an error."""
    later = edges[edges >= instant]
    if not later.size or later[0] - instant > within:
        raise WaveError(f"no edge within {within:g} s after {instant:g} s")
    return later[0]


def settling_time(time, value, final, band):
    """Last time at which value lies outside final +- band; the start of the record if it never does."""
    outside = numpy.nonzero(numpy.abs(numpy.asarray(value) - final) > band)[0]
    return float(time[outside[-1]]) if outside.size else float(time[0])
