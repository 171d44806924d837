import json
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import demod_model as model  # noqa: E402
import carrier  # noqa: E402
import carrier_record  # noqa: E402
import records  # noqa: E402

F_LO = 915e6
F_IF = 2e6
HARMONICS = 40
SWING = 0.5
BIAS = 1.0


def ideal_data(r_on=10.0, load_ohms=None, hold=1e-9, swap_q=False, temp_c=27.0,
               sidebands_only=False, baseband_noise=0.0):
    """Parameters of an ideal quad pair on a stiff RF node: sine gates about BIAS, switches that
    conduct 1/r_on above BIAS and nothing below, and a baseband of unit gain."""
    frequencies = model.grid(F_LO, F_IF, HARMONICS)
    voc = np.ones(len(frequencies), dtype=complex)
    if sidebands_only:
        voc[:] = 0
        voc[HARMONICS + 1] = voc[HARMONICS - 1] = 1
    zth = np.full(len(frequencies), 1e-6, dtype=complex)
    admittance = 2j * math.pi * np.abs(frequencies) * hold + (1 / load_ohms if load_ohms else 0)
    vg = np.linspace(0, 2, 4001)
    g = np.where(vg > BIAS, 1 / r_on, 0.0)
    q_phase = -90 if swap_q else 90

    def gate(degrees):
        value = SWING * np.exp(1j * math.radians(degrees))
        return {"dc": BIAS, "harmonics": [model.pair(value)]}

    return {
        "f_lo": F_LO, "f_if": F_IF, "harmonics": HARMONICS, "temp_c": temp_c,
        "frequencies": frequencies.tolist(),
        "frontend": {"voc": [model.pair(v) for v in voc], "zth": [model.pair(v) for v in zth]},
        "baseband": {"y_half": [model.pair(v) for v in admittance], "h_if": [1.0, 0.0],
                     "noise_v_rthz": baseband_noise},
        "switch": {"vg": vg.tolist(), "g": g.tolist()},
        "gates": {"li_p": gate(0), "li_n": gate(180), "lq_p": gate(q_phase), "lq_n": gate(q_phase + 180)},
        "injection": {"i_half_q": [0.0, -1e-4], "i_half_i": [1e-4, 0.0]},
    }


def chain_of(data):
    return model.Chain(model.parse_params(data))


class IdealQuad(unittest.TestCase):
    def test_textbook_conversion(self):
        # a 50% quad into a hold capacitor passes 2/pi of the RF difference, less the hold's
        # own admittance at the IF against the switch; the gain is taken over the available
        # source voltage, half the EMF
        gain_i, gain_q, phase_error = model.conversion_gain(chain_of(ideal_data()))
        switch = 1 / 10.0
        hold = 2j * math.pi * F_IF * 1e-9
        expected = 20 * math.log10(2 * 2 / math.pi * abs(switch / (switch + hold)))
        self.assertAlmostEqual(gain_i, expected, delta=0.03)
        self.assertAlmostEqual(gain_q, expected, delta=0.05)
        self.assertAlmostEqual(phase_error, 0, delta=0.5)

    def test_switch_resistance_against_load(self):
        # the load R_L sees the switch in series: 2/pi R_L / (R_L + R_on)
        for r_on, load in ((10.0, 10.0), (20.0, 10.0), (10.0, 40.0)):
            gain_i, _, _ = model.conversion_gain(chain_of(ideal_data(r_on=r_on, load_ohms=load)))
            hold = 2j * math.pi * F_IF * 1e-9
            expected = 4 / math.pi * abs((1 / r_on) / (1 / r_on + 1 / load + hold))
            self.assertAlmostEqual(gain_i, 20 * math.log10(expected), delta=0.1, msg=f"{r_on}, {load}")

    def test_doubled_switch_resistance_is_seen(self):
        nominal, _, _ = model.conversion_gain(chain_of(ideal_data(r_on=10, load_ohms=10)))
        doubled, _, _ = model.conversion_gain(chain_of(ideal_data(r_on=20, load_ohms=10)))
        self.assertGreater(nominal - doubled, 3.0)

    def test_swapped_q_phase_is_seen(self):
        _, _, nominal = model.conversion_gain(chain_of(ideal_data()))
        _, _, swapped = model.conversion_gain(chain_of(ideal_data(swap_q=True)))
        self.assertLess(abs(nominal), 0.5)
        self.assertGreater(abs(swapped), 179)

    def test_shared_node_loss(self):
        # with a 100 ohm source the two quads load one RF node and the gain falls
        data = ideal_data(r_on=10)
        stiff, _, _ = model.conversion_gain(chain_of(data))
        data["frontend"]["zth"] = [[100.0, 0.0]] * len(data["frontend"]["zth"])
        soft, _, _ = model.conversion_gain(chain_of(data))
        self.assertGreater(stiff - soft, 0.5)


