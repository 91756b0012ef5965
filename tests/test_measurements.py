import pathlib
import unittest

import numpy

from gullradix import decisions, decode, linearity, solve, stagefit, waves

CASES = pathlib.Path(__file__).parent / "cases"


def residue_run(beta_a, beta_b, forced, mid_first=False, count=20, start=0.0):
    """Ideal loop in units of the dac step: u' = beta u - d, forced decisions by index, mid-scale as 0."""
    u, signs = start, []
    for n in range(count):
        d = forced.get(n, 1 if u > 0 else -1)
        if n == 0 and mid_first:
            d = 0
        signs.append(d if d else 1)
        u = (beta_a if n % 2 == 0 else beta_b) * u - d
    return signs


class Waves(unittest.TestCase):
    def test_table(self):
        table = waves.read_table(CASES / "wave_ok.txt")
        self.assertEqual(list(table), ["time", "v(a)", "v(b)"])
        self.assertAlmostEqual(table["v(b)"][1], 0.5)

    def test_rise_and_fall_are_told_apart(self):
        table = waves.read_table(CASES / "wave_ok.txt")
        rises = waves.crossings(table["time"], table["v(a)"], 0.25, "rise")
        falls = waves.crossings(table["time"], table["v(a)"], 0.25, "fall")
        numpy.testing.assert_allclose(rises, [0.25e-9, 2.25e-9])
        numpy.testing.assert_allclose(falls, [1.75e-9])

    def test_sample_and_next_edge(self):
        time = numpy.array([0.0, 1.0, 2.0])
        self.assertAlmostEqual(float(waves.sample(time, numpy.array([0.0, 2.0, 0.0]), 0.5)[0]), 1.0)
        self.assertEqual(waves.nearest_after(numpy.array([1.0, 3.0]), 1.5), 3.0)
        with self.assertRaises(waves.WaveError):
            waves.nearest_after(numpy.array([1.0, 3.0]), 1.5, within=1.0)
        with self.assertRaises(waves.WaveError):
            waves.sample(time, time, 2.5)

    def test_settling_time(self):
        time = numpy.arange(6.0)
        value = numpy.array([0.0, 2.0, 0.85, 1.05, 0.98, 1.0])
        self.assertEqual(waves.settling_time(time, value, 1.0, 0.1), 2.0)
        self.assertEqual(waves.settling_time(time, value[::-1], 0.0, 1.5), 4.0)
        self.assertEqual(waves.settling_time(time, numpy.ones(6), 1.0, 0.1), 0.0)

    def test_bad_tables_fail(self):
        for name in ("wave_ragged.txt", "wave_text.txt", "absent.txt"):
            with self.assertRaises(waves.WaveError, msg=name):
                waves.read_table(CASES / name)


class Decisions(unittest.TestCase):
    def test_log(self):
        log = decisions.read_log(CASES / "logic_ok.log")
        self.assertAlmostEqual(log.wake, 127.7e-9)
        self.assertAlmostEqual(log.selects[0], 2198.8e-9)
        self.assertEqual(log.captures[0].kind, 1)
        self.assertEqual(log.captures[0].bits[:4], [0, 1, 1, 0])
        self.assertEqual(decisions.signs(log.frames[0].bits)[:3], [1, -1, 1])

    def test_bad_logs_fail(self):
        for name in ("logic_short.log", "logic_kind.log", "logic_unknown.log", "absent.log"):
            with self.assertRaises(decisions.LogError, msg=name):
                decisions.read_log(CASES / name)


