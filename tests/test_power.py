import gzip
import pathlib
import tempfile
import unittest

from gullradix import powerbench

CASES = pathlib.Path(__file__).parent / "cases"


def report(name):
    return (CASES / name).read_text()


class Report(unittest.TestCase):
    def test_known_report(self):
        rows = powerbench.read_report(report("power_conversion.rpt"))
        self.assertAlmostEqual(rows["total"], 3.206705e-3, delta=1e-9)
        self.assertAlmostEqual(rows["clock"], 8.011283e-4, delta=1e-10)
        self.assertAlmostEqual(rows["sequential"], 5.903388e-4, delta=1e-10)
        self.assertAlmostEqual(rows["combinational"], 1.815241e-3, delta=1e-9)

    def test_bad_reports_fail(self):
        for name in ("power_no_total.rpt", "power_garbled.rpt", "power_unannotated.rpt"):
            with self.assertRaises(powerbench.PowerError, msg=name):
                powerbench.read_report(report(name))
        text = report("power_conversion.rpt")
        for broken in (text.replace("unannotated     0\n", ""), text.replace("Clock  ", "Clocks "),
                       text.replace("8.011283e-04  25.0%", "8.011283e-03  25.0%"), ""):
            with self.assertRaises(powerbench.PowerError):
                powerbench.read_report(broken)


class Macro(unittest.TestCase):
    def test_known_value_and_sum(self):
        macro = powerbench.read_macro(CASES / "power_macro.txt")
        self.assertAlmostEqual(macro, 0.661, places=12)
        self.assertAlmostEqual(powerbench.converter_mw(macro, 3.206705), 3.867705, places=9)

    def test_bad_files_fail(self):
        for name in ("power_macro_garbled.txt", "power_macro_twice.txt", "power_missing.txt"):
            with self.assertRaises(powerbench.PowerError, msg=name):
                powerbench.read_macro(CASES / name)
        folder = pathlib.Path(tempfile.mkdtemp())
        for index, body in enumerate(("", "macro_mw\n", "macro_mw -0.5\n", "macro_mw nan\n", "power_mw 0.661\n")):
            (folder / f"{index}.txt").write_text(body)
            with self.assertRaises(powerbench.PowerError, msg=body):
                powerbench.read_macro(folder / f"{index}.txt")


class Sdf(unittest.TestCase):
    def test_entries_icarus_cannot_use_go(self):
        text, largest = powerbench.icarus_sdf((CASES / "power_cells.sdf").read_text())
        for word in ("COND", "INTERCONNECT", "TIMINGCHECK", "VOLTAGE", "TEMPERATURE", "CELLTYPE \"gull_radix_logic\""):
            self.assertNotIn(word, text)
        self.assertEqual(text.count("(IOPATH"), 4)
        self.assertIn("(IOPATH B1 X (0.0800:0.0800:0.0800) (0.1200:0.1210:0.1210))", text)
        self.assertEqual(text.count("("), text.count(")"))
        self.assertAlmostEqual(largest, 0.0415, places=12)

    def test_unclosed_entry_fails(self):
        with self.assertRaises(powerbench.PowerError):
            powerbench.icarus_sdf("(DELAYFILE (CELL (DELAY (ABSOLUTE (COND A == 1'b0 (IOPATH A Y (1:1:1))")


class Dump(unittest.TestCase):
    WINDOWS = {"powerdown": (0.1, 0.3), "calibration": (0.3, 0.4), "conversion": (0.5, 0.7)}

    def changes(self, path):
        return gzip.open(path).read().decode().split("$enddefinitions $end\n")[1].split()

    def test_windows_are_cut_with_their_values(self):
        files = powerbench.split_dump(CASES / "power_dump.vcd", self.WINDOWS, pathlib.Path(tempfile.mkdtemp()))
        self.assertEqual(self.changes(files["powerdown"]),
                         ["#100", "$dumpvars", "1!", "b00", '"', "$end", "#200", "0!", "#300", "1!"])
        self.assertEqual(self.changes(files["calibration"]),
                         ["#300", "$dumpvars", "1!", "b00", '"', "$end", "b01", '"', "#400", "0!"])
        self.assertEqual(self.changes(files["conversion"]),
                         ["#500", "$dumpvars", "1!", "b10", '"', "$end", "#600", "0!", "#700", "1!"])

    def test_windows_that_do_not_match_the_dump_fail(self):
        folder = pathlib.Path(tempfile.mkdtemp())
        for windows in (dict(self.WINDOWS, calibration=(0.3, 0.42)), dict(self.WINDOWS, conversion=(0.45, 0.7))):
            with self.assertRaises(powerbench.PowerError):
                powerbench.split_dump(CASES / "power_dump.vcd", windows, folder)
        text = (CASES / "power_dump.vcd").read_text()
        for broken in (text.replace("1ps", "1ns"), text.replace("$dumpall", "$comment", 1)):
            (folder / "broken.vcd").write_text(broken)
            with self.assertRaises(powerbench.PowerError):
                powerbench.split_dump(folder / "broken.vcd", self.WINDOWS, folder)


class Runs(unittest.TestCase):
    def log(self, codes=100, shift=0):
        lines = ["window powerdown 285.712 10285.632", "solved 45142.496 4529501 4488058", "ready 45213.924",
                 "window calibration 10285.632 45285.352"]
        lines += [f"code {47356.764 + 1000 * index:.3f} {0.3 * (-1) ** index:.6f} "
                  f"{(896 if index % 2 == 0 else 128) + (shift if index == 7 else 0)}" for index in range(codes)]
        lines += ["window conversion 46356.772 146355.972", "end 146355.972 0"]
        return "\n".join(lines) + "\n"

    def test_equal_runs_pass(self):
        rtl = powerbench.parse_run(self.log())
        self.assertEqual(len(rtl["codes"]), 100)
        self.assertEqual(rtl["windows"]["calibration"], (10285.632, 45285.352))
        self.assertEqual(powerbench.check_runs(rtl, powerbench.parse_run(self.log())), [])
        # solved and ready come after the cells' delays in the gate-level run
        later = self.log().replace("solved 45142.496", "solved 45143.426").replace("ready 45213.924", "ready 45214.854")
        self.assertEqual(powerbench.check_runs(rtl, powerbench.parse_run(later)), [])

    def test_differences_fail(self):
        rtl = powerbench.parse_run(self.log())
        for gate in (self.log(shift=1), self.log(codes=99), self.log().replace("ready 45213.924\n", ""),
                     self.log().replace("4529501", "4529502"), self.log().replace("46356.772", "46428.2"),
                     self.log().replace("end 146355.972 0", "fail 1.0 an output is unknown\nend 146355.972 1")):
            self.assertTrue(powerbench.check_runs(rtl, powerbench.parse_run(gate)))
        self.assertTrue(powerbench.check_runs(powerbench.parse_run(self.log().replace(" 896", " 899")), rtl))

    def test_unreadable_log_fails(self):
        for text in (self.log().replace("code 47356.764", "code x"), self.log().replace("end 146355.972 0", "end 1 2"),
                     self.log() + "window conversion 1 2\n"):
            with self.assertRaises(powerbench.PowerError):
                powerbench.parse_run(text)


class Routed(unittest.TestCase):
    def test_missing_results_fail(self):
        with self.assertRaises(powerbench.PowerError):
            powerbench.routed_folder(tempfile.mkdtemp())


if __name__ == "__main__":
    unittest.main()
