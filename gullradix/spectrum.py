"""SINAD and ENOB of a coherent sine record, without a window and without correction to full scale."""

import math

import numpy


class SpectrumError(ValueError):
    pass


def coherent_bin(samples, frequency, rate):
    """Number of whole cycles of frequency in a record of samples points at rate, which must be odd so that every
    sample falls on its own phase."""
    cycles = frequency * samples / rate
    whole = round(cycles)
    if abs(cycles - whole) > 1e-6 * max(1.0, cycles):
        raise SpectrumError(f"{frequency:g} Hz is not coherent with {samples} points at {rate:g} Hz")
    if whole <= 0 or whole >= samples / 2 or math.gcd(int(whole), samples) != 1:
        raise SpectrumError(f"{whole} cycles in {samples} points do not give a coherent record")
    return int(whole)


def sinad_db(record, cycles):
    """Signal over noise and distortion of a record that holds exactly cycles periods of its sine."""
    values = numpy.asarray(record, dtype=float)
    if values.ndim != 1 or values.size < 16:
        raise SpectrumError("the record needs 16 or more points")
    if not numpy.all(numpy.isfinite(values)):
        raise SpectrumError("the record holds a value that is not finite")
    if not 0 < cycles < values.size / 2:
        raise SpectrumError(f"{cycles} cycles do not fit below the Nyquist bin")
    power = numpy.abs(numpy.fft.rfft(values)) ** 2
    power[0] = 0.0
    if values.size % 2 == 0:
        power[-1] /= 2
    if int(numpy.argmax(power)) != cycles:
        raise SpectrumError(f"the largest tone is in bin {int(numpy.argmax(power))}, not in bin {cycles}")
    signal = power[cycles]
    rest = float(numpy.sum(power)) - signal
    if rest <= 0.0:
        raise SpectrumError("the record holds no noise or distortion to measure")
    return 10 * math.log10(signal / rest)


def enob(record, cycles):
    return (sinad_db(record, cycles) - 1.76) / 6.02
