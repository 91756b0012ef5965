import contextlib
import io
import pathlib
import tempfile
import unittest

import numpy

from gullradix import loopbench, wakebench

PERIOD = 1e-6 / 14
START = 2.2345e-6
EDGE = 50e-12


def ideal_record(folder, inputs, gain_a=1.85, step_a=0.351, gain_b=1.86, step_b=0.349, shift=0):
    """An ideal loop's record: each cycle holds the sampling mdac's bottom plates at the value it takes."""
    times, columns, lines = [], [], []
    lines.append(f"ready {(START - PERIOD / 2) * 1e9:.3f}")
    frames = len(inputs) + 1
    for frame in range(frames):
        x = inputs[min(frame, len(inputs) - 1)]
        begin = START + 14 * frame * PERIOD
        lines.append(f"select {(begin - PERIOD / 2) * 1e9:.3f}")
        bits, value = [], x
        for cycle in range(14):
            stage_a = cycle % 2 == 0
            decision = 1 if value > 0 else -1
            bits.append("1" if decision > 0 else "0")
            residue = (gain_a if stage_a else gain_b) * value - decision * (step_a if stage_a else step_b)
            low, high = begin + cycle * PERIOD, begin + (cycle + 1) * PERIOD
            for moment in (low + EDGE, low + 2e-9, high - 1e-9, high - 0.5e-9, high - 0.5e-9 + EDGE):
                opened = moment >= high - 0.5e-9
                times.append(moment)
                columns.append([x, value if stage_a else 0.0, 0.0 if stage_a else value,
                                0.0 if stage_a else residue, residue if stage_a else 0.0,
                                1.2 * (stage_a and not opened), 1.2 * (not stage_a and not opened),
                                1.2 * stage_a, 1.2 * (not stage_a)])
            value = residue
        if frame:
            report = begin + (shift + 0.5) * PERIOD + 1e-9
            lines.append(f"raw {report * 1e9:.3f} {previous}")
        previous = "".join(bits[:13])
    order = numpy.argsort(times)
    with open(folder / "waves.txt", "w") as stream:
        stream.write("time input a_bottom b_bottom a_out b_out p1e p2e p1 p2\n")
        for index in order:
            stream.write(" ".join(f"{number:.12e}" for number in [times[index], *columns[index]]) + "\n")
    (folder / "logic.log").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("spice_cpu_s=100.0\n")


