import unittest

import numpy

from gullradix import codedensity, spectrum


class SineRecord(unittest.TestCase):
    def test_known_noise_and_harmonic(self):
        points, cycles = 4096, 2007
        phase = 2 * numpy.pi * cycles * numpy.arange(points) / points
        noise = numpy.random.default_rng(7).normal(0, 1e-3, points)
        record = numpy.sin(phase) + 0.01 * numpy.sin(3 * phase) + noise
        # signal 0.5, harmonic 5e-5 and noise 1e-6 in power
        expected = 10 * numpy.log10(0.5 / (5e-5 + 1e-6))
        self.assertAlmostEqual(spectrum.sinad_db(record, cycles), expected, delta=0.1)
        self.assertAlmostEqual(spectrum.enob(record, cycles), (expected - 1.76) / 6.02, delta=0.02)

    def test_ideal_ten_bit_quantiser(self):
        points, cycles = 4096, 2007
        codes = numpy.floor(512 + 511.99 * numpy.sin(2 * numpy.pi * cycles * numpy.arange(points) / points))
        self.assertAlmostEqual(spectrum.enob(codes, cycles), 10.0, delta=0.05)

    def test_coherent_bin(self):
        self.assertEqual(spectrum.coherent_bin(4096, 2007 / 4096 * 1e6, 1e6), 2007)
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.coherent_bin(4096, 490e3, 1e6)
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.coherent_bin(4096, 2006 / 4096 * 1e6, 1e6)

    def test_wrong_bin_fails(self):
        record = numpy.sin(2 * numpy.pi * 2007 * numpy.arange(4096) / 4096)
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.sinad_db(record, 2005)

    def test_garbled_or_missing_record_fails(self):
        record = numpy.sin(2 * numpy.pi * 7 * numpy.arange(64) / 64)
        record[5] = numpy.nan
        for bad in (record, [], [1.0] * 8):
            with self.assertRaises(spectrum.SpectrumError):
                spectrum.sinad_db(bad, 7)


def ramp(hits):
    return numpy.repeat(numpy.arange(len(hits)), hits)


class CodeDensity(unittest.TestCase):
    def hits(self, changes):
        hits = numpy.full(1024, 64)
        hits[0] = hits[-1] = 500
        for code, count in changes.items():
            hits[code] = count
        return hits

    def test_wide_then_missing_code(self):
        # +48, -64 and +16 hits keep the mean at 64
        result = codedensity.linearity(ramp(self.hits({200: 112, 600: 0, 800: 80})))
        self.assertAlmostEqual(result.dnl[199], 0.75)
        self.assertAlmostEqual(result.dnl[599], -1.0)
        self.assertAlmostEqual(result.dnl_worst, 1.0)
        self.assertAlmostEqual(result.inl[200], 0.75)
        self.assertAlmostEqual(result.inl[700], -0.25)
        self.assertAlmostEqual(result.inl_worst, 0.75)
        self.assertAlmostEqual(result.inl[-1], 0.0)

    def test_missing_then_wide_code(self):
        result = codedensity.linearity(ramp(self.hits({200: 0, 600: 112, 800: 80})))
        self.assertAlmostEqual(result.dnl_worst, 1.0)
        self.assertAlmostEqual(result.inl[300], -1.0)
        self.assertAlmostEqual(result.inl_worst, 1.0)

    def test_end_codes_are_not_judged(self):
        result = codedensity.linearity(ramp(self.hits({0: 5000, 1023: 1})))
        self.assertAlmostEqual(result.dnl_worst, 0.0)

    def test_bad_records_fail(self):
        hits = self.hits({})
        cases = [
            ramp(self.hits({0: 0})),
            ramp(self.hits({1023: 0})),
            numpy.repeat(numpy.arange(1024), 8),
            numpy.append(ramp(hits), 1024),
            numpy.append(ramp(hits), -1),
            ramp(hits).astype(float),
            numpy.array([], dtype=int),
        ]
        for codes in cases:
            with self.assertRaises(codedensity.DensityError):
                codedensity.linearity(codes)


if __name__ == "__main__":
    unittest.main()
