import contextlib
import io
import pathlib
import tempfile
import unittest

from gullradix import cpu


def run_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


class Cpu(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def test_process_cpu_of_each_run(self):
        run_log(self.folder / "spec" / "convert" / "tt", "Total analysis time (seconds) = 990.5\n"
                "spice_cpu_s=812.25\n")
        run_log(self.folder / "spec" / "convert" / "ff_hot", "spice_cpu_s=600\n")
        run_log(self.folder / "faults" / "bias" / "spec" / "block_bias" / "tt", "spice_cpu_s=30\n")
        runs = cpu.table(self.folder)
        self.assertEqual(runs[("convert", "tt")], 812.25)
        self.assertEqual(runs[("convert", "ff_hot")], 600.0)
        self.assertEqual(runs[("faults/bias/block_bias", "tt")], 30.0)
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            cpu.main([str(self.folder)])
        self.assertIn("simulation: 1442 s, 0.40 core-hours", printed.getvalue())

    def test_flow_is_totalled_apart(self):
        for bench, seconds in (("flow", 900), ("model", 300)):
            folder = self.folder / "spec" / bench / "tt"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(f"cpu_s = {seconds}\n")
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            self.assertEqual(cpu.main([str(self.folder)]), 0)
        self.assertIn("simulation: 300 s", printed.getvalue())
        self.assertIn("flow: 900 s", printed.getvalue())

    def test_missing_figure_is_listed_and_fails(self):
        run_log(self.folder / "spec" / "convert" / "tt", "spice_cpu_s=100\n")
        folder = self.folder / "spec" / "model" / "ss_cold"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("model bench failed\n")
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            self.assertEqual(cpu.main([str(self.folder)]), 1)
        self.assertIn("convert tt 100 s", printed.getvalue())
        self.assertIn("model ss_cold no figure", printed.getvalue())
        self.assertIn("no cpu figure:", printed.getvalue())

    def test_command_bench_cpu(self):
        folder = self.folder / "spec" / "model" / "tt_sample_3"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("enob = 9.5\ncpu_s = 412.5\n")
        self.assertEqual(cpu.table(self.folder)[("model", "tt_sample_3")], 412.5)

    def test_command_bench_without_cpu_fails(self):
        for text in ("enob = 9.5\n", "cpu_s = 1\ncpu_s = 2\n", "cpu_s = fast\n"):
            with self.subTest(text=text):
                folder = pathlib.Path(tempfile.mkdtemp()) / "spec" / "logic" / "tt"
                folder.mkdir(parents=True)
                (folder / "command.log").write_text(text)
                with self.assertRaises(cpu.CpuError):
                    cpu.table(folder.parents[2])

    def test_run_without_cpu_time_fails(self):
        for text in ("ngspice stopped: timestep too small\n", "Total analysis time (seconds) = 12.5\n",
                     "spice_cpu_s unread, the shell runs under bash\n", "spice_cpu_s=3\nspice_cpu_s=4\n",
                     "spice_cpu_s=-2\n"):
            with self.subTest(text=text):
                folder = pathlib.Path(tempfile.mkdtemp())
                run_log(folder / "spec" / "ramp" / "tt", text)
                with self.assertRaises(cpu.CpuError):
                    cpu.table(folder)

    def test_post_cpu_is_added_to_its_deck(self):
        run_log(self.folder / "spec" / "power" / "tt", "spice_cpu_s=390.5\n")
        (self.folder / "spec" / "power" / "tt" / "post.log").write_text("logic_mw = 0.1\ncpu_s = 120\n")
        run_log(self.folder / "spec" / "loop" / "tt", "spice_cpu_s=700\n")
        (self.folder / "spec" / "loop" / "tt" / "post.log").write_text("radix_error_a_pct = 0.001\n")
        runs = cpu.table(self.folder)
        self.assertEqual(runs[("power", "tt")], 510.5)
        self.assertEqual(runs[("loop", "tt")], 700.0)

    def test_post_with_two_or_garbled_cpu_fails(self):
        for text in ("cpu_s = 1\ncpu_s = 2\n", "cpu_s = fast\n"):
            with self.subTest(text=text):
                folder = pathlib.Path(tempfile.mkdtemp())
                run_log(folder / "spec" / "power" / "tt", "spice_cpu_s=3\n")
                (folder / "spec" / "power" / "tt" / "post.log").write_text(text)
                with self.assertRaises(cpu.CpuError):
                    cpu.table(folder)

    def test_blanks_around_the_equals_sign(self):
        run_log(self.folder / "spec" / "late" / "ff_hot", "spice_cpu_s = 403.5\n")
        self.assertEqual(cpu.table(self.folder)[("late", "ff_hot")], 403.5)

    def test_garbled_time_and_empty_folder_fail(self):
        run_log(self.folder / "spec" / "ramp" / "tt", "spice_cpu_s=1.2.3\n")
        with self.assertRaises(cpu.CpuError):
            cpu.table(self.folder)
        with self.assertRaises(cpu.CpuError):
            cpu.table(pathlib.Path(tempfile.mkdtemp()))


if __name__ == "__main__":
    unittest.main()