class NoiseFigure(unittest.TestCase):
    def test_noiseless_chain(self):
        # only the port's two sidebands: 0 dB whatever the corner's temperature, since the port
        # stays at 290 K
        for temp_c in (-40.0, 85.0):
            chain = chain_of(ideal_data(sidebands_only=True, temp_c=temp_c))
            figure, _ = model.noise_figure(chain, "i", 0.0)
            self.assertAlmostEqual(figure, 0.0, delta=0.01)

    def test_switch_noise_known_answer(self):
        # each mix node sees r_on at every instant, so the difference carries 2 (4 k T r_on)
        # against 2 (4 k T0 50) (2/pi)^2 from the port: equal at r_on = 200 / pi^2
        r_on = 200 / math.pi**2
        chain = chain_of(ideal_data(r_on=r_on, sidebands_only=True))
        figure, parts = model.noise_figure(chain, "i", model.SOURCE_KELVIN)
        self.assertAlmostEqual(figure, 10 * math.log10(2), delta=0.1)
        hot, _ = model.noise_figure(chain, "i", 2 * model.SOURCE_KELVIN)
        self.assertAlmostEqual(hot, 10 * math.log10(3), delta=0.1)

    def test_baseband_noise_adds(self):
        chain = chain_of(ideal_data(sidebands_only=True, baseband_noise=1e-9))
        figure, parts = model.noise_figure(chain, "i", 0.0)
        expected = 1 + 1e-18 / parts["source_main"]
        self.assertAlmostEqual(figure, 10 * math.log10(expected), delta=0.01)


class Loopback(unittest.TestCase):
    def test_phase_independent_with_quadrature(self):
        chain = chain_of(ideal_data())
        errors = model.loopback_errors(chain, 1e-3, np.linspace(0, 2 * math.pi, 37))
        self.assertLess(np.ptp(errors), 0.02)

    def test_phase_dependent_without_quadrature(self):
        # Q gates in phase with I: the RSS follows the carrier phase
        data = ideal_data()
        data["gates"]["lq_p"], data["gates"]["lq_n"] = data["gates"]["li_p"], data["gates"]["li_n"]
        errors = model.loopback_errors(chain_of(data), 1e-3, np.linspace(0, 2 * math.pi, 37))
        self.assertGreater(np.ptp(errors), 10)

    def test_channel_errors_follow_each_path(self):
        # the paths 90 degrees apart land on the two axes; halving the I path moves only the I
        # channel's error, by 6 dB, and swapping the paths swaps which channel reads it
        chain = chain_of(ideal_data())
        error_i, error_q = model.channel_errors(chain, 1e-3, 1e-3)
        data = ideal_data()
        data["injection"]["i_half_i"] = [0.5e-4, 0.0]
        half_i, same_q = model.channel_errors(chain_of(data), 1e-3, 1e-3)
        self.assertAlmostEqual(half_i - error_i, -6.02, delta=0.01)
        self.assertAlmostEqual(same_q, error_q, delta=0.01)
        data = ideal_data()
        data["injection"]["i_half_q"] = [1e-4, 0.0]
        data["injection"]["i_half_i"] = [0.0, -1e-4]
        swapped_i, swapped_q = model.channel_errors(chain_of(data), 1e-3, 1e-3)
        self.assertLess(swapped_i, error_i - 20)

    def test_tag_rss_equals_single_sideband(self):
        chain = chain_of(ideal_data())
        gain_i, _, _ = model.conversion_gain(chain)
        for phase in (0.3, 2.0, 4.5):
            out_i, out_q = chain.tag(phase)
            rss = 20 * math.log10(math.hypot(abs(out_i), abs(out_q)) / 0.5)
            self.assertAlmostEqual(rss, gain_i, delta=0.02)
        # at phase 0 the reply lands on I alone
        out_i, out_q = chain.tag(0.0)
        self.assertLess(abs(out_q), 0.01 * abs(out_i))

    def test_power_mean(self):
        for first, second in ((20.0, 26.0), (26.0, 20.0)):
            mean = model.external_gain(first, second)
            self.assertAlmostEqual(mean, 10 * math.log10((100 + 10**2.6) / 2), places=6)


