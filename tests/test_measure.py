import importlib.util
import math
import os
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

import numpy as np

from workspace import Folder

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(measure)

VDD = 1.8
FIF = 2e6
OMEGA = 2 * math.pi * FIF
RELEASE = 0.5e-6
TAU = 5e-6


# WAVEFORM WRITERS
def time_grid(stop, step, seed=1):
    # Uneven steps, as a transient writes them
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(stop / step) + 10))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_dat(folder, name, time, columns):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    header = " " + "".join(f"{column:<16}" for column in names)
    np.savetxt(Path(folder) / name, data, fmt="% .8e", delimiter=" ", header=header, comments="")


def write_par(folder, name, **values):
    text = "".join(f"{key} = {value}\n" for key, value in values.items())
    (Path(folder) / name).write_text(text)


def reset_wave(time, release=RELEASE):
    # An early short release before the real one, which must be ignored
    corners = [0, 0.1e-6, 0.102e-6, 0.15e-6, 0.152e-6, release - 1e-9, release + 1e-9, time[-1]]
    return np.interp(time, corners, [VDD, VDD, 0, 0, VDD, VDD, 0, 0])


def tone_wave(time, amplitude, phase_deg, step=0.0, slope=0.0):
    after = np.clip(time - RELEASE, 0, None)
    return (
        amplitude * np.cos(OMEGA * time + math.radians(phase_deg))
        + step * np.exp(-after / TAU)
        + slope * after
    )


def plain_fourier(time, signal, start, stop):
    count = round((stop - start) * FIF) * 200
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, time, signal)
    cosine = 2 * np.mean(samples * np.cos(OMEGA * grid))
    sine = 2 * np.mean(samples * np.sin(OMEGA * grid))
    return math.hypot(cosine, sine), math.atan2(-sine, cosine)


def run_script(subcommand, folder, env=None):
    arguments = [sys.executable, str(SCRIPT), subcommand]
    if folder is not None:
        arguments += ["--dir", str(folder)]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, env=env)


# FIT
class FitTest(unittest.TestCase):
    def test_sine_on_decaying_step(self):
        time = time_grid(3.7e-6, 1e-9)
        amplitude, phase = 0.1, 40.0
        signal = tone_wave(time, amplitude, phase, step=0.1)
        start = RELEASE + 0.3e-6

        tone = measure.fit_tone(time, signal, FIF, start, "test")
        self.assertAlmostEqual(20 * math.log10(tone.amplitude / amplitude), 0, delta=0.01)
        self.assertAlmostEqual(math.degrees(tone.phase), phase, delta=0.1)

        # The step's slope leaks into a plain Fourier sum as a 2% vector error
        fourier_amplitude, fourier_phase = plain_fourier(time, signal, tone.start, tone.stop)
        expected = amplitude * np.exp(1j * math.radians(phase))
        fourier_error = abs(fourier_amplitude * np.exp(1j * fourier_phase) - expected) / amplitude
        fit_error = abs(tone.amplitude * np.exp(1j * tone.phase) - expected) / amplitude
        self.assertGreater(fourier_error, 0.01)
        self.assertLess(fit_error, 0.001)
        self.assertGreater(abs(20 * math.log10(fourier_amplitude / amplitude)), 0.1)

    def test_window_is_whole_periods_after_release(self):
        time = time_grid(3.7e-6, 1e-9)
        tone = measure.fit_tone(time, tone_wave(time, 0.1, 0), FIF, 0.8e-6, "test")
        self.assertAlmostEqual(tone.start, 0.8e-6)
        self.assertAlmostEqual((tone.stop - tone.start) * 1e6, 2.5)