class StageFit(unittest.TestCase):
    def points(self, gain, step, offset):
        x = numpy.linspace(-0.41, 0.41, 24)
        d = numpy.where(numpy.arange(24) % 2, 1.0, -1.0)
        return x, d, gain * x - d * step + offset

    def test_known_stage(self):
        fit = stagefit.fit_stage(*self.points(1.85, 0.35, 0.002))
        self.assertAlmostEqual(fit.gain, 1.85, places=9)
        self.assertAlmostEqual(fit.step, 0.35, places=9)
        self.assertAlmostEqual(fit.offset, 0.002, places=9)

    def test_radices_follow_the_definition(self):
        stage_a = stagefit.StageFit(1.85, 0.35, 0.0, 20, 0.0)
        stage_b = stagefit.StageFit(1.80, 0.36, 0.0, 20, 0.0)
        beta_a, beta_b = stagefit.radices(stage_a, stage_b)
        self.assertAlmostEqual(beta_a, 1.85 * 0.36 / 0.35)
        self.assertAlmostEqual(beta_b, 1.80 * 0.35 / 0.36)

    def test_too_few_or_bad_points_fail(self):
        x, d, r = self.points(1.85, 0.35, 0.0)
        with self.assertRaises(stagefit.FitError):
            stagefit.fit_stage(x[:10], d[:10], r[:10])
        with self.assertRaises(stagefit.FitError):
            stagefit.fit_stage(x, d * 2, r)
        with self.assertRaises(stagefit.FitError):
            stagefit.fit_stage(x, d, r[:-1])


class Decode(unittest.TestCase):
    def test_weights(self):
        numpy.testing.assert_allclose(decode.weights(3, 2.0, 4.0), [0.5, 0.125, 0.0625])

    def test_recovers_input(self):
        beta_a, beta_b, step_b = 1.84, 1.87, 0.35
        for volts in (-0.3, -0.01, 0.123, 0.39):
            signs = residue_run(beta_a, beta_b, {}, count=13, start=volts / step_b)
            self.assertAlmostEqual(decode.value(signs, beta_a, beta_b, step_b), volts, delta=2e-4)

    def test_code_ends_and_sign(self):
        self.assertEqual(list(decode.code([-0.5, -0.4, 0.0, 0.39999, 0.5])), [0, 0, 512, 1023, 1023])


class Linearity(unittest.TestCase):
    def test_known_line(self):
        x = numpy.arange(10.0)
        slope, intercept, errors = linearity.line_error(x, 3 * x - 2)
        self.assertAlmostEqual(slope, 3.0)
        self.assertAlmostEqual(intercept, -2.0)
        self.assertLess(numpy.max(numpy.abs(errors)), 1e-12)

    def test_worst_keeps_sign_in_both_orders(self):
        self.assertEqual(linearity.worst([0.2, -0.7, 0.5]), -0.7)
        self.assertEqual(linearity.worst([0.5, -0.7, 0.2][::-1]), -0.7)
        self.assertEqual(linearity.worst([0.7, -0.2]), 0.7)
        self.assertEqual(linearity.worst([-0.2, 0.7]), 0.7)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            linearity.line_error([1, 1, 1], [1, 2, 3])
        with self.assertRaises(ValueError):
            linearity.worst([])


class Solve(unittest.TestCase):
    def captures(self, beta_a, beta_b):
        return [(1, residue_run(beta_a, beta_b, {0: -1})), (2, residue_run(beta_a, beta_b, {0: 1})),
                (3, residue_run(beta_a, beta_b, {1: -1}, mid_first=True)),
                (4, residue_run(beta_a, beta_b, {1: 1}, mid_first=True))]

    def test_unequal_radices_in_both_orders(self):
        for beta_a, beta_b in ((1.84, 1.88), (1.88, 1.84)):
            found = solve.solve(*solve.difference_sums(self.captures(beta_a, beta_b)))
            self.assertAlmostEqual(found[0], beta_a, delta=2e-4)
            self.assertAlmostEqual(found[1], beta_b, delta=2e-4)

    def test_missing_kind_fails(self):
        with self.assertRaises(solve.SolveError):
            solve.difference_sums(self.captures(1.85, 1.85)[:3])
        with self.assertRaises(solve.SolveError):
            solve.difference_sums([(1, [1, 0, 1])])


if __name__ == "__main__":
    unittest.main()
