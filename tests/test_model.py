import collections
import itertools
import math
import pathlib
import shutil
import subprocess
import tempfile
import unittest

import numpy

from gullradix import modelbench

ROOT = pathlib.Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"

# Each line of the steps file is one bit cycle: pd sel_ext zero force_en force_val mid and the input in volts,
# applied half a cycle before the rising edge that ends the cycle; dec and ph are printed after that edge.
BENCH = """`timescale 1ns / 1ps
module analog_tb;
    logic clk = 1'b0, pd = 1'b1, sel_ext = 1'b0, zero = 1'b0, force_en = 1'b0, force_val = 1'b0, mid = 1'b0;
    logic dec, ph;
    real vin_p = 0.6, vin_n = 0.6;
    gull_radix_analog dut (.*);
    initial begin
        string name, line;
        int file, power_down, select, short, forced, value, middle;
        real volts;
        #1;
        if (!$value$plusargs("steps=%s", name))
            $fatal(1, "no +steps");
        file = $fopen(name, "r");
        while ($fgets(line, file) > 0) begin
            if ($sscanf(line, "%d %d %d %d %d %d %g", power_down, select, short, forced, value, middle, volts) != 7)
                $fatal(1, "bad step %s", line);
            {pd, sel_ext, zero, force_en, force_val, mid} = {power_down[0], select[0], short[0], forced[0], value[0],
                                                             middle[0]};
            vin_p = 0.6 + volts / 2.0;
            vin_n = 0.6 - volts / 2.0;
            #35 clk = 1'b1;
            #1 $display("step %0d %0d", dec, ph);
            #34 clk = 1'b0;
        end
        $finish;
    end
endmodule
"""


def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} is not installed")