class Records(unittest.TestCase):
    def test_tag_sweep_ideal(self):
        # equal channels in quadrature: the RSS and the recovered angle do not move with the phase
        rows = records.tag_sweep(model.parse_params(ideal_data()))
        rss = [row["gain_rss_db"] for row in rows]
        angle = [row["angle_error_deg"] for row in rows]
        self.assertLess(max(rss) - min(rss), 0.02)
        self.assertLess(max(angle) - min(angle), 0.5)

    def test_tag_sweep_unequal_channels(self):
        # Q at half the swing of I: the RSS spreads, in whichever order the channels come
        for weak in ("lq", "li"):
            data = ideal_data()
            for side in ("_p", "_n"):
                data["gates"][weak + side]["dc"] = BIAS + 0.3
            rows = records.tag_sweep(model.parse_params(data))
            rss = [row["gain_rss_db"] for row in rows]
            self.assertGreater(max(rss) - min(rss), 1.0, weak)

    def write(self, text):
        path = Path(tempfile.mkdtemp()) / "command.log"
        path.write_text(text)
        return path

    def test_carrier_table(self):
        text = "".join(f"drop_{key}_db = {index / 10}\n" for index, (key, _) in enumerate(records.LEVELS))
        path = self.write(text + "gain_i_db = 27.5\ngain_q_db = 28.25\n")
        lines = records.carrier_record([("tt", path)])
        self.assertEqual(lines[-1], "| tt | 27.50, 28.25 | 0.00 | 0.10 | 0.20 | 0.30 | 0.40 | 0.50 |")

    def test_carrier_missing_and_garbled(self):
        with self.assertRaises(model.ModelError):
            records.carrier_record([("tt", self.write("drop_m20_db = 0.1\n"))])
        with self.assertRaises(model.ModelError):
            records.carrier_record([("tt", self.write("drop_m20_db = lots\n"))])
        with self.assertRaises(model.ModelError):
            records.carrier_record([("tt", Path(tempfile.mkdtemp()) / "none.log")])


def ideal_carrier(table_step=0.05):
    """The ideal quad pair of ideal_data as a carrier model: the same networks in differential
    mode, 1 mS per pin in common mode, and a table of the same switches on the same gate grid."""
    data = ideal_data(load_ohms=20.0)
    vg = np.arange(0, 2.0001, 0.01)
    conductance = np.where(vg > BIAS, 1 / 10.0, 0.0)
    data["switch"] = {"vg": vg.tolist(), "g": conductance.tolist()}
    params = model.parse_params(data)
    orders = np.arange(-HARMONICS, HARMONICS + 1)
    lo_frequencies = np.abs(orders) * F_LO
    hold = 2j * math.pi * lo_frequencies * 1e-9 + 1 / 20.0
    source = np.full(len(orders), 2 / 1e-6, dtype=complex)
    common = np.full(len(orders), 1e-3, dtype=complex)
    if_hold = np.array([complex(*value) for value in data["baseband"]["y_half"]])
    ports = {"lo": {"frontend": (source, common), "baseband": (hold, common), "norton": 1 / 1e-6},
             "if": {"frontend": (source, common), "baseband": (if_hold, common),
                    "norton": np.full(len(orders), 1 / 1e-6, dtype=complex)}}
    v = np.arange(-0.5, 1.5001, table_step)
    current = conductance[:, None, None] * (v[None, :, None] - v[None, None, :])
    return params, carrier.Carrier(params, ports, carrier.Table(vg, v, current), 0.5)


