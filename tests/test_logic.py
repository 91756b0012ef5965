import pathlib
import tempfile
import unittest

from gullradix import decisions, logicbench, replay, solve

CASES = pathlib.Path(__file__).parent / "cases"


def reference(captures):
    return solve.solve(*solve.difference_sums([(kind, decisions.signs(bits)) for kind, bits in captures]))


class Replay(unittest.TestCase):
    def test_logic_matches_reference_in_both_orders(self):
        for name, radices in (("logic_replay_ab.txt", (1.84, 1.88)), ("logic_replay_ba.txt", (1.88, 1.84)),
                              ("logic_replay_wide.txt", (1.80, 1.92))):
            captures = replay.read_captures(CASES / name)
            found, expected = replay.radices(captures), reference(captures)
            for stage in (0, 1):
                self.assertAlmostEqual(found[stage] / expected[stage], 1, delta=2e-5, msg=name)
                # 20 decisions bound the reference itself to a few 1e-5 of the radices that made the captures
                self.assertAlmostEqual(found[stage] / radices[stage], 1, delta=1e-4, msg=name)

    def test_repeats_follow_the_captures(self):
        captures = replay.read_captures(CASES / "logic_replay_wide.txt")
        self.assertEqual(replay.repeat_count(captures), 4)
        self.assertEqual(replay.repeat_count(captures[:4]), 1)

    def test_bad_captures_fail(self):
        for name in ("logic_replay_short.txt", "logic_replay_unbalanced.txt", "missing.txt"):
            with self.assertRaises(replay.ReplayError, msg=name):
                replay.radices(replay.read_captures(CASES / name))
        with self.assertRaises(replay.ReplayError):
            replay.radices([(5, [0] * 20)] * 4)

    def test_unparsed_output_fails(self):
        with self.assertRaises(replay.ReplayError):
            replay.parse("recip_a = 4510004\nsolve_cycles = 145\n")
        with self.assertRaises(replay.ReplayError):
            replay.parse("recip_a = 0\nrecip_b = 4510004\nsolve_cycles = 145\n")
        self.assertAlmostEqual(replay.parse("recip_a = 4194304\nrecip_b = 5242880\nsolve_cycles = 1\n").radix_b, 1.6)


class LogicBench(unittest.TestCase):
    def test_radices_from_the_transfers(self):
        params = logicbench.read_params(CASES / "logic_nominal.params")
        beta_a, beta_b = logicbench.expected_radices(params)
        self.assertAlmostEqual(beta_a, 1.855 * 0.3495311 / 0.35, places=9)
        self.assertAlmostEqual(beta_b, 1.866 * 0.35 / 0.3495311, places=9)
        swapped = dict(params, a_p_c0=params["b_p_c0"], a_n_c0=params["b_n_c0"],
                       b_p_c0=params["a_p_c0"], b_n_c0=params["a_n_c0"])
        self.assertAlmostEqual(logicbench.expected_radices(swapped)[0], 1.855 * 0.35 / 0.3495311, places=9)

    def test_bad_params_fail(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        text = (CASES / "logic_nominal.params").read_text()
        for name, body in (("missing", text.replace("swing_v 0.45\n", "")), ("unknown", text + "gain 2\n"),
                           ("garbled", text.replace("swing_v 0.45", "swing_v x"))):
            (folder / name).write_text(body)
            with self.assertRaises(logicbench.BenchError, msg=name):
                logicbench.read_params(folder / name)

    def test_ideal_code_ends(self):
        self.assertEqual(logicbench.ideal_code(0.0), 512)
        self.assertEqual(logicbench.ideal_code(-0.4), 0)
        self.assertEqual(logicbench.ideal_code(0.6), 1023)
        self.assertEqual(logicbench.ideal_code(0.2), 768)

    def run_text(self, recip_a, recip_b, codes, cycles=498):
        lines = ["wake 100.0", f"solved 35000.0 {recip_a} {recip_b} {cycles}", "first_code 36000.0"]
        lines += [f"code {40000.0 + index} {level} {code} 1" for index, (level, code) in enumerate(codes)]
        return "\n".join(lines + ["end 50000.0 0"]) + "\n"

    def test_checks_of_a_run(self):
        params = logicbench.read_params(CASES / "logic_nominal.params")
        beta_a, beta_b = logicbench.expected_radices(params)
        case = {"name": "test", "repeats": 0}
        good = logicbench.parse_run(self.run_text(round(2**23 / beta_a), round(2**23 / beta_b),
                                                  [(0.2, 768), (-0.45, 0), (0.45, 1023)]))
        self.assertEqual(good.solves[0][3], 498)
        self.assertAlmostEqual(good.first_code, 36e-6)
        failures, worst = logicbench.check_run(case, good, params, 0.01, 1)
        self.assertEqual(failures, [])
        self.assertLess(worst, 1e-4)

        # radices swapped, a code 2 LSB off, and a wrapped code beyond full scale
        bad = logicbench.parse_run(self.run_text(round(2**23 / beta_b), round(2**23 / beta_a),
                                                 [(0.2, 770), (0.45, 2)]))
        failures, worst = logicbench.check_run(case, bad, params, 0.01, 1)
        self.assertEqual(len(failures), 4, failures)
        self.assertGreater(worst, 0.8)

    def test_solve_too_soon_after_wake_up(self):
        params = logicbench.read_params(CASES / "logic_nominal.params")
        recips = [round(2**23 / beta) for beta in logicbench.expected_radices(params)]
        run = logicbench.parse_run(self.run_text(*recips, [], cycles=120))
        failures, _ = logicbench.check_run({"name": "test", "repeats": 1}, run, params, 0.01, 1)
        self.assertEqual(len(failures), 1)
        failures, _ = logicbench.check_run({"name": "test", "repeats": 1, "solves": 2}, run, params, 0.01, 1)
        self.assertEqual(len(failures), 2)

    def test_worst_radix_error_in_both_orders(self):
        params = logicbench.read_params(CASES / "logic_nominal.params")
        exact = [round(2**23 / beta) for beta in logicbench.expected_radices(params)]
        for off in (0, 1):
            recips = list(exact)
            recips[off] = round(recips[off] * 1.001)
            failures, worst = logicbench.check_run({"name": "test", "repeats": 4},
                                                   logicbench.parse_run(self.run_text(*recips, [])), params, 0.01, 1)
            self.assertAlmostEqual(worst, 0.1, delta=0.001)
            self.assertEqual(len(failures), 1)
            self.assertIn("stage " + "AB"[off], failures[0])

    def test_unfinished_or_garbled_run_fails(self):
        with self.assertRaises(logicbench.BenchError):
            logicbench.parse_run("wake 100.0\nsolved 35000.0 4510004 4510004 498\n")
        with self.assertRaises(logicbench.BenchError):
            logicbench.parse_run("code 1.0 0.2 x 1\nend 2.0 0\n")

    def test_cases_list(self):
        table, cases = logicbench.read_cases(CASES / "logic_cases.toml")
        self.assertGreater(table["radix_tolerance_pct"], 0)
        for case in cases:
            logicbench.read_params(CASES / case["params"])
            if "levels" in case:
                self.assertTrue(logicbench.read_levels(case["levels"]))


if __name__ == "__main__":
    unittest.main()
