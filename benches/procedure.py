#!/usr/bin/env python3
"""The datasheet's loopback procedure, applied to a tester's record of the baseband outputs.

`procedure.py judge RECORD` applies it to one record; `procedure.py cases FOLDER` records a
good part and parts with a dead I and a dead Q channel from the loopback bench at tt.
"""
import math
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from runner import INJECTION_VINJ_I, INJECTION_VINJ_Q  # noqa: E402

# TESTER
SAMPLE_RATE = 100e6
FULL_SCALE = 1.0          # differential, either sign
BITS = 12
FIF = 2e6
WINDOW = 1e-6             # 16 cycles of the 16 MHz clock, two IF periods
HARMONICS = 15
RECORD = 2 * WINDOW

# LIMITS
# 18 dB of conversion gain plus the 1 dB within which each channel's loopback tracks its gain
# (loopback_channel and loopback_lo_tolerance), and about 4 dB above the highest gain at any corner
GAIN_MIN_DB = 19.0
GAIN_MAX_DB = 31.0


class ProcedureError(Exception):
    pass


@dataclass
class Verdict:
    gain_i_db: float
    gain_q_db: float
    solved: bool

    @property
    def failures(self):
        found = []
        for channel, gain in (("I", self.gain_i_db), ("Q", self.gain_q_db)):
            if not GAIN_MIN_DB <= gain <= GAIN_MAX_DB:
                found.append(f"{channel} channel loopback gain {gain:.2f} dB outside {GAIN_MIN_DB:g} to {GAIN_MAX_DB:g} dB")
        return found


def read_record(path):
    """Samples from ready on: time (ns), differential I and Q (mV)."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines()]
    except OSError as error:
        raise ProcedureError(f"{path}: {error.strerror}") from None
    rows = [line.split(",") for line in lines if line and not line.startswith("#")]
    if len(rows) < 2 or rows[0] != ["time_ns", "bbi_mv", "bbq_mv"]:
        raise ProcedureError(f"{path}: the header must be time_ns,bbi_mv,bbq_mv")
    try:
        values = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise ProcedureError(f"{path}: a sample is not a number") from None
    if values.ndim != 2 or values.shape[1] != 3:
        raise ProcedureError(f"{path}: every sample needs three fields")
    time, bbi, bbq = values[:, 0] * 1e-9, values[:, 1] * 1e-3, values[:, 2] * 1e-3
    step = 1 / SAMPLE_RATE
    if time[0] != 0 or np.any(np.abs(np.diff(time) - step) > 1e-3 * step):
        raise ProcedureError(f"{path}: the samples must start at ready and run at {SAMPLE_RATE / 1e6:g} MS/s")
    if time[-1] + step < RECORD * (1 - 1e-9):
        raise ProcedureError(f"{path}: the record holds {(time[-1] + step) * 1e6:.3f} us, {RECORD * 1e6:g} us are needed")
    return time, bbi, bbq


def window_amplitude(time, signal, start):
    """The 2 MHz amplitude from a least-squares fit of DC, slope and the fundamental with its
    harmonics up to the 15th over one window of samples."""
    inside = (time >= start - 1e-12) & (time < start + WINDOW - 1e-12)
    grid = time[inside]
    span = WINDOW
    omega = 2 * math.pi * FIF
    columns = [np.ones(grid.size), (grid - start - span / 2) / span]
    for order in range(1, HARMONICS + 1):
        columns += [np.cos(order * omega * grid), np.sin(order * omega * grid)]
    coefficients, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), signal[inside], rcond=None)
    if rank < len(columns):
        raise ProcedureError(f"the fit of the window at {start * 1e6:g} us lacks samples")
    return math.hypot(coefficients[2], coefficients[3])


def judge(path):
    time, bbi, bbq = read_record(path)
    q_window = (window_amplitude(time, bbi, 0.0), window_amplitude(time, bbq, 0.0))
    i_window = (window_amplitude(time, bbi, WINDOW), window_amplitude(time, bbq, WINDOW))
    (gain_i, gain_q), solved = measure.channel_gains(q_window, i_window, INJECTION_VINJ_Q, INJECTION_VINJ_I)
    floor = 1e-12
    return Verdict(20 * math.log10(max(gain_i, floor)), 20 * math.log10(max(gain_q, floor)), bool(solved))


# TEST CASES
CASES = {"good": None, "dead_i": "tests/faults/ota_i_bias_open.patch", "dead_q": "tests/cases/ota_q_bias_open.patch"}


def digitise(table):
    """The loopback bench's injection run as a tester records it: from the rise of ready, at the
    tester's sample rate and resolution."""
    rises = measure.crossing_times(table.time, table["rdy"], 0.5 * max(table["rdy"]), rising=True)
    if rises.size == 0:
        raise ProcedureError(f"{table.name}: ready never rises")
    time = np.arange(round(RECORD * SAMPLE_RATE)) / SAMPLE_RATE
    if rises[0] + time[-1] > table.time[-1]:
        raise ProcedureError(f"{table.name}: the run ends before the record does")
    lsb = 2 * FULL_SCALE / 2 ** BITS
    columns = [np.round(np.interp(rises[0] + time, table.time, table[name]) / lsb) * lsb for name in ("bbi", "bbq")]
    return time, columns