class CarrierModel(unittest.TestCase):
    def test_table_is_exact_on_a_plane(self):
        vg, v = np.arange(0, 2.01, 0.1), np.arange(-0.5, 1.51, 0.05)
        current = 2 * vg[:, None, None] + 3 * v[None, :, None] - 5 * v[None, None, :]
        table = carrier.Table(vg, v, current)
        value, slope_a, slope_b = table(np.array([1.234]), np.array([0.321]), np.array([0.777]))
        self.assertAlmostEqual(value[0], 2 * 1.234 + 3 * 0.321 - 5 * 0.777, places=9)
        self.assertAlmostEqual(slope_a[0], 3, places=9)
        self.assertAlmostEqual(slope_b[0], -5, places=9)

    def test_no_carrier_matches_half_circuit(self):
        params, network = ideal_carrier()
        out_i, out_q = network.tone(network.periodic_state(0.0, 0.0))
        half_i, half_q = model.Chain(params).tone(1.0, +1)
        self.assertAlmostEqual(model.db(out_i), model.db(half_i), delta=0.05)
        self.assertAlmostEqual(model.db(out_q), model.db(half_q), delta=0.05)

    def sweep_rows(self, drops):
        # eight rows over half a turn: (offset, drop I, drop Q, gate over channel), with the
        # given (drop I, drop Q) at some steps and 0.1 dB elsewhere
        return [(step * math.pi / 8, *drops.get(step, (0.1, 0.1)), 1.5) for step in range(8)]

    def test_worst_phase_off_the_alignments(self):
        # unequal drops off the alignments, the worst first and last of them, in either channel
        for drops, worst_offset, worst in (({1: (0.3, 1.2), 7: (0.9, 0.2)}, 22.5, 1.2),
                                           ({1: (0.9, 0.2), 7: (0.3, 1.2)}, 157.5, 1.2),
                                           ({2: (1.1, 0.2), 6: (0.2, 0.7)}, 45.0, 1.1),
                                           ({2: (0.2, 0.7), 6: (1.1, 0.2)}, 135.0, 1.1)):
            with self.subTest(drops=drops):
                drops.update({0: (0.6, 0.2), 4: (0.1, 0.4)})
                phases = carrier_record.choose_phases(self.sweep_rows(drops))
                self.assertAlmostEqual(phases.worst.offset_deg, worst_offset)
                self.assertAlmostEqual(phases.worst.drop_db, worst)
                self.assertEqual(phases.unaligned, phases.worst)
                self.assertAlmostEqual(phases.aligned.offset_deg, 0.0)
                self.assertAlmostEqual(phases.aligned.drop_db, 0.6)

    def test_worst_phase_at_an_alignment(self):
        # the third run goes to the worst phase off the alignments all the same
        for aligned, aligned_offset in (({0: (1.4, 0.2), 4: (0.1, 0.5)}, 0.0),
                                        ({0: (0.5, 0.2), 4: (0.1, 1.4)}, 90.0)):
            for drops, offset, drop in (({3: (0.8, 0.2), 5: (0.3, 0.6)}, 67.5, 0.8),
                                        ({3: (0.3, 0.6), 5: (0.8, 0.2)}, 112.5, 0.8)):
                with self.subTest(aligned=aligned, drops=drops):
                    phases = carrier_record.choose_phases(self.sweep_rows(aligned | drops))
                    self.assertAlmostEqual(phases.worst.offset_deg, aligned_offset)
                    self.assertAlmostEqual(phases.worst.drop_db, 1.4)
                    self.assertEqual(phases.aligned, phases.worst)
                    self.assertAlmostEqual(phases.unaligned.offset_deg, offset)
                    self.assertAlmostEqual(phases.unaligned.drop_db, drop)

    def test_source_phase_of_the_alignment(self):
        # a carrier cos(w t) aligned with I is the bench's sin(w t + 90 deg); the sign is kept
        self.assertAlmostEqual(carrier_record.source_phase_deg(0.0), 90.0)
        self.assertAlmostEqual(carrier_record.source_phase_deg(-math.pi / 2), 0.0)
        self.assertAlmostEqual(carrier_record.source_phase_deg(math.radians(20.0)), 110.0)

    def test_short_phase_sweep_fails(self):
        rows = self.sweep_rows({})
        for short in (rows[:-1], rows[:5], []):
            with self.subTest(rows=len(short)), self.assertRaises(model.ModelError):
                carrier_record.choose_phases(short)

    def test_reshaped_gates(self):
        # sine gates of 0.5 V about 1 V: twice the swing, then clipped 0.6 V above a vb_lo of 0.9 V
        _, network = ideal_carrier()
        carrier_record.reshape_gates(network, 2.0, None, 0.9)
        self.assertAlmostEqual(float(np.max(network.gates["li_p"])), 2.0, delta=0.01)
        self.assertAlmostEqual(float(np.min(network.gates["lq_n"])), 0.0, delta=0.01)
        carrier_record.reshape_gates(network, 1.0, 0.6, 0.9)
        for wave in network.gates.values():
            self.assertAlmostEqual(float(np.max(wave)), 1.5, places=9)
            self.assertAlmostEqual(float(np.min(wave)), 0.0, delta=0.01)

    def test_linear_switches_see_no_carrier(self):
        # switches that are linear resistors in their terminals give no drop at any level
        params, network = ideal_carrier()
        before = network.tone(network.periodic_state(0.0, 0.0))
        state = network.periodic_state(0.2, 0.3)
        after = network.tone(state)
        self.assertAlmostEqual(model.db(after[0]), model.db(before[0]), delta=0.01)
        self.assertGreater(abs(network.mix_dc(state)[0]), 0.01)


