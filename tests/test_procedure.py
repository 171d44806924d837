import math
import subprocess
import sys
import unittest
from pathlib import Path

import numpy as np

from workspace import Folder

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import procedure  # noqa: E402

SCRIPT = ROOT / "benches" / "procedure.py"
CASES = ROOT / "tests" / "cases"


def keyed(time, amplitude, phase):
    """A keyed path's answer at one output: the 2 MHz square wave with odd harmonics to the 15th,
    scaled to its fundamental."""
    angle = 2 * math.pi * procedure.FIF * time + phase
    return amplitude * sum(np.sin(n * angle) / n for n in range(1, 16, 2))


def write_record(path, windows, rate=procedure.SAMPLE_RATE, length=procedure.RECORD, header="time_ns,bbi_mv,bbq_mv"):
    # windows: (I, Q) fundamentals of the Q-path window, then of the I-path window
    time = np.arange(round(length * rate)) / rate
    second = time >= procedure.WINDOW
    bbi = np.where(second, keyed(time, windows[1][0], 0.3), keyed(time, windows[0][0], 0.3)) + 0.05 + 2e3 * time
    bbq = np.where(second, keyed(time, windows[1][1], 0.3), keyed(time, windows[0][1], 0.3)) - 0.02
    lines = ["# a record written by the test", header]
    lines += [f"{t * 1e9:.0f},{i * 1e3:.3f},{q * 1e3:.3f}" for t, i, q in zip(time, bbi, bbq)]
    Path(path).write_text("\n".join(lines) + "\n")


class ProcedureTest(Folder):
    def test_paths_on_their_axes(self):
        # the Q path lands on Q and the I path on I: each gain is its own window's amplitude
        gain_i, gain_q = 10 ** (25 / 20), 10 ** (22 / 20)
        path = self.folder / "record.csv"
        write_record(path, ((0.0, gain_q * procedure.INJECTION_VINJ_Q), (gain_i * procedure.INJECTION_VINJ_I, 0.0)))
        verdict = procedure.judge(path)
        self.assertAlmostEqual(verdict.gain_i_db, 25, delta=0.05)
        self.assertAlmostEqual(verdict.gain_q_db, 22, delta=0.05)
        self.assertEqual(verdict.failures, [])

    def test_landing_angles_are_solved(self):
        # both paths 30 degrees off their axes, in both senses
        gain = 10 ** (24 / 20)
        for angle in (30, -30):
            with self.subTest(angle=angle):
                a = math.radians(90 + angle)
                b = math.radians(angle)
                path = self.folder / "record.csv"
                write_record(path, ((abs(math.cos(a)) * gain * procedure.INJECTION_VINJ_Q,
                                     abs(math.sin(a)) * gain * procedure.INJECTION_VINJ_Q),
                                    (abs(math.cos(b)) * gain * procedure.INJECTION_VINJ_I,
                                     abs(math.sin(b)) * gain * procedure.INJECTION_VINJ_I)))
                verdict = procedure.judge(path)
                self.assertTrue(verdict.solved)
                self.assertAlmostEqual(verdict.gain_i_db, 24, delta=0.05)
                self.assertAlmostEqual(verdict.gain_q_db, 24, delta=0.05)

    def test_each_limit_in_both_channels(self):
        low = 10 ** ((procedure.GAIN_MIN_DB - 0.5) / 20)
        high = 10 ** ((procedure.GAIN_MAX_DB + 0.5) / 20)
        good = 10 ** (25 / 20)
        for gain_i, gain_q, channel in ((low, good, "I"), (good, low, "Q"), (high, good, "I"), (good, high, "Q")):
            with self.subTest(gain_i=gain_i, gain_q=gain_q):
                path = self.folder / "record.csv"
                write_record(path, ((0.0, gain_q * procedure.INJECTION_VINJ_Q), (gain_i * procedure.INJECTION_VINJ_I, 0.0)))
                failures = procedure.judge(path).failures
                self.assertEqual(len(failures), 1)
                self.assertTrue(failures[0].startswith(f"{channel} channel"))

    def test_garbled_records_fail(self):
        good = ((0.0, 0.03), (0.03, 0.0))
        cases = {"header": dict(header="t,i,q"), "rate": dict(rate=50e6), "short": dict(length=1.5e-6)}
        for name, options in cases.items():
            with self.subTest(case=name):
                path = self.folder / "record.csv"
                write_record(path, good, **options)
                with self.assertRaises(procedure.ProcedureError):
                    procedure.judge(path)
        path = self.folder / "record.csv"
        write_record(path, good)
        path.write_text(path.read_text().replace("0,", "zero,", 1))
        with self.assertRaises(procedure.ProcedureError):
            procedure.judge(path)
        with self.assertRaises(procedure.ProcedureError):
            procedure.judge(self.folder / "missing.csv")


class RecordedCasesTest(unittest.TestCase):
    def judge(self, name):
        result = subprocess.run([sys.executable, str(SCRIPT), "judge", str(CASES / f"loopback_{name}.csv")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 2, result.stderr)
        return result

    def test_good_part_passes(self):
        result = self.judge("good")
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertTrue(result.stdout.rstrip().endswith("PASS"))

    def test_dead_channels_fail(self):
        for name, channel in (("dead_i", "I"), ("dead_q", "Q")):
            with self.subTest(case=name):
                result = self.judge(name)
                self.assertEqual(result.returncode, 1, result.stdout)
                failures = [line for line in result.stdout.splitlines() if line.startswith("FAIL ")]
                self.assertEqual(len(failures), 1, result.stdout)
                self.assertTrue(failures[0].startswith(f"FAIL {channel} channel"), result.stdout)


if __name__ == "__main__":
    unittest.main()