# TONE
class ToneTest(Folder):
    def write_tone(self, amplitude_i, amplitude_q, phase_i, phase_q=0.0, rst_name="rst"):
        time = time_grid(3.7e-6, 1e-9)
        columns = {
            "bbi": tone_wave(time, amplitude_i, phase_i, step=0.05),
            "bbq": tone_wave(time, amplitude_q, phase_q, step=-0.04),
            rst_name: reset_wave(time),
        }
        write_dat(self.folder, "tone.dat", time, columns)
        write_par(self.folder, "tone.par", vav=3.16e-3, fif=FIF, vdd=VDD)

    def test_phase_error_both_signs(self):
        for error in (3.0, -3.0):
            with self.subTest(error=error):
                self.write_tone(0.05, 0.05, 90 + error + 20, 20)
                figures = measure.measure_tone(self.folder)
                self.assertAlmostEqual(figures["phase_error_deg"], error, delta=0.1)

    def test_factor_of_two_in_amplitude(self):
        self.write_tone(0.1, 0.05, 90)
        figures = measure.measure_tone(self.folder)
        self.assertAlmostEqual(figures["gain_i_db"], 20 * math.log10(0.1 / 3.16e-3), delta=0.01)
        self.assertAlmostEqual(figures["gain_i_db"] - figures["gain_q_db"], 6.02, delta=0.01)
        # one IF period from 0.3 us after the release
        self.assertAlmostEqual(figures["window_us"], 0.5)

    def test_swapped_channels_read_180_off(self):
        self.write_tone(0.05, 0.05, -90)
        figures = measure.measure_tone(self.folder)
        self.assertAlmostEqual(abs(figures["phase_error_deg"]), 180, delta=0.1)

    def test_gain_min_takes_weaker_channel_in_both_orders(self):
        for weaker, amplitudes in (("gain_i_db", (0.04, 0.05)), ("gain_q_db", (0.05, 0.04))):
            with self.subTest(weaker=weaker):
                self.write_tone(*amplitudes, 90)
                figures = measure.measure_tone(self.folder)
                self.assertEqual(figures["gain_min_db"], figures[weaker])
                self.assertAlmostEqual(figures["gain_min_db"], 20 * math.log10(0.04 / 3.16e-3), delta=0.01)

    def test_node_column_name(self):
        self.write_tone(0.05, 0.05, 90, rst_name="v(rst)")
        self.assertAlmostEqual(measure.measure_tone(self.folder)["phase_error_deg"], 0, delta=0.1)

    def test_ngspice_wrdata_output(self):
        # Two dividers: I leads Q by 93 degrees, 0.1 V over vav of 0.01 V
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is needed for this test")
        run = subprocess.run(
            ["ngspice", "-b", str(CASES / "tone_divider.sp")], cwd=self.folder, capture_output=True, text=True
        )
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        header = (self.folder / "tone.dat").read_text().splitlines()[0].split()
        self.assertEqual(header, ["time", "bbi", "bbq", "rst"])

        result = run_script("tone", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["gain_i_db"]), 20, delta=0.01)
        self.assertAlmostEqual(float(figures["gain_q_db"]), 20, delta=0.01)
        self.assertAlmostEqual(float(figures["phase_error_deg"]), 3, delta=0.05)


# QUADRATURE COMPONENTS
def phasor(amplitude, degrees):
    return amplitude * np.exp(1j * math.radians(degrees))


class QuadratureTest(unittest.TestCase):
    def test_ideal_pair(self):
        wanted, image = measure.quadrature_components(phasor(0.3, 40), phasor(0.3, -50))
        self.assertAlmostEqual(wanted, 0.3, places=12)
        self.assertLess(image, 1e-12)

    def test_flipped_q_swaps_wanted_and_image(self):
        wanted, image = measure.quadrature_components(phasor(0.3, 40), -phasor(0.3, -50))
        self.assertLess(wanted, 1e-12)
        self.assertAlmostEqual(image, 0.3, places=12)

    def test_unequal_channels_in_both_orders(self):
        # A and A/2 in quadrature: 3A/4 wanted, A/4 image, whichever channel is the weaker
        for amplitude_i, amplitude_q in ((0.2, 0.1), (0.1, 0.2)):
            with self.subTest(i=amplitude_i, q=amplitude_q):
                wanted, image = measure.quadrature_components(phasor(amplitude_i, 10), phasor(amplitude_q, -80))
                self.assertAlmostEqual(wanted, 0.15, places=12)
                self.assertAlmostEqual(image, 0.05, places=12)

    def test_phase_error_of_either_sign(self):
        # Q 80 or 100 degrees behind I: cos 5 deg of A wanted, sin 5 deg of A image
        for lag in (80, 100):
            with self.subTest(lag=lag):
                wanted, image = measure.quadrature_components(phasor(1.0, 0), phasor(1.0, -lag))
                self.assertAlmostEqual(wanted, math.cos(math.radians(5)), places=12)
                self.assertAlmostEqual(image, math.sin(math.radians(5)), places=12)

    def test_gains_over_vav(self):
        # A over vav of A/10 is 20 dB; half of it is 6.02 dB lower
        wanted, image = measure.quadrature_db(0.2 + 0j, 0.1 * -1j, 0.02, "test")
        self.assertAlmostEqual(wanted, 20 * math.log10(7.5), places=9)
        self.assertAlmostEqual(image, 20 * math.log10(2.5), places=9)
        full, _ = measure.quadrature_db(0.2 + 0j, 0.2 * -1j, 0.02, "test")
        half, _ = measure.quadrature_db(0.1 + 0j, 0.1 * -1j, 0.02, "test")
        self.assertAlmostEqual(full, 20, places=9)
        self.assertAlmostEqual(full - half, 20 * math.log10(2), places=9)

    def test_image_of_exactly_zero_is_held_at_the_floor(self):
        self.assertEqual(measure.quadrature_components(1 + 0j, -1j)[1], 0)
        wanted, image = measure.quadrature_db(1 + 0j, -1j, 0.01, "test")
        self.assertAlmostEqual(wanted, 40, places=9)
        self.assertEqual(image, measure.IMAGE_FLOOR_DB)
        _, tiny = measure.quadrature_db(1 + 0j, -1j * (1 + 1e-15), 0.01, "test")
        self.assertEqual(tiny, measure.IMAGE_FLOOR_DB)

    def test_no_wanted_component_fails(self):
        for phasor_i, phasor_q in ((0j, 0j), (1 + 0j, 1j)):
            with self.subTest(i=phasor_i, q=phasor_q), self.assertRaises(measure.MeasureError):
                measure.quadrature_db(phasor_i, phasor_q, 0.01, "test")