class LoopBench(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def test_ideal_loop_gives_its_own_stages(self):
        inputs = numpy.linspace(-0.38, 0.37, 12)
        ideal_record(self.folder, inputs)
        record = loopbench.load(self.folder)
        stage_a, stage_b, conversions, peak = loopbench.fits(record, 9)
        self.assertAlmostEqual(stage_a.gain, 1.85, places=6)
        self.assertAlmostEqual(stage_a.step, 0.351, places=6)
        self.assertAlmostEqual(stage_b.gain, 1.86, places=6)
        self.assertAlmostEqual(stage_b.step, 0.349, places=6)
        numpy.testing.assert_allclose([volts for volts, _ in conversions], inputs, atol=1e-12)
        self.assertLess(peak, 0.41)
        beta_a, beta_b = 1.85 * 0.349 / 0.351, 1.86 * 0.351 / 0.349
        error, codes, transfer = loopbench.conversion_error(conversions, beta_a, beta_b, 0.349)
        self.assertLessEqual(abs(error), 1.0)
        # 13 decisions leave up to 0.35 V / 1.855**13, about 0.14 LSB, undecoded
        self.assertLess(abs(transfer), 0.2)
        self.assertEqual(loopbench.cycle0_errors(conversions), 0)

    def test_wrong_radix_shows_as_error(self):
        inputs = numpy.linspace(-0.38, 0.37, 12)
        ideal_record(self.folder, inputs)
        stage_a, stage_b, conversions, _ = loopbench.fits(loopbench.load(self.folder), 9)
        _, _, transfer = loopbench.conversion_error(conversions, 1.95, 1.95, stage_b.step)
        self.assertGreater(abs(transfer), 2.0)

    def test_report_one_cycle_late_is_refused(self):
        ideal_record(self.folder, numpy.linspace(-0.38, 0.37, 12), shift=1)
        with self.assertRaises(Exception):
            loopbench.fits(loopbench.load(self.folder), 9)

    def test_missing_log_fails(self):
        ideal_record(self.folder, numpy.linspace(-0.38, 0.37, 12))
        (self.folder / "logic.log").unlink()
        with self.assertRaises(Exception):
            loopbench.load(self.folder)


class WakeBench(unittest.TestCase):
    FIRST_FRAME = 4.0e-6

    def write(self, folder, gate_step_at, reference_step_at=0.0, common_step_at=None):
        time = numpy.arange(0, 6e-6, 5e-9)
        cycle = numpy.floor(time / PERIOD).astype(int)
        p1e = 1.2 * ((cycle % 2 == 0) & (time % PERIOD < PERIOD - 1e-9))
        p2e = 1.2 * ((cycle % 2 == 1) & (time % PERIOD < PERIOD - 1e-9))
        powerdown = 1.2 * (time < 1.5e-6)
        gate = 0.7 + 0.01 * (time < gate_step_at)
        flat = numpy.full_like(time, 0.3)
        reference = 0.3 + 0.005 * (time < reference_step_at)
        common = 0.6 + 0.008 * (time > (common_step_at or time[-1]))
        with open(folder / "waves.txt", "w") as stream:
            stream.write("time powerdown vbn vbp vbnc vbpc vcmi vcmfb a_common b_common p1e p2e\n")
            for row in zip(time, powerdown, flat, gate, flat, flat, reference, flat, common, flat + 0.3,
                           p1e, p2e):
                stream.write(" ".join(f"{number:.9e}" for number in row) + "\n")
        (folder / "run.log").write_text("spice_cpu_s=60.0\n")
        (folder / "logic.log").write_text(f"wake 1500.0\nselect {self.FIRST_FRAME * 1e9:.3f}\n")

    def figures(self, folder):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            wakebench.main(["--folder", str(folder)])
        return {name: float(value) for name, value in (line.split(" = ") for line in printed.getvalue().splitlines())}

    def test_settling_from_release(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.write(folder, 2.5e-6)
        figures = self.figures(folder)
        self.assertAlmostEqual(figures["settle_us"], 1.0, delta=PERIOD * 2e6)
        self.assertAlmostEqual(figures["cpu_s_per_us"], 60 / 5.995, delta=0.01)

    def test_late_common_mode_reference_sets_the_figure(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.write(folder, 2.5e-6, reference_step_at=3.0e-6)
        figures = self.figures(folder)
        self.assertAlmostEqual(figures["settle_vcmi_us"], 1.5, delta=PERIOD * 2e6)
        self.assertAlmostEqual(figures["settle_us"], 1.5, delta=PERIOD * 2e6)

    def test_step_once_conversions_run_is_printed_apart(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.write(folder, 2.5e-6, common_step_at=4.5e-6)
        figures = self.figures(folder)
        self.assertAlmostEqual(figures["settle_us"], 1.0, delta=PERIOD * 2e6)
        self.assertAlmostEqual(figures["step_a_common_mv"], 8.0, delta=0.01)
        self.assertAlmostEqual(figures["step_b_common_mv"], 0.0, delta=0.01)

    def test_unsettled_record_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.write(folder, 3.9e-6)
        with self.assertRaises(Exception):
            wakebench.main(["--folder", str(folder)])

    def test_record_without_a_frame_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        self.write(folder, 2.5e-6)
        (folder / "logic.log").write_text("wake 1500.0\n")
        with self.assertRaises(Exception):
            wakebench.main(["--folder", str(folder)])


if __name__ == "__main__":
    unittest.main()