class Parameters(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "model_params.json"
        path.write_text(text)
        return path

    def test_round_trip(self):
        path = self.write(json.dumps(ideal_data()))
        params = model.load_params(path)
        self.assertEqual(params.harmonics, HARMONICS)

    def test_missing_file(self):
        with self.assertRaises(model.ModelError):
            model.load_params(Path(tempfile.mkdtemp()) / "none.json")

    def test_garbled_file(self):
        with self.assertRaises(model.ModelError):
            model.load_params(self.write('{"f_lo": 915e6, "f_if": '))

    def test_missing_entry(self):
        data = ideal_data()
        del data["switch"]
        with self.assertRaises(model.ModelError):
            model.load_params(self.write(json.dumps(data)))

    def test_garbled_entry(self):
        for key, value in (("harmonics", "twenty"), ("f_lo", None), ("temp_c", "nan")):
            data = ideal_data()
            data[key] = value
            with self.assertRaises(model.ModelError, msg=key):
                model.parse_params(data)
        data = ideal_data()
        data["frontend"]["voc"] = data["frontend"]["voc"][:-1]
        with self.assertRaises(model.ModelError):
            model.parse_params(data)
        data = ideal_data()
        data["switch"]["g"][100] = -0.1
        with self.assertRaises(model.ModelError):
            model.parse_params(data)

    def test_off_grid(self):
        data = ideal_data()
        data["frequencies"][3] += 1e6
        with self.assertRaises(model.ModelError):
            model.parse_params(data)


if __name__ == "__main__":
    unittest.main()
