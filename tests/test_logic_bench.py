import importlib.util
import os
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

from workspace import Folder

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "logic" / "bench.py"
RTL = ROOT / "logic" / "rx_seq.sv"

_spec = importlib.util.spec_from_file_location("bench", SCRIPT)
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def run_script(folder, rtl):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    arguments = [sys.executable, str(SCRIPT), "--rtl", str(rtl)]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, env=environment)


def printed(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


class IcarusFolder(Folder):
    def setUp(self):
        for tool in ("iverilog", "vvp"):
            self.assertIsNotNone(shutil.which(tool), f"{tool} is needed for this test")
        super().setUp()


# PARSING
class FigureTest(unittest.TestCase):
    def test_known_answer_among_other_lines(self):
        text = "cycle 143: ready is 1, model 0\nfailures = 17\ntb_rx_seq.sv:269: $finish called\n"
        self.assertEqual(bench.figure(text, "failures"), 17)

    def test_missing_line(self):
        with self.assertRaises(bench.BenchError):
            bench.figure("reset_unknowns = 0\n", "failures")

    def test_duplicated_line(self):
        with self.assertRaises(bench.BenchError):
            bench.figure("failures = 0\nfailures = 0\n", "failures")

    def test_garbled_lines(self):
        for line in ("failures = ", "failures = x", "failures = -1", "failures = 2.0", "failures=0",
                     "failures = 0 of 12"):
            with self.subTest(line=line), self.assertRaises(bench.BenchError):
                bench.figure(line + "\n", "failures")


# COMPILE AND RUN
class MeasureTest(IcarusFolder):
    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path

    def test_run_that_stops_fails(self):
        text = 'module stops; initial begin $display("failures = 0"); $stop; end endmodule\n'
        source = self.write("stops.sv", text)
        with self.assertRaises(bench.BenchError):
            bench.measure("failures", "stops", [source], self.folder)

    def test_run_without_the_line_fails(self):
        source = self.write("quiet.sv", 'module quiet; initial $display("done"); endmodule\n')
        with self.assertRaises(bench.BenchError):
            bench.measure("failures", "quiet", [source], self.folder)

    def test_failed_compile_prints_no_figure(self):
        rtl = self.write("rx_seq.sv", RTL.read_text().replace("endmodule", ""))
        result = run_script(self.folder, rtl)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("iverilog failed", result.stderr)


# WHOLE BENCH
class BenchTest(IcarusFolder):
    def test_committed_rtl_passes(self):
        result = run_script(self.folder, RTL)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(printed(result), {"failures": "0", "reset_unknowns": "0"})

    def test_key_counter_slip_is_counted(self):
        # The key toggles every 8 cycles instead of 4
        text = RTL.read_text()
        self.assertIn("logic [1:0] key_count;", text)
        rtl = self.folder / "rx_seq.sv"
        rtl.write_text(text.replace("logic [1:0] key_count;", "logic [2:0] key_count;"))
        result = run_script(self.folder, rtl)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = printed(result)
        self.assertGreater(int(figures["failures"]), 0)
        self.assertEqual(figures["reset_unknowns"], "0")
        self.assertRegex(result.stderr, r"key_[iq] is")


if __name__ == "__main__":
    unittest.main()