class AnalogModel(unittest.TestCase):
    """Known answers of the real-number model at the logic's ports, in Icarus."""

    @classmethod
    def setUpClass(cls):
        icarus()
        cls.folder = pathlib.Path(tempfile.mkdtemp(prefix="analog_tb"))
        (cls.folder / "analog_tb.sv").write_text(BENCH)
        subprocess.run(["iverilog", "-g2012", "-o", str(cls.folder / "analog_tb.vvp"),
                        str(ROOT / "model" / "gull_radix_analog.sv"), str(cls.folder / "analog_tb.sv")],
                       check=True, capture_output=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def params(self, **changes):
        lines = []
        for line in IDEAL.read_text().splitlines():
            words = line.split()
            if words and words[0] in changes:
                line = f"{words[0]} {changes[words[0]]}"
            lines.append(line)
        path = self.folder / "changed.params"
        path.write_text("\n".join(lines) + "\n")
        return path

    def run_steps(self, steps, params=IDEAL, noiseless=True, seed=1):
        path = self.folder / "steps.txt"
        path.write_text("".join(" ".join(str(value) for value in step) + "\n" for step in steps))
        arguments = ["vvp", "-n", str(self.folder / "analog_tb.vvp"), f"+steps={path}", f"+model_params={params}",
                     f"+model_seed={seed}"] + (["+model_noiseless"] if noiseless else [])
        done = subprocess.run(arguments, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        return [tuple(int(word) for word in line.split()[1:]) for line in done.stdout.splitlines()
                if line.startswith("step")]

    # pd sel_ext zero force_en force_val mid volts; the first edge after release starts phase 1, whose end has
    # stage a sample and decide, and dec shows each decision in the phase that uses it
    def convert(self, volts, params=IDEAL):
        steps = [(1, 0, 0, 0, 0, 0, volts), (0, 1, 0, 0, 0, 0, volts)] + [(0, 1, 0, 0, 0, 0, volts)]
        steps += [(0, 0, 0, 0, 0, 0, volts)] * 4
        return self.run_steps(steps, params)

    def test_phases(self):
        result = self.convert(0.1)
        self.assertEqual([ph for _, ph in result], [0, 1, 0, 1, 0, 1, 0])

    def test_decisions_follow_the_transfer(self):
        # 0.1 V: a decides +1 and leaves 1.86 * 0.1 - 0.3526 = -0.1666, b decides -1 and leaves 0.0427
        self.assertEqual([dec for dec, _ in self.convert(0.1)][2:6], [1, 0, 1, 0])
        # 0.25 V: residues 0.1124 and -0.1435
        self.assertEqual([dec for dec, _ in self.convert(0.25)][2:5], [1, 1, 0])
        self.assertEqual([dec for dec, _ in self.convert(-0.1)][2:6], [0, 1, 0, 1])

    def test_comparator_offset(self):
        self.assertEqual(self.convert(0.1, self.params(cmp_a_offset_v=0.15))[2][0], 0)
        self.assertEqual(self.convert(0.1, self.params(cmp_a_offset_v=-0.15))[2][0], 1)
        # b's threshold: a residue of -0.1666 against -0.2 decides +1
        self.assertEqual(self.convert(0.1, self.params(cmp_b_offset_v=-0.2))[3][0], 1)

    def test_forced_and_mid_decisions(self):
        steps = [(1, 0, 0, 0, 0, 0, 0), (0, 1, 0, 0, 0, 0, -0.3), (0, 1, 0, 1, 1, 0, -0.3), (0, 0, 0, 0, 0, 0, 0),
                 (0, 1, 1, 0, 0, 1, 0.3), (0, 0, 0, 0, 0, 0, 0)]
        result = self.run_steps(steps)
        # forced +1 against -0.3 V, so b sees 1.86 * -0.3 - 0.3526 and decides -1; mid reads as 0, and a mid-scale
        # stage with its input shorted leaves zero, which b's pair, late at zero overdrive, takes as decided (-1)
        self.assertEqual([dec for dec, _ in result][2:6], [1, 0, 0, 0])

    def test_late_decision_keeps_the_old_value(self):
        # b decides -1 on -0.1666; then a sees 1 uV, which takes 1 + 0.1 ln(1000) = 1.69 ns against a 1.2 ns window
        steps = [(1, 0, 0, 0, 0, 0, 0.1), (0, 1, 0, 0, 0, 0, 0.1), (0, 1, 0, 0, 0, 0, 0.1), (0, 0, 0, 0, 0, 0, 0.1),
                 (0, 1, 0, 0, 0, 0, 1e-6), (0, 0, 0, 0, 0, 0, 0)]
        late = [dec for dec, _ in self.run_steps(steps)]
        self.assertEqual(late[3:6], [0, 0, 1])
        # 5 mV takes 0.84 ns and lands in time; the residue 1.86 * 5 mV - 0.3526 makes b decide -1
        steps[4] = (0, 1, 0, 0, 0, 0, 5e-3)
        on_time = [dec for dec, _ in self.run_steps(steps)]
        self.assertEqual(on_time[3:6], [0, 1, 0])
        # with a window of 2 ns the 1 uV decision is in time too
        self.assertEqual([dec for dec, _ in self.run_steps(steps[:4] + [(0, 1, 0, 0, 0, 0, 1e-6)],
                                                           self.params(cmp_window_s=2e-9))][4], 1)

    def test_late_decision_after_mid_scale_lands(self):
        # a at mid-scale with its input shorted leaves 1 uV; b's pair is late on it, and since mid-scale left both
        # dac lines low, its new decision (+1) still reaches the dac
        steps = [(1, 0, 0, 0, 0, 0, 0), (0, 1, 1, 0, 0, 0, 0), (0, 1, 1, 0, 0, 1, 0), (0, 0, 0, 0, 0, 0, 0)]
        self.assertEqual(self.run_steps(steps, self.params(a_m_c0=1e-6))[3][0], 1)
        self.assertEqual(self.run_steps(steps, self.params(a_m_c0=-1e-6))[3][0], 0)

    def test_sampled_noise_sets_the_decision_spread(self):
        # 1 mV against 1 mV rms of sampled noise decides +1 with probability 0.841
        params = self.params(noise_sample_v=1e-3, noise_amplify_v=0, cmp_window_s=1)
        steps = [(1, 0, 0, 0, 0, 0, 0)] + [(0, 0, 0, 0, 0, 0, 0), (0, 1, 0, 0, 0, 0, 1e-3)] * 1500
        result = self.run_steps(steps, params, noiseless=False)
        ones = numpy.mean([dec for dec, _ in result[2::2]])
        self.assertAlmostEqual(ones, 0.5 * (1 + math.erf(1 / math.sqrt(2))), delta=0.04)
        result = self.run_steps(steps, params, noiseless=True)
        self.assertEqual(numpy.mean([dec for dec, _ in result[2::2]]), 1.0)

    def test_parameter_file_errors(self):
        text = IDEAL.read_text()
        cases = {
            "missing": text.replace("cmp_tau_s 0.1e-9\n", ""),
            "unknown": text + "cmp_gain 3\n",
            "garbled": text.replace("a_p_c1 1.86", "a_p_c1 1.8x6"),
            "extra word": text.replace("a_p_c1 1.86", "a_p_c1 1.86 volts"),
            "no value": text.replace("a_p_c1 1.86", "a_p_c1"),
        }
        for name, body in cases.items():
            path = self.folder / "bad.params"
            path.write_text(body)
            done = subprocess.run(["vvp", "-n", str(self.folder / "analog_tb.vvp"), f"+model_params={path}",
                                   f"+steps={self.folder / 'none.txt'}"], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0, name)
            self.assertIn("model parameters", done.stdout + done.stderr, name)
        done = subprocess.run(["vvp", "-n", str(self.folder / "analog_tb.vvp")], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


class ModelWithLogic(unittest.TestCase):
    """The conversion top with the logic's calibration and encoder, noiseless ideal stages, in Icarus."""

    def test_dc_levels_give_their_codes(self):
        icarus()
        folder = pathlib.Path(tempfile.mkdtemp(prefix="model_top"))
        try:
            sources = [ROOT / "model" / "gull_radix_analog.sv", ROOT / "model" / "gull_radix_model.sv"]
            sources += sorted((ROOT / "rtl").glob("*.sv"))
            subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp")] + [str(path) for path in sources],
                           check=True, capture_output=True)
            levels = [-0.4105, -0.3, -0.1234, 0.0004, 0.2222, 0.3987, 0.45]
            (folder / "levels.txt").write_text("".join(f"{level}\n" for level in levels))
            done = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+model_params={IDEAL}",
                                   "+model_noiseless", "+stimulus=dc", f"+dc_file={folder / 'levels.txt'}",
                                   f"+samples={len(levels)}", f"+out={folder / 'out.txt'}"],
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            codes, calibrations = modelbench.read_model_output(folder / "out.txt")
        finally:
            shutil.rmtree(folder)
        self.assertEqual(len(calibrations), 1)
        for recip in calibrations[0][:2]:
            self.assertAlmostEqual(2 ** 23 / recip, 1.86, delta=0.002)
        # code = floor(512 + 1024 x / 0.8), saturating at 0 and 1023
        expected = [min(1023, max(0, math.floor(512 + 1280 * level))) for level in levels]
        self.assertEqual(len(codes), len(levels))
        for code, want in zip(codes, expected):
            self.assertLessEqual(abs(int(code) - want), 1, (list(codes), expected))
        self.assertEqual(codes[0], 0)
        self.assertEqual(codes[-1], 1023)


class BenchArithmetic(unittest.TestCase):
    def test_cubic_fit_recovers_its_terms(self):
        x = numpy.linspace(-0.02, 0.4, 6)
        points = [(value, 1, -0.35 + 1.857 * value - 0.05 * value ** 3) for value in x]
        fit = modelbench.fit_transfer(points)
        self.assertAlmostEqual(fit.c0, -0.35, places=9)
        self.assertAlmostEqual(fit.c1, 1.857, places=9)
        self.assertAlmostEqual(fit.c3, -0.05, places=7)
        self.assertLess(fit.residual, 1e-12)
        fixed = modelbench.fit_transfer(points[:2], c3=-0.05)
        self.assertAlmostEqual(fixed.c1, 1.857, places=9)

    def fits(self, gain_a=1.85, gain_b=1.87, step_a=0.35, step_b=0.36):
        points = {"a": [], "b": []}
        for stage, gain, step in (("a", gain_a, step_a), ("b", gain_b, step_b)):
            for decision in (1, -1):
                for x in numpy.linspace(0, 0.4, 5) * decision:
                    points[stage].append((x, decision, gain * x - decision * step + 0.002))
        points["a"] += [(0.0, 0, 0.001), (0.1, 0, 0.001 + gain_a * 0.1)]
        return modelbench.stage_fits(points["a"], points["b"])

    def test_effective_radices(self):
        beta_a, beta_b = modelbench.effective_radices(self.fits())
        self.assertAlmostEqual(beta_a, 1.85 * 0.36 / 0.35, places=9)
        self.assertAlmostEqual(beta_b, 1.87 * 0.35 / 0.36, places=9)
        beta_a, beta_b = modelbench.effective_radices(self.fits(step_a=0.36, step_b=0.35))
        self.assertAlmostEqual(beta_a, 1.85 * 0.35 / 0.36, places=9)

    def test_too_few_points_fail(self):
        with self.assertRaises(modelbench.BenchError):
            modelbench.stage_fits([(0.1, 1, 0.0)] * 3 + [(-0.1, -1, 0.0)] * 5 + [(0.0, 0, 0.0)] * 2,
                                  [(0.1, 1, 0.0)] * 5 + [(-0.1, -1, 0.0)] * 5)

    def test_logic_levels(self):
        self.assertEqual(modelbench.logic_pwl([(0.0, True), (1e-7, False)]), "0 {vdd} 1e-07 {vdd} 1.002e-07 0")
        self.assertEqual(modelbench.logic_pwl([(0.0, False), (5e-8, True), (6e-8, True)]),
                         "0 0 5e-08 0 5.02e-08 {vdd}")

    def test_forced_decisions(self):
        schedule = [(0.2, False, None), ("zero", True, 1), ("loop", False, None), (-0.2, True, -1), ("loop", False, None)]
        modelbench.check_forced(schedule, {1: -1, 2: 1, 3: 1, 4: -1})
        with self.assertRaises(modelbench.BenchError):
            modelbench.check_forced(schedule, {1: -1, 2: -1, 3: 1, 4: -1})
        with self.assertRaises(modelbench.BenchError):
            modelbench.check_forced(schedule, {1: -1, 2: 1, 3: 1, 4: 1})
        with self.assertRaises(modelbench.BenchError):
            modelbench.check_forced(schedule, {1: -1, 2: 1, 3: 1})

    def test_forced_decision_timing(self):
        # the first planned pair follows the warm-up, so force_en is high from the falling edge in its second cycle
        # (cycle 3) to the next one, and force_val with it for +1
        bit = 1 / 14e6
        text = modelbench.stage_deck(bit)
        sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
        rise = modelbench.STAGE_START + 3.5 * bit
        fall = rise + bit
        for name in ("vforce", "vvalue"):
            times = [float(word) for word in sources[name].split("pwl(")[1].rstrip(")").split()[0::2]]
            self.assertAlmostEqual(times[1], rise, delta=1e-12)
            self.assertAlmostEqual(times[3], fall, delta=1e-12)
        self.assertEqual(modelbench.PLAN[0], ("zero", True, 1))

    def test_plan_gives_every_decision_five_points(self):
        # the nominal transfer with stage offsets of 8 mV, comparator offsets of 12 mV and 0.3 % of gain and step
        # error in every combination
        for gain_a, gain_b, step_a, step_b, offset_a, offset_b, threshold_a, threshold_b in itertools.product(
                (1.853, 1.863), (1.853, 1.863), (0.3505, 0.3535), (0.3505, 0.3535), (-8e-3, 8e-3), (-8e-3, 8e-3),
                (-12e-3, 12e-3), (-12e-3, 12e-3)):
            counts = collections.Counter()
            residue_b = 0.0
            for period, (source, at_mid, forced) in enumerate(modelbench.PLAN):
                x = 0.0 if source == "zero" else residue_b if source == modelbench.LOOP else source
                if source == modelbench.LOOP and period:
                    counts["b", decision_b] += 1
                decision_a = 0 if at_mid else (1 if x > threshold_a else -1)
                counts["a", decision_a] += 1
                residue_a = gain_a * x - decision_a * step_a + offset_a
                decision_b = forced or (1 if residue_a > threshold_b else -1)
                residue_b = gain_b * residue_a - decision_b * step_b + offset_b
                self.assertLess(max(abs(residue_a), abs(residue_b)), 0.41)
            for key in (("a", 1), ("a", -1), ("b", 1), ("b", -1)):
                self.assertGreaterEqual(counts[key], 5, key)
            self.assertGreaterEqual(counts["a", 0], 2)

    def test_model_output(self):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="model_out"))
        try:
            path = folder / "out.txt"
            path.write_text("calibration 4509715 4509715 497\ncode 12\ncode 1023\n")
            codes, calibrations = modelbench.read_model_output(path)
            self.assertEqual(list(codes), [12, 1023])
            self.assertEqual(calibrations, [(4509715, 4509715, 497)])
            for garbled in ("code 12.5\n", "code\n", "radix 1.86\n", "calibration 1 2\n"):
                path.write_text(garbled)
                with self.assertRaises(modelbench.BenchError):
                    modelbench.read_model_output(path)
            with self.assertRaises(modelbench.BenchError):
                modelbench.read_model_output(folder / "missing.txt")
        finally:
            shutil.rmtree(folder)

    def test_parameter_file_names(self):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="model_params"))
        try:
            values = modelbench.parameters(self.fits(), 1.1, (0.001, -0.002, 1.5e-9, 8e-11), 2e-9, 6e-5, 1e-4)
            path = folder / "written.params"
            modelbench.write_parameters(path, values, "test")
            written = [line.split()[0] for line in path.read_text().splitlines() if not line.startswith("#")]
            ideal = [line.split()[0] for line in IDEAL.read_text().splitlines() if line and not line.startswith("#")]
            self.assertEqual(written, ideal)
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