# BLOCKER
FLO = 50e6
SLOPE_MAX = 5e4
BLOCKER_GAIN = 0.05


class BlockerTest(Folder):
    offset = 45.0

    def write_blocker(self, drops, ripples=None, drift=None, slope=0.0, swings=None, low=None, flipped=()):
        # drops: dB per run for (I, Q); drift: (run, column, start of full gain); swings: peak of
        # li_p about 1 V per run; low: (run, terminal) held at 0.15 V instead of 0.45 V; flipped:
        # runs whose Q leads I by 90 degrees
        ripples = ripples or {}
        swings = swings or {}
        time = time_grid(3.0e-6, 0.4e-9)
        after = np.clip(time - RELEASE, 0, None)
        lo = 2 * math.pi * FLO * time
        for run in ("ref", "i5", "q5", "w5", "i0", "q0"):
            drop_i, drop_q = drops.get(run, (0.0, 0.0))
            scale_i, scale_q = 10 ** (-drop_i / 20), 10 ** (-drop_q / 20)
            vblo = np.full_like(time, 1.2)
            vcm = np.full_like(time, 0.9)
            if drift and drift[0] == run:
                settling = 0.01 * np.exp(-after / 0.3e-6)
                if drift[1] == "vblo":
                    vblo += settling
                else:
                    vcm -= settling
                compressed = time < drift[2]
                scale_i = np.where(compressed, 0.5, scale_i)
                scale_q = np.where(compressed, 0.5, scale_q)
            if run in flipped:
                scale_q = -scale_q
            ripple = ripples.get(run, 0.0)
            columns = {
                "bbi": tone_wave(time, BLOCKER_GAIN, 30) * scale_i + 0.02 * np.exp(-after / TAU),
                "bbq": tone_wave(time, BLOCKER_GAIN, -60) * scale_q + (slope * after if run == "i5" else 0),
                "rst": reset_wave(time),
                "vblo": vblo,
                "vcm": vcm,
                "sumi": 0.6 + 0.004 * np.cos(OMEGA * time) + ripple * np.cos(4 * math.pi * FLO * time),
                "sumq": 0.6 + 0.5 * ripple * np.cos(4 * math.pi * FLO * time + 1),
                "lip": 1.0 + swings.get(run, 0.5) * np.cos(lo),
                "lin": 1.0 - 0.5 * np.cos(lo),
                "lqp": 1.0 - 0.5 * np.sin(lo),
                "lqn": 1.0 + 0.5 * np.sin(lo),
            }
            for terminal in ("rfp", "rfn", "mip", "min", "mqp", "mqn"):
                columns[terminal] = np.full_like(time, 0.15 if low == (run, terminal) else 0.45)
            write_dat(self.folder, f"blk_{run}.dat", time, columns)
        write_par(self.folder, "blocker.par", vav=3.16e-3, fif=FIF, flo=FLO, vdd=VDD, slope_max=SLOPE_MAX,
                  w5_offset_deg=self.offset)

    def test_worst_drop_in_both_orders(self):
        cases = (
            ({"i5": (0.8, 0.2), "q5": (0.1, 0.3), "i0": (1.5, 0.4), "q0": (0.6, 1.2)}, 0.8, 1.5),
            ({"i5": (0.3, 0.1), "q5": (0.2, 0.8), "i0": (1.1, 0.4), "q0": (0.6, 1.9)}, 0.8, 1.9),
            ({"i5": (0.3, 0.1), "q5": (0.2, 0.4), "w5": (0.1, 0.9), "q0": (0.6, 1.9)}, 0.9, 1.9),
            ({"i5": (0.3, 0.95), "q5": (0.2, 0.4), "w5": (0.1, 0.9), "q0": (0.6, 1.9)}, 0.95, 1.9),
        )
        for drops, worst, worst_0dbm in cases:
            with self.subTest(drops=drops):
                self.write_blocker(drops)
                figures = measure.measure_blocker(self.folder)
                for run, pair in drops.items():
                    self.assertAlmostEqual(figures[f"drop_{run}_db"], max(pair), delta=0.005)
                self.assertAlmostEqual(figures["drop_db"], worst, delta=0.005)
                self.assertAlmostEqual(figures["drop_0dbm_db"], worst_0dbm, delta=0.005)
                self.assertAlmostEqual(figures["gain_ref_i_db"], 20 * math.log10(BLOCKER_GAIN / 3.16e-3), delta=0.01)
                self.assertEqual(figures["slope_max"], SLOPE_MAX)
                # with I and Q in quadrature the wanted component is the mean of their amplitudes
                wanted = max(-20 * math.log10((10 ** (-drops.get(run, (0, 0))[0] / 20)
                                               + 10 ** (-drops.get(run, (0, 0))[1] / 20)) / 2)
                             for run in ("i5", "q5", "w5"))
                self.assertAlmostEqual(figures["wanted_drop_db"], wanted, delta=0.005)

    def test_wanted_and_image_of_each_run(self):
        # the reference is an ideal pair; q5 at half amplitude in both channels, i5 with I alone
        # halved (3/4 wanted and 1/4 image), w5 with Q's sign flipped (all image)
        self.write_blocker({"q5": (6.0206, 6.0206), "i5": (6.0206, 0.0)}, flipped=("w5",))
        figures = measure.measure_blocker(self.folder)
        full = 20 * math.log10(BLOCKER_GAIN / 3.16e-3)
        for run in ("ref", "q0", "i0"):
            self.assertAlmostEqual(figures[f"wanted_{run}_db"], full, delta=0.01)
            self.assertLess(figures[f"image_{run}_db"], full - 60)
        self.assertAlmostEqual(figures["wanted_q5_db"], full - 6.02, delta=0.01)
        self.assertLess(figures["image_q5_db"], full - 60)
        self.assertAlmostEqual(figures["wanted_i5_db"], full + 20 * math.log10(0.75), delta=0.01)
        self.assertAlmostEqual(figures["image_i5_db"], full + 20 * math.log10(0.25), delta=0.01)
        self.assertLess(figures["wanted_w5_db"], full - 60)
        self.assertAlmostEqual(figures["image_w5_db"], full, delta=0.01)
        self.assertGreater(figures["wanted_drop_db"], 60)
        self.assertAlmostEqual(figures["drop_w5_db"], 0, delta=0.01)

    def test_wanted_drop_in_both_orders(self):
        # the worse of two -5 dBm runs, first or last; a 0 dBm run does not count
        for drops in ({"i5": (6.0206, 6.0206), "w5": (0.0, 3.0)}, {"i5": (0.0, 3.0), "w5": (6.0206, 6.0206)}):
            with self.subTest(drops=drops):
                self.write_blocker(dict(drops, q0=(12.0, 12.0)))
                figures = measure.measure_blocker(self.folder)
                self.assertAlmostEqual(figures["wanted_drop_db"], 6.02, delta=0.01)
                self.assertAlmostEqual(figures["wanted_q0_db"], figures["wanted_ref_db"] - 12, delta=0.01)

    def test_gate_over_channel(self):
        # li_p peaks at 1 V plus its swing over terminals at 0.45 V; worst run in both orders
        for swings, worst in (({"i5": 0.9, "w5": 0.7}, 1.45), ({"i5": 0.7, "w5": 0.9}, 1.45),
                              ({"q5": 0.8}, 1.35)):
            with self.subTest(swings=swings):
                self.write_blocker({}, swings=swings)
                figures = measure.measure_blocker(self.folder)
                self.assertAlmostEqual(figures["gate_over_channel_v"], worst, delta=0.002)

    def test_gate_over_the_lower_terminal(self):
        # a mix node at 0.15 V lies under a gate that peaks at 1.5 V; a 0 dBm run does not count
        self.write_blocker({}, low=("w5", "mqn"))
        self.assertAlmostEqual(measure.measure_blocker(self.folder)["gate_over_channel_v"], 1.35, delta=0.002)
        self.write_blocker({}, low=("i0", "rfp"))
        self.assertAlmostEqual(measure.measure_blocker(self.folder)["gate_over_channel_v"], 1.05, delta=0.002)

    def test_missing_gate_column_fails(self):
        self.write_blocker({})
        path = self.folder / "blk_w5.dat"
        lines = path.read_text().splitlines()
        header = lines[0].split()
        drop = header.index("lqn")
        rows = [" ".join(field for index, field in enumerate(line.split()) if index != drop) for line in lines]
        path.write_text("\n".join(rows) + "\n")
        with self.assertRaises(measure.MeasureError):
            measure.measure_blocker(self.folder)

    def test_every_carrier_run_needs_its_file(self):
        # no run stands for another, the model's worst phase off the alignments included
        for run in ("ref", "i5", "q5", "w5", "i0", "q0"):
            with self.subTest(run=run):
                self.write_blocker({})
                (self.folder / f"blk_{run}.dat").unlink()
                with self.assertRaises(measure.MeasureError):
                    measure.measure_blocker(self.folder)
        result = run_script("blocker", self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("blk_q0.dat", result.stderr)

    def test_w5_offset_between_the_alignments(self):
        for offset in (22.5, 157.5):
            with self.subTest(offset=offset):
                self.offset = offset
                self.write_blocker({})
                self.assertEqual(measure.measure_blocker(self.folder)["w5_offset_deg"], offset)
        for offset in (0.0, 90.0, 180.0, 200.0, -22.5):
            with self.subTest(offset=offset):
                self.offset = offset
                self.write_blocker({})
                with self.assertRaises(measure.MeasureError):
                    measure.measure_blocker(self.folder)

    def test_ripple_of_each_carrier_level(self):
        self.write_blocker({}, ripples={"i5": 0.005, "q5": 0.008, "i0": 0.03, "q0": 0.02})
        figures = measure.measure_blocker(self.folder)
        self.assertAlmostEqual(figures["ripple_mv"], 8, delta=0.15)
        self.assertAlmostEqual(figures["ripple_0dbm_mv"], 30, delta=0.5)
        for ripples in ({"i5": 0.005, "w5": 0.012}, {"i5": 0.012, "w5": 0.005}):
            with self.subTest(ripples=ripples):
                self.write_blocker({}, ripples=ripples)
                self.assertAlmostEqual(measure.measure_blocker(self.folder)["ripple_mv"], 12, delta=0.2)

    def test_window_waits_for_bias_settling(self):
        # Within 1 mV at 0.5 + 0.3 ln(10) us; the gain is halved until 1.15 us
        for column in ("vblo", "vcm"):
            with self.subTest(column=column):
                self.write_blocker({}, drift=("i5", column, 1.15e-6))
                figures = measure.measure_blocker(self.folder)
                self.assertAlmostEqual(figures["settle_us"], 0.5 + 0.3 * math.log(10), delta=0.005)
                self.assertAlmostEqual(figures["drop_i5_db"], 0, delta=0.01)

                table = measure.read_table(self.folder, "blk_i5.dat", measure.BLOCKER_COLUMNS)
                params = measure.read_params(self.folder, "blocker.par", ("vav", "fif", "flo", "vdd", "slope_max"))
                start = measure.blocker_run(table, params, carrier=True).start
                self.assertAlmostEqual(start * 1e6, figures["settle_us"])

    def test_slope_above_bound_fails(self):
        self.write_blocker({}, slope=0.5 * SLOPE_MAX)
        self.assertEqual(run_script("blocker", self.folder).returncode, 0)

        self.write_blocker({}, slope=2 * SLOPE_MAX)
        result = run_script("blocker", self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("slope", result.stderr)


# LOOPBACK
CYCLE = 62.5e-9
SETTLE = 0.2e-6
FIRST_Q = 56


def path_of(time):
    """1 where rx_seq keys the I path: the Q path runs from the settle start through cycle 55,
    then the paths alternate every 16 cycles."""
    cycles = np.floor((time - SETTLE) / CYCLE)
    return (cycles >= FIRST_Q) & (((cycles - FIRST_Q) // 16) % 2 == 0)


def key_waves(time):
    """key_i and key_q of rx_seq: the 2 MHz key wave, routed to the keyed path."""
    cycles = np.floor((time - SETTLE) / CYCLE)
    wave = (cycles >= 0) & (cycles % 8 < 4)
    on_i = path_of(time)
    return (wave & on_i) * VDD, (wave & ~on_i) * VDD


def keyed_output(time, on, fundamental):
    """The baseband's answer to a keyed path: the key's square wave, centred, with odd harmonics
    up to the 15th as the baseband's band leaves them, scaled to a given fundamental."""
    phase = OMEGA * (time - SETTLE)
    wave = sum(np.sin(n * phase) / n for n in range(1, 16, 2))
    return fundamental * wave * on


class LoopbackTest(Folder):
    def write_loopback(self, gain, vinj, angles=(90, 0), scales=(1.0, 1.0), drop_column=None):
        # angles: landing angle of the Q path and of the I path from the I axis; scales: loopback
        # amplitude of the I and Q channel against their external gain
        time = time_grid(4.8e-6, 1e-9)
        release = SETTLE + 24 * CYCLE
        reset = np.interp(time, [0, release - 1e-9, release + 1e-9, time[-1]], [VDD, VDD, 0, 0])
        write_dat(self.folder, "lb_ext.dat", time, {
            "bbi": tone_wave(time, gain * 0.01, 0, step=0.03),
            "bbq": tone_wave(time, gain * 0.01, -90, step=0.03),
            "rst": reset,
        })

        key_i, key_q = key_waves(time)
        on_i = path_of(time)
        columns = {"bbi": 0.02 + 0 * time, "bbq": -0.01 + 0 * time, "rst": reset, "keyi": key_i, "keyq": key_q}
        for on, angle in ((~on_i, angles[0]), (on_i, angles[1])):
            keyed = keyed_output(time, on, gain * vinj)
            columns["bbi"] = columns["bbi"] + keyed * math.cos(math.radians(angle)) * scales[0]
            columns["bbq"] = columns["bbq"] + keyed * math.sin(math.radians(angle)) * scales[1]
        if drop_column:
            del columns[drop_column]
        write_dat(self.folder, "lb_inj.dat", time, columns)
        write_par(self.folder, "loopback.par", vav=0.01, vinj_i=vinj, vinj_q=vinj, fif=FIF, vdd=VDD)

    def test_paths_on_their_axes_read_no_error(self):
        self.write_loopback(10, 0.003)
        figures = measure.measure_loopback(self.folder)
        self.assertAlmostEqual(figures["gain_ext_db"], 20, delta=0.01)
        for name in ("error_db", "error_i_db", "error_q_db", "channel_error_db"):
            self.assertAlmostEqual(figures[name], 0, delta=0.01, msg=name)
        self.assertAlmostEqual(figures["q_path_angle_deg"], 90, delta=0.1)
        self.assertAlmostEqual(figures["i_path_angle_deg"], 0, delta=0.1)

    def test_landing_angles_do_not_move_the_channels(self):
        # paths 11 and 20 degrees off their axes; the I window alone would read 0.52 dB low
        for angles in ((101, 19.6), (79, -19.6), (95, 10)):
            with self.subTest(angles=angles):
                self.write_loopback(10, 0.003, angles=angles)
                figures = measure.measure_loopback(self.folder)
                self.assertEqual(figures["channels_solved"], 1)
                self.assertAlmostEqual(figures["error_i_db"], 0, delta=0.01)
                self.assertAlmostEqual(figures["error_q_db"], 0, delta=0.01)
                self.assertAlmostEqual(figures["error_db"], 0, delta=0.01)
                self.assertAlmostEqual(figures["i_path_angle_deg"], abs(angles[1]), delta=0.1)

    def test_each_channel_against_its_own_gain(self):
        # I 0.6 dB low and Q 0.4 dB high, then I 0.3 dB high and Q 0.8 dB low, then I at half gain
        for scales, worst in (((10 ** (-0.6 / 20), 10 ** (0.4 / 20)), -0.6),
                              ((10 ** (0.3 / 20), 10 ** (-0.8 / 20)), -0.8),
                              ((0.5, 1.0), 20 * math.log10(0.5))):
            with self.subTest(scales=scales):
                self.write_loopback(10, 0.003, angles=(97, 12), scales=scales)
                figures = measure.measure_loopback(self.folder)
                self.assertAlmostEqual(figures["error_i_db"], 20 * math.log10(scales[0]), delta=0.01)
                self.assertAlmostEqual(figures["error_q_db"], 20 * math.log10(scales[1]), delta=0.01)
                self.assertAlmostEqual(figures["channel_error_db"], worst, delta=0.01)

    def test_dead_channel_is_caught(self):
        for scales, name in (((1e-3, 1.0), "error_i_db"), ((1.0, 1e-3), "error_q_db")):
            with self.subTest(dead=name):
                self.write_loopback(10, 0.003, scales=scales)
                figures = measure.measure_loopback(self.folder)
                self.assertLess(figures[name], -40)
                self.assertEqual(figures["channel_error_db"], figures[name])
                self.assertLess(figures["channel_gain_min_db"], -30)

    def test_weaker_channel_gain(self):
        # loopback gains of 20 dB less 2 dB on one channel and 1 dB on the other, in both orders
        for scales in ((10 ** (-2 / 20), 10 ** (-1 / 20)), (10 ** (-1 / 20), 10 ** (-2 / 20))):
            with self.subTest(scales=scales):
                self.write_loopback(10, 0.003, angles=(95, 12), scales=scales)
                self.assertAlmostEqual(measure.measure_loopback(self.folder)["channel_gain_min_db"], 18, delta=0.01)

    def test_dead_channel_with_its_external_gain(self):
        # a channel dead in both runs tracks its own external gain, so only the gain catches it
        self.write_loopback(10, 0.003, scales=(1.0, 1.0))
        table = measure.read_table(self.folder, "lb_ext.dat", ("bbi", "bbq", "rst"))
        columns = dict(table.columns)
        columns["bbi"] = columns["bbi"] * 1e-3
        write_dat(self.folder, "lb_ext.dat", table.time, columns)
        table = measure.read_table(self.folder, "lb_inj.dat", ("bbi", "bbq", "rst", "keyi", "keyq"))
        columns = dict(table.columns)
        columns["bbi"] = 0.02 + (columns["bbi"] - 0.02) * 1e-3
        write_dat(self.folder, "lb_inj.dat", table.time, columns)
        figures = measure.measure_loopback(self.folder)
        self.assertAlmostEqual(figures["error_i_db"], 0, delta=0.1)
        self.assertLess(figures["channel_gain_min_db"], -30)

    def test_missing_key_fails(self):
        for column in ("keyi", "keyq"):
            with self.subTest(column=column):
                self.write_loopback(10, 0.003, drop_column=column)
                with self.assertRaises(measure.MeasureError):
                    measure.measure_loopback(self.folder)

    def test_key_never_keyed_fails(self):
        self.write_loopback(10, 0.003)
        table = measure.read_table(self.folder, "lb_inj.dat", ("bbi", "bbq", "rst", "keyi", "keyq"))
        columns = dict(table.columns)
        columns["keyi"] = np.zeros_like(table.time)
        write_dat(self.folder, "lb_inj.dat", table.time, columns)
        with self.assertRaises(measure.MeasureError):
            measure.measure_loopback(self.folder)


# LO TOLERANCE
class LoToleranceTest(Folder):
    STEP_EXT = 2.55e-6
    STEP_INJ = 4.7006e-6

    def write_lo_tolerance(self, external, loopback, step_inj=STEP_INJ):
        # external: gain of (I, Q) with the LO low and high; loopback: the same for the injection,
        # each path landing on its own axis
        time = time_grid(3.6e-6, 1e-9)
        release = SETTLE + 24 * CYCLE
        reset = np.interp(time, [0, release - 1e-9, release + 1e-9, time[-1]], [VDD, VDD, 0, 0])
        high = time > self.STEP_EXT
        write_dat(self.folder, "lt_ext.dat", time, {
            "bbi": tone_wave(time, 0.01, 0) * np.where(high, external["high"][0], external["low"][0]),
            "bbq": tone_wave(time, 0.01, -90) * np.where(high, external["high"][1], external["low"][1]),
            "rst": reset,
        })

        time = time_grid(6.8e-6, 1e-9)
        reset = np.interp(time, [0, release - 1e-9, release + 1e-9, time[-1]], [VDD, VDD, 0, 0])
        high = time > step_inj
        key_i, key_q = key_waves(time)
        on_i = path_of(time)
        gain_i = np.where(high, loopback["high"][0], loopback["low"][0])
        gain_q = np.where(high, loopback["high"][1], loopback["low"][1])
        write_dat(self.folder, "lt_inj.dat", time, {
            "bbi": 0.02 + keyed_output(time, on_i, 0.003) * gain_i,
            "bbq": -0.01 + keyed_output(time, ~on_i, 0.003) * gain_q,
            "rst": reset, "keyi": key_i, "keyq": key_q,
        })
        write_par(self.folder, "lo_tolerance.par", vav=0.01, vinj_i=0.003, vinj_q=0.003, fif=FIF, vdd=VDD,
                  t_step_ext=self.STEP_EXT, t_step_inj=step_inj)

    def test_each_channel_at_each_level(self):
        # the chain's gain falls 2 dB as the LO rises; errors in both orders and both signs
        external = {"low": (10.0, 10.0), "high": (8.0, 8.0)}
        up, down = 10 ** (0.5 / 20), 10 ** (-0.8 / 20)
        for loopback, worst in (({"low": (10 * up, 10.0), "high": (8.0, 8 * down)}, -0.8),
                                ({"low": (10 * down, 10.0), "high": (8.0, 8 * up)}, -0.8),
                                ({"low": (10.0, 10 * 10 ** (0.9 / 20)), "high": (8 * 10 ** (-0.3 / 20), 8.0)}, 0.9)):
            with self.subTest(loopback=loopback):
                self.write_lo_tolerance(external, loopback)
                figures = measure.measure_lo_tolerance(self.folder)
                self.assertAlmostEqual(figures["gain_i_low_db"], 20, delta=0.01)
                self.assertAlmostEqual(figures["gain_q_high_db"], 20 * math.log10(8), delta=0.01)
                for level in ("low", "high"):
                    for index, channel in enumerate("iq"):
                        expected = 20 * math.log10(loopback[level][index] / external[level][index])
                        # the key edges sit up to a grid step off the cycle, which a one-period
                        # window feels at about 0.015 dB
                        self.assertAlmostEqual(figures[f"error_{channel}_{level}_db"], expected, delta=0.025)
                self.assertAlmostEqual(figures["channel_error_db"], worst, delta=0.025)

    def test_step_inside_the_first_pair_fails(self):
        self.write_lo_tolerance({"low": (10.0, 10.0), "high": (8.0, 8.0)},
                                {"low": (10.0, 10.0), "high": (8.0, 8.0)}, step_inj=4.4e-6)
        with self.assertRaises(measure.MeasureError):
            measure.measure_lo_tolerance(self.folder)

    def test_missing_run_fails(self):
        for name in ("lt_ext.dat", "lt_inj.dat", "lo_tolerance.par"):
            with self.subTest(name=name):
                self.write_lo_tolerance({"low": (10.0, 10.0), "high": (8.0, 8.0)},
                                        {"low": (10.0, 10.0), "high": (8.0, 8.0)})
                (self.folder / name).unlink()
                result = run_script("lo_tolerance", self.folder)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")


# WAKE-UP
class WakeupTest(Folder):
    def write_wakeup(self, tau_i, tau_q, tau_vb=0.1e-6, tau_cm=0.1e-6):
        time = time_grid(6e-6, 2e-9)
        edge = 1e-6
        after = np.clip(time - edge, 0, None)
        idd = np.where(time < 0.45e-6, 5e-6, 0.35e-6)
        idd = np.where(time > edge, 0.35e-6 + (1.2e-3 - 0.35e-6) * (1 - np.exp(-after / 0.2e-6)), idd)
        columns = {
            "cmi": 0.6 * (1 - np.exp(-after / tau_i)),
            "cmq": 0.6 * (1 - np.exp(-after / tau_q)),
            "idd": idd,
            "en": np.interp(time, [0, edge - 1e-9, edge + 1e-9, 6e-6], [0, 0, VDD, VDD]),
            "vblo": 1.0 * (1 - np.exp(-after / tau_vb)),
            "vcm": 0.5 * (1 - np.exp(-after / tau_cm)),
        }
        write_dat(self.folder, "wake.dat", time, columns)
        write_par(self.folder, "wakeup.par", vdd=VDD)

    def test_known_settling_in_both_orders(self):
        # 0.6 V exponential within 10 mV after tau ln(60)
        for tau_i, tau_q in ((0.3e-6, 0.5e-6), (0.5e-6, 0.3e-6)):
            with self.subTest(tau_i=tau_i, tau_q=tau_q):
                self.write_wakeup(tau_i, tau_q)
                figures = measure.measure_wakeup(self.folder)
                self.assertAlmostEqual(figures["wake_us"], 0.5 * math.log(60), delta=0.005)

    def test_bias_settling_in_both_orders(self):
        # 1 V within 1 mV after tau ln(1000), 0.5 V after tau ln(500); the slower line counts
        for tau_vb, tau_cm, expected in ((0.2e-6, 0.1e-6, 0.2 * math.log(1000)),
                                         (0.1e-6, 0.3e-6, 0.3 * math.log(500))):
            with self.subTest(tau_vb=tau_vb, tau_cm=tau_cm):
                self.write_wakeup(0.3e-6, 0.3e-6, tau_vb, tau_cm)
                figures = measure.measure_wakeup(self.folder)
                self.assertAlmostEqual(figures["bias_us"], expected, delta=0.005)

    def test_supply_currents(self):
        self.write_wakeup(0.3e-6, 0.3e-6)
        figures = measure.measure_wakeup(self.folder)
        self.assertAlmostEqual(figures["idd_ma"], 1.2, delta=0.001)
        self.assertAlmostEqual(figures["ipd_ua"], 0.35, delta=0.005)


# BAD INPUT
class FailureTest(Folder):
    def write_tone(self, stop=3.7e-6, rst=None):
        time = time_grid(stop, 1e-9)
        columns = {
            "bbi": tone_wave(time, 0.05, 90),
            "bbq": tone_wave(time, 0.05, 0),
            "rst": reset_wave(time) if rst is None else rst(time),
        }
        write_dat(self.folder, "tone.dat", time, columns)
        write_par(self.folder, "tone.par", vav=3.16e-3, fif=FIF, vdd=VDD)

    def assert_fails(self, subcommand, message):
        result = run_script(subcommand, self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)

    def edit_line(self, name, number, replace):
        path = self.folder / name
        lines = path.read_text().splitlines()
        lines[number] = replace(lines[number])
        path.write_text("\n".join(lines) + "\n")

    def test_good_input_passes(self):
        self.write_tone()
        result = run_script("tone", None, env={**os.environ, "SIGNOFF_DIR": str(self.folder)})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("gain_min_db = ", result.stdout)

    def test_missing_file(self):
        self.write_tone()
        (self.folder / "tone.par").unlink()
        self.assert_fails("tone", "file missing")
        self.assert_fails("loopback", "file missing")

    def test_missing_column(self):
        time = time_grid(3.7e-6, 1e-9)
        write_dat(self.folder, "tone.dat", time, {"bbi": tone_wave(time, 0.05, 90), "rst": reset_wave(time)})
        write_par(self.folder, "tone.par", vav=3.16e-3, fif=FIF, vdd=VDD)
        self.assert_fails("tone", "no column bbq")

    def test_garbled_data_row(self):
        for replace in (lambda line: line.replace("e", "x", 1), lambda line: line.rsplit(None, 1)[0]):
            with self.subTest():
                self.write_tone()
                self.edit_line("tone.dat", 1200, replace)
                self.assert_fails("tone", "tone.dat:1201")

    def test_garbled_par_line(self):
        for text in ("vav 3.16e-3", "vav = 3.16m", "vav = nan", "vav = -3.16e-3"):
            with self.subTest(text=text):
                self.write_tone()
                self.edit_line("tone.par", 0, lambda line: text)
                self.assert_fails("tone", "tone.par")

    def test_header_missing(self):
        self.write_tone()
        self.edit_line("tone.dat", 0, lambda line: "")
        self.assert_fails("tone", "vector names")

    def test_no_release_edge(self):
        self.write_tone(rst=lambda time: np.full_like(time, VDD))
        self.assert_fails("tone", "no reset release")

    def test_too_short_window(self):
        # 0.8 us to 1.2 us holds no whole period
        self.write_tone(stop=1.2e-6)
        self.assert_fails("tone", "0 whole IF periods")

    def test_no_enable_edge(self):
        time = time_grid(6e-6, 2e-9)
        flat = np.full_like(time, 0.6)
        write_dat(self.folder, "wake.dat", time, {"cmi": flat, "cmq": flat, "idd": flat * 1e-3, "en": 0 * flat,
                                                  "vblo": flat, "vcm": flat})
        write_par(self.folder, "wakeup.par", vdd=VDD)
        self.assert_fails("wakeup", "no enable edge")

    def test_bias_column_missing(self):
        time = time_grid(6e-6, 2e-9)
        flat = np.full_like(time, 0.6)
        write_dat(self.folder, "wake.dat", time, {"cmi": flat, "cmq": flat, "idd": flat * 1e-3, "en": flat})
        write_par(self.folder, "wakeup.par", vdd=VDD)
        self.assert_fails("wakeup", "vblo")


if __name__ == "__main__":
    unittest.main()
