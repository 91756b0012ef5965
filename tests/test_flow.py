import contextlib
import io
import pathlib
import tempfile
import unittest

from gullradix import flowbench

CASES = pathlib.Path(__file__).parent / "cases"
SLOW = CASES / "flow_slow.txt"
FAST = CASES / "flow_fast.txt"
DRC = CASES / "flow_drc.rpt"
CLEAN = CASES / "flow_drc_clean.rpt"


class Flow(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def edited(self, source, old, new):
        text = source.read_text()
        self.assertIn(old, text)
        path = self.folder / f"{source.stem}.{len(list(self.folder.iterdir()))}.txt"
        path.write_text(text.replace(old, new))
        return path

    def test_known_figures_in_both_orders(self):
        for order in ([SLOW, FAST], [FAST, SLOW]):
            result = flowbench.figures(order, DRC)
            self.assertEqual(result["setup_slack_ns"], 2.5)
            self.assertEqual(result["hold_slack_ns"], -0.04)
            self.assertEqual(result["setup_slack_fast_ns"], 9.75)
            self.assertEqual(result["route_violations"], 2)
            self.assertEqual(result["antenna_violations"], 2)
            self.assertEqual(result["timing_violations"], 4)
            self.assertEqual(result["violations"], 8)
            self.assertEqual(result["control_delay_min_ns"], 0.35)
            self.assertEqual(result["control_delay_max_ns"], 2.9)
            self.assertEqual(result["cells"], 1200)
            self.assertEqual(result["area_um2"], 15000.5)

    def test_worst_from_the_other_corner(self):
        fast = self.edited(FAST, "setup_slack_ns 9.7500", "setup_slack_ns -1.2500")
        fast = self.edited(fast, "control_delay_max_ns pd 1.2000", "control_delay_max_ns pd 3.4000")
        slow = self.edited(SLOW, "hold_slack_ns 0.3100", "hold_slack_ns -0.5000")
        slow = self.edited(slow, "control_delay_min_ns mid 0.9000", "control_delay_min_ns mid 0.2000")
        for order in ([slow, fast], [fast, slow]):
            result = flowbench.figures(order, CLEAN)
            self.assertEqual(result["setup_slack_ns"], -1.25)
            self.assertEqual(result["hold_slack_ns"], -0.5)
            self.assertEqual(result["control_delay_max_ns"], 3.4)
            self.assertEqual(result["control_delay_min_ns"], 0.2)
            self.assertEqual(result["violations"], 6)

    def test_printed_figures(self):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            status = flowbench.main(["--timing", str(SLOW), str(FAST), "--drc", str(CLEAN)])
        self.assertEqual(status, 0)
        self.assertIn("setup_slack_ns = 2.5000\n", printed.getvalue())
        self.assertIn("violations = 6\n", printed.getvalue())

    def test_missing_reports_fail(self):
        with self.assertRaises(flowbench.FlowError):
            flowbench.figures([SLOW, self.folder / "absent.txt"], CLEAN)
        with self.assertRaises(flowbench.FlowError):
            flowbench.figures([SLOW, FAST], self.folder / "absent.rpt")
        with self.assertRaises(flowbench.FlowError):
            flowbench.figures([SLOW], CLEAN)
        with self.assertRaises(flowbench.FlowError):
            flowbench.figures([SLOW, self.edited(SLOW, "corner slow", "corner slow")], CLEAN)
        with self.assertRaises(flowbench.FlowError):
            flowbench.figures([SLOW, self.edited(FAST, "control_delay_min_ns zero 0.5000\n", "")], CLEAN)
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(flowbench.main(["--timing", str(SLOW), "--drc", str(CLEAN)]), 1)

    def test_garbled_reports_fail(self):
        garbled = [
            ("setup_slack_ns 9.7500", "setup_slack_ns 9.75.00"),
            ("setup_slack_ns 9.7500", "setup_slack_ns 1e+30"),
            ("hold_violations 3", "hold_violations -3"),
            ("hold_violations 3", "hold_violations 3\nhold_violations 0"),
            ("control_delay_max_ns mid 0.6000", "control_delay_max_ns middle 0.6000"),
            ("cells 1200", "cells 1201"),
            ("antenna_violations 2", "antenna_violations two"),
            ("corner fast", "Error: sta could not read 6_final.spef\ncorner fast"),
        ]
        for old, new in garbled:
            with self.subTest(new=new), self.assertRaises(flowbench.FlowError):
                flowbench.figures([SLOW, self.edited(FAST, old, new)], CLEAN)
        drc = self.folder / "garbled.rpt"
        drc.write_text("[ERROR DRT-0001] detailed routing stopped\n")
        with self.assertRaises(flowbench.FlowError):
            flowbench.figures([SLOW, FAST], drc)


if __name__ == "__main__":
    unittest.main()