def record_case(name, patch, folder, commit):
    with tempfile.TemporaryDirectory() as scratch:
        copy = Path(scratch) / "project"
        for part in ("benches", "cells", "model", "signoff", "build/gds", "build/logic"):
            if not (ROOT / part).is_dir():
                raise ProcedureError(f"{ROOT / part} is missing: run make first")
            shutil.copytree(ROOT / part, copy / part)
        if patch:
            subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=copy, check=True, stdout=subprocess.DEVNULL)
        # a dead channel misses the loopback rows, so signoff's exit status is not the run's
        subprocess.run(["signoff", "sim", "signoff/demod.toml", "loopback", "--corner", "tt", "--out", "build/case"],
                       cwd=copy, stdout=subprocess.DEVNULL)
        table = measure.read_table(copy / "build/case/spec/loopback/tt", "lb_inj.dat",
                                   ("bbi", "bbq", "rst", "keyi", "keyq", "rdy"))
        time, (bbi, bbq) = digitise(table)
    lines = [f"# Generated by benches/procedure.py cases from the loopback bench at tt on {commit}"
             + (f" with {patch} applied" if patch else "") + "; do not edit.",
             f"# {SAMPLE_RATE / 1e6:g} MS/s, {BITS} bits over +-{FULL_SCALE:g} V differential, from the rise of ready",
             "time_ns,bbi_mv,bbq_mv"]
    lines += [f"{t * 1e9:.0f},{i * 1e3:.3f},{q * 1e3:.3f}" for t, i, q in zip(time, bbi, bbq)]
    (folder / f"loopback_{name}.csv").write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) == 3 and argv[1] == "judge":
        try:
            verdict = judge(argv[2])
        except ProcedureError as error:
            print(f"procedure.py: {error}", file=sys.stderr)
            return 2
        print(f"gain_i_db = {verdict.gain_i_db:.3f}")
        print(f"gain_q_db = {verdict.gain_q_db:.3f}")
        for failure in verdict.failures:
            print(f"FAIL {failure}")
        print("PASS" if not verdict.failures else "FAIL")
        return 0 if not verdict.failures else 1
    if len(argv) == 3 and argv[1] == "cases":
        folder = Path(argv[2])
        folder.mkdir(parents=True, exist_ok=True)
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        with ThreadPoolExecutor(len(CASES)) as pool:
            list(pool.map(lambda case: record_case(*case, folder, commit), CASES.items()))
        return 0
    print("usage: procedure.py judge RECORD | cases FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
