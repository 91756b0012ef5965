import pathlib
import tempfile
import unittest

from gullradix import agreement, stagefit


class Parameters(unittest.TestCase):
    def test_decision_signs(self):
        stage_a = stagefit.StageFit(1.86, 0.35, 0.002, 40, 1e-4)
        stage_b = stagefit.StageFit(1.84, 0.30, -0.001, 40, 1e-4)
        values = agreement.parameters(stage_a, stage_b)
        # a decision of +1 subtracts the dac step
        self.assertAlmostEqual(values["a_p_c0"], 0.002 - 0.35)
        self.assertAlmostEqual(values["a_n_c0"], 0.002 + 0.35)
        self.assertAlmostEqual(values["b_p_c0"], -0.001 - 0.30)
        self.assertAlmostEqual(values["a_m_c0"], 0.002)
        self.assertEqual(values["b_n_c1"], 1.84)
        self.assertEqual(values["noise_amplify_v"], 0.0)


class ReadCalibration(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "out.txt"
            path.write_text(text)
            return agreement.read_calibration(path)

    def test_known_answer(self):
        radix_a, radix_b = self.read("calibration 4194304 5033165 497\n")
        self.assertAlmostEqual(radix_a, 2.0)
        self.assertAlmostEqual(radix_b, 8388608 / 5033165)

    def test_garbled_or_missing(self):
        for text in ("", "calibration 4194304\n", "calibration 1 2 3\ncalibration 1 2 3\n", "code 12\n",
                     "calibration 0 4194304 10\n"):
            with self.subTest(text=text), self.assertRaises(agreement.AgreementError):
                self.read(text)

    def test_missing_file(self):
        with self.assertRaises(OSError):
            agreement.read_calibration("/nonexistent/out.txt")


class ModelRadices(unittest.TestCase):
    def test_noiseless_model_finds_the_fitted_radices(self):
        stage_a = stagefit.StageFit(1.858, 0.352, 0.0005, 40, 1e-4)
        stage_b = stagefit.StageFit(1.839, 0.349, -0.0003, 40, 1e-4)
        expected = stagefit.radices(stage_a, stage_b)
        with tempfile.TemporaryDirectory() as folder:
            found = agreement.model_radices(stage_a, stage_b, folder)
        for value, reference in zip(found, expected):
            self.assertLess(abs(value / reference - 1), 2e-5)


if __name__ == "__main__":
    unittest.main()
