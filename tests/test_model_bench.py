import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import bench  # noqa: E402
import carrier_record  # noqa: E402
import chain  # noqa: E402
import runner  # noqa: E402


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.saved = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = str(self.folder)

    def tearDown(self):
        if self.saved is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = self.saved

    def write(self, name, rows):
        (self.folder / name).write_text("".join(" ".join(f"{v:.12e}" for v in row) + "\n" for row in rows))

    def grid_rows(self, value):
        f_lo, f_if, count = bench.F_LO, bench.F_IF, bench.HARMONICS
        rows = [[f_if, value(f_if), 0.0]]
        rows += [[f_if + k * f_lo, value(f_if + k * f_lo), 0.0] for k in range(1, count + 1)]
        rows += [[k * f_lo - f_if, -value(k * f_lo - f_if), 0.0] for k in range(1, count + 1)]
        return rows

    def test_gate_harmonics_known_answer(self):
        # 1 V + 0.5 V at +30 degrees on one gate, 0.25 V at -120 degrees on another, and with
        # each path keyed a current into rf_p and out of rf_n: 100 uA for the I path, 60 uA at
        # 90 degrees for the Q path; the receive-mode run carries no injection
        time = np.arange(0, bench.LO_STOP, 5e-12)
        wt = 2 * math.pi * bench.F_LO * time

        def run(current):
            return np.column_stack([time, 1 + 0.5 * np.cos(wt + math.radians(30)),
                                    1 + 0.25 * np.cos(wt - math.radians(120)), np.ones_like(time),
                                    np.ones_like(time), current, -current, np.zeros_like(time),
                                    np.zeros_like(time)])

        self.write("lo.dat", run(np.zeros_like(time)))
        self.write("lo_i.dat", run(1e-4 * np.cos(wt)))
        self.write("lo_q.dat", run(6e-5 * np.cos(wt + math.pi / 2)))
        gates, injection = bench.lo_parameters()
        first = complex(*gates["li_p"]["harmonics"][0])
        self.assertAlmostEqual(gates["li_p"]["dc"], 1.0, places=4)
        self.assertAlmostEqual(abs(first), 0.5, places=3)
        self.assertAlmostEqual(math.degrees(np.angle(first)), 30, delta=0.2)
        second = complex(*gates["li_n"]["harmonics"][0])
        self.assertAlmostEqual(abs(second), 0.25, places=3)
        self.assertAlmostEqual(math.degrees(np.angle(second)), -120, delta=0.2)
        self.assertAlmostEqual(abs(complex(*gates["li_p"]["harmonics"][1])), 0, places=4)
        self.assertAlmostEqual(injection["i"].real, 1e-4, delta=1e-7)
        self.assertAlmostEqual(injection["i"].imag, 0, delta=1e-7)
        self.assertAlmostEqual(injection["q"].real, 0, delta=1e-7)
        self.assertAlmostEqual(injection["q"].imag, 6e-5, delta=1e-7)

    def test_missing_path_run_fails(self):
        time = np.arange(0, bench.LO_STOP, 5e-12)
        rows = np.column_stack([time] + [np.ones_like(time)] * 8)
        self.write("lo.dat", rows)
        self.write("lo_i.dat", rows)
        with self.assertRaises(bench.BenchError):
            bench.lo_parameters()

    def test_short_lo_run_fails(self):
        time = np.arange(0, 10 / bench.F_LO, 5e-12)
        self.write("lo.dat", np.column_stack([time] + [np.ones_like(time)] * 8))
        with self.assertRaises(bench.BenchError):
            bench.lo_parameters()

    def test_grid_order(self):
        # the IF grid is laid out from k = -K to K, each value at its own frequency
        self.write("grid.dat", self.grid_rows(lambda f: f / 1e6))
        values = bench.on_grid("grid.dat")
        expected = np.abs(bench.model.grid(bench.F_LO, bench.F_IF, bench.HARMONICS)) / 1e6
        signs = np.where(np.arange(-bench.HARMONICS, bench.HARMONICS + 1) < 0, -1, 1)
        self.assertTrue(np.allclose(values.real, signs * expected))

    def test_grid_off_frequency_fails(self):
        rows = self.grid_rows(lambda f: 1.0)
        rows[3][0] += 1e6
        self.write("grid.dat", rows)
        with self.assertRaises(bench.BenchError):
            bench.on_grid("grid.dat")

    def test_missing_and_garbled(self):
        with self.assertRaises(bench.BenchError):
            bench.read_rows("none.dat", 3)
        (self.folder / "bad.dat").write_text("1 2 3\n4 five 6\n")
        with self.assertRaises(bench.BenchError):
            bench.read_rows("bad.dat", 3)
        (self.folder / "short.dat").write_text("1 2 3\n4 5\n")
        with self.assertRaises(bench.BenchError):
            bench.read_rows("short.dat", 3)
        (self.folder / "empty.dat").write_text("\n")
        with self.assertRaises(bench.BenchError):
            bench.read_rows("empty.dat", 3)


class Runner(unittest.TestCase):
    def test_one_runner_on_both_sides(self):
        self.assertIs(chain.BenchError, runner.BenchError)
        self.assertIs(chain.run, runner.run)
        self.assertIs(bench.runner, runner)
        self.assertIs(carrier_record.runner, runner)

    def test_chain_script_without_run_folder_fails(self):
        # run as a script, chain.py imports the model by itself
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        for name in ("blocker", "loopback"):
            with self.subTest(bench=name):
                result = subprocess.run([sys.executable, str(ROOT / "benches" / "chain.py"), name],
                                        capture_output=True, text=True, env=environment, cwd=ROOT)
                self.assertEqual(result.returncode, 1)
                self.assertEqual(result.stdout, "")
                self.assertIn("$SIGNOFF_DIR is not set", result.stderr)
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "chain.py"), "tone"],
                                capture_output=True, text=True, env=environment, cwd=ROOT)
        self.assertEqual(result.returncode, 2)

    def test_pins_takes_only_a_number_of_db(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        script = str(ROOT / "benches" / "chain.py")
        garbled = subprocess.run([sys.executable, script, "pins", "high"], capture_output=True, text=True,
                                 env=environment, cwd=ROOT)
        self.assertEqual(garbled.returncode, 1)
        self.assertIn("not a number of dB", garbled.stderr)
        for argv in (["blocker", "1"], ["pins", "1", "2"]):
            with self.subTest(argv=argv):
                result = subprocess.run([sys.executable, script, *argv], capture_output=True, text=True,
                                        env=environment, cwd=ROOT)
                self.assertEqual(result.returncode, 2)


if __name__ == "__main__":
    unittest.main()
