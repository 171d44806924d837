import math
import os
import sys
import unittest
from pathlib import Path
from types import SimpleNamespace

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import carrier  # noqa: E402
import carrier_study  # noqa: E402
import demod_model as model  # noqa: E402
import lo_network as lo  # noqa: E402

LOSSLESS = dict(balun_q=1e9, match_q=1e9, pad_c=1e-18, pad_q=1e9, pin_c=0.0, bias_r=1e15)
AVAILABLE = 1e-3 * 10 ** 0.4


class BoundTest(unittest.TestCase):
    def test_lossless_path_reaches_the_bound(self):
        drive = lo.Drive(gate_c=100e-15, x=1.414, **LOSSLESS)
        swing = lo.matched(drive)
        self.assertAlmostEqual(swing.weak / lo.bound_swing(AVAILABLE, 100e-15, 1.414), 1.0, delta=0.005)
        self.assertAlmostEqual(swing.phase_deg, 90.0, delta=0.01)
        self.assertAlmostEqual(swing.pin / swing.weak, math.sqrt(1 + 2.414 ** 2), delta=0.01)

    def test_best_ratio_is_root_two(self):
        best = lo.bound_swing(1e-3, 100e-15, math.sqrt(2))
        for x in (1.0, 2.0, 0.7, 3.0):
            self.assertLess(lo.bound_swing(1e-3, 100e-15, x), best)

    def test_double_gate_capacitance_costs_root_two(self):
        small = lo.matched(lo.Drive(gate_c=60e-15, x=1.0, **LOSSLESS)).weak
        large = lo.matched(lo.Drive(gate_c=120e-15, x=1.0, **LOSSLESS)).weak
        self.assertAlmostEqual(small / large, math.sqrt(2), delta=0.01)

    def test_losses_lower_the_swing(self):
        lossless = lo.matched(lo.Drive(gate_c=100e-15, x=1.0, **LOSSLESS)).weak
        lossy = lo.matched(lo.Drive(gate_c=100e-15, x=1.0)).weak
        self.assertLess(lossy, 0.9 * lossless)

    def test_q_gate_leads(self):
        swing = lo.swing(lo.Drive(gate_c=100e-15, x=1.0), 0.5e-12, 70e-9)
        self.assertGreater(swing.phase_deg, 80)
        self.assertLess(swing.phase_deg, 100)

    def test_bad_parts_fail(self):
        with self.assertRaises(lo.NetworkError):
            lo.swing(lo.Drive(), 0.0, 70e-9)
        with self.assertRaises(lo.NetworkError):
            lo.swing(lo.Drive(bias_r=-1.0), 0.5e-12, 70e-9)


class StudyTest(unittest.TestCase):
    def test_components_of_an_ideal_pair(self):
        wanted, image = carrier_study.components((1.0, -1j))
        self.assertAlmostEqual(wanted, 1.0)
        self.assertAlmostEqual(image, 0.0)

    def test_flipped_q_swaps_wanted_and_image(self):
        wanted, image = carrier_study.components((1.0, 1j))
        self.assertAlmostEqual(wanted, 0.0)
        self.assertAlmostEqual(image, 1.0)

    def test_unequal_channels(self):
        wanted, image = carrier_study.components((2.0, -1j))
        self.assertAlmostEqual(wanted, 1.5)
        self.assertAlmostEqual(image, 0.5)

    def test_shifts_follow_the_body_effect(self):
        held = carrier_study.Candidate("held", vcm_rf=0.15, gate_offset=0.05)
        self.assertEqual(carrier_study.shifts(carrier_study.Candidate("as built"), 0.3), (0.0, 0.0))
        vcm_move, gate_move = carrier_study.shifts(held, 0.25)
        self.assertAlmostEqual(vcm_move, -0.10)
        self.assertAlmostEqual(gate_move, -0.10 * (1 + carrier_study.BODY) + 0.05)

    def test_variant_scales_swing_and_width(self):
        phase = 2 * math.pi * np.arange(8) / 8
        wave = 0.9 + 0.6 * np.cos(phase)
        table = carrier.Table(np.array([0.0, 1.0]), np.array([0.0, 1.0]), np.ones((2, 2, 2)))
        network = SimpleNamespace(gates={"li_p": wave}, vcm=0.3, table=table)
        params = model.Params(f_lo=915e6, f_if=2e6, harmonics=2, temp_c=27.0,
                              frequencies=np.zeros(5), frontend_voc=np.zeros(5), frontend_zth=np.ones(5),
                              baseband_y=np.zeros(5), baseband_h=1.0, baseband_noise=0.0,
                              switch_vg=np.array([0.0, 1.0]), switch_g=np.array([0.0, 2e-3]),
                              gates={"li_p": (0.9, np.array([0.6 + 0j]))}, injection={})
        candidate = carrier_study.Candidate("narrow", width=10.0)
        changed, half = carrier_study.variant(network, params, candidate, 1.5)
        self.assertAlmostEqual(float(changed.gates["li_p"].max()), 0.9 + 1.5 * 0.6)
        self.assertAlmostEqual(float(changed.table.current.max()), 10.0 / carrier_study.SWITCH_W)
        self.assertAlmostEqual(half.gates["li_p"][1][0].real, 0.9)
        self.assertAlmostEqual(float(half.switch_g[-1]), 2e-3 * 10.0 / carrier_study.SWITCH_W)
        self.assertAlmostEqual(network.gates["li_p"].max(), 1.5)


if __name__ == "__main__":
    unittest.main()
