#!/usr/bin/env python3
"""Benches that need several transients of the chain in one corner and sample.

The sequencer's d_cosim instance does not survive a second transient in one ngspice
process, so each transient is its own ngspice run of the same deck, with its own
parameters, on the header and netlist that signoff gives for the corner and sample.
"""
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench as model_bench  # noqa: E402
import carrier_record  # noqa: E402
import demod_model  # noqa: E402
from runner import (INJECTION_VINJ_I, INJECTION_VINJ_Q, BenchError, environment, measured,  # noqa: E402
                    run, run_all, write_par)

# -5 and 0 dBm available from 50 ohm, as EMF amplitudes
CARRIER_EMF = {"5": 0.3557, "0": 0.6325}
TONE_EMF = 6.325e-3
TONE_VAV = 3.162e-3


def measure(subcommand):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), subcommand])
    if result.returncode != 0:
        raise BenchError(f"measure.py {subcommand} failed")


# BLOCKER
def carrier_phases(texts):
    """The bench's carrier phase that aligns the carrier with I, and the carrier model's choice of
    -5 dBm phases as offsets from it."""
    try:
        return carrier_record.carrier_phases(carrier_record.network_of(texts, carrier_record.COARSE_TABLE))
    except (model_bench.BenchError, demod_model.ModelError) as error:
        raise BenchError(f"carrier model: {error}") from None


def blocker():
    deck = "benches/blocker.sp"
    base = {"v_rf": TONE_EMF, "f_rf": 917e6, "v_lo": 1.0, "f_lo": 915e6, "t_enable": 0.1e-6,
            "t_test": 100e-6, "t_stop": 2.6e-6}

    # The I pair takes A cos(ph - theta) of the carrier's DC and the Q pair, whose LO leads by
    # 90 degrees, A sin(ph - theta). The carrier model gives theta and the phases to run as
    # offsets from it; each run prints how far its carrier DC leaks into the other pair.
    texts = run_all(carrier_record.jobs(carrier_record.COARSE_TABLE))
    theta, phases = carrier_phases(texts)
    print(f"carrier_phase_i_deg = {theta:.3f}")
    print(f"worst_phase_offset_deg = {phases.worst.offset_deg:.1f}")
    print(f"model_drop_worst_db = {phases.worst.drop_db:.3f}")
    print(f"model_drop_aligned_db = {phases.aligned.drop_db:.3f}")
    print(f"model_drop_w5_db = {phases.unaligned.drop_db:.3f}")

    # The -5 dBm carrier at both alignments and at the model's worst phase off them, so that
    # the three runs hold the model's worst phase. The reference and the five carrier runs are
    # independent: one ngspice process each.
    offset = phases.unaligned.offset_deg
    jobs = [("blk_ref", dict(base, v_car=0, ph_car=0))]
    cases = [("i", "5", CARRIER_EMF["5"], theta), ("q", "5", CARRIER_EMF["5"], theta + 90),
             ("w", "5", CARRIER_EMF["5"], theta + offset),
             ("i", "0", CARRIER_EMF["0"], theta), ("q", "0", CARRIER_EMF["0"], theta + 90)]
    jobs += [(f"blk_{channel}{level}", dict(base, v_car=emf, ph_car=phase))
             for channel, level, emf, phase in cases]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        texts = list(pool.map(lambda job: run(deck, *job), jobs))
    for (channel, level, emf, phase), text in zip(cases, texts[1:]):
        if channel == "w":
            continue
        own = measured(text, f"dc_{channel}")
        other = measured(text, "dc_q" if channel == "i" else "dc_i")
        print(f"align_leak_{channel}{level} = {abs(other) / max(abs(own), 1e-12):.4f}")

    # every run carries the LO, and the 0 dBm runs the strongest carrier
    print(f"esd_peak_ua = {max(measured(text, 'esd_peak_ua') for text in texts):.4g}")

    # The Rf Cf decay of the release step is under 20 kV/s; a bias drift of 1 mV/us
    # under the carrier's DC ramps the output by about 13 kV/s more.
    write_par("blocker.par", {"vav": TONE_VAV, "fif": 2e6, "flo": 915e6,
                              "vdd": float(environment("SIGNOFF_VDD")), "slope_max": 3e4,
                              "w5_offset_deg": offset})
    measure("blocker")


# LOOPBACK
def loopback():
    deck = "benches/loopback.sp"
    base = {"v_car": 0, "ph_car": 0, "f_rf": 917e6, "v_lo": 1.0, "f_lo": 915e6,
            "t_enable": 0.1e-6, "t_stop": 2.6e-6}
    # The external tone, and test_mode high before enable, so that the wake-up sequence keys
    # the paths in turn. The injection run ends after the first I window, which follows the
    # Q window that opens at ready (cycles 40 to 71 after the settle start, which comes about
    # 0.19 us after enable). The two runs are independent.
    jobs = [("lb_ext", dict(base, v_rf=TONE_EMF, t_test=100e-6)),
            ("lb_inj", dict(base, v_rf=0, t_test=0.05e-6, t_stop=4.85e-6))]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        list(pool.map(lambda job: run(deck, *job), jobs))

    # The nominal injections are constants of the datasheet, never fitted per corner.
    write_par("loopback.par", {"vav": TONE_VAV, "vinj_i": INJECTION_VINJ_I, "vinj_q": INJECTION_VINJ_Q,
                               "fif": 2e6, "vdd": float(environment("SIGNOFF_VDD"))})
    measure("loopback")


# LO TOLERANCE
def zero_crossing_after(time, frequency):
    return math.ceil(time * frequency) / frequency


def lo_tolerance():
    """The loopback with the LO 1 dB low and then 1 dB high: the external tone with the LO
    stepped one IF period after the window opens, and the injection with it stepped at the end
    of the first pair of key windows (both from the loopback bench's timing)."""
    deck = "benches/lo_step.sp"
    low, high = 10 ** (-1 / 20), 10 ** (1 / 20)
    base = {"v_car": 0, "ph_car": 0, "f_rf": 917e6, "v_lo": low, "f_lo": 915e6, "t_enable": 0.1e-6,
            "v_lo_step": high}
    step_ext = zero_crossing_after(2.5513e-6, 915e6)
    step_inj = zero_crossing_after(4.7513e-6, 915e6)
    jobs = [("lt_ext", dict(base, v_rf=TONE_EMF, t_test=100e-6, t_lo_step=step_ext, t_stop=3.6e-6)),
            ("lt_inj", dict(base, v_rf=0, t_test=0.05e-6, t_lo_step=step_inj, t_stop=6.8e-6))]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        list(pool.map(lambda job: run(deck, *job), jobs))

    write_par("lo_tolerance.par", {"vav": TONE_VAV, "vinj_i": INJECTION_VINJ_I, "vinj_q": INJECTION_VINJ_Q,
                                   "fif": 2e6, "vdd": float(environment("SIGNOFF_VDD")),
                                   "t_step_ext": step_ext, "t_step_inj": step_inj})
    measure("lo_tolerance")


# PINS
PIN_FIGURES = ("lo_p_min", "lo_p_max", "lo_n_min", "lo_n_max", "rf_p_min", "rf_p_max", "rf_n_min", "rf_n_max",
               "vb_lo_v", "vcm_rf_v", "swing_i", "swing_q", "gate_peak_v", "gate_over_channel_v", "rf_peak_ua",
               "lo_peak_ua", "lo_peak_pd_ua")


def pins(lo_db="0"):
    """LO and RF pin levels, gate peaks and protection diode conduction with the 0 dBm carrier and
    the LO lo_db above its +4 dBm, once the bias has settled, and the LO pins' conduction in
    power-down before it."""
    try:
        v_lo = 10 ** (float(lo_db) / 20)
    except ValueError:
        raise BenchError(f"LO level {lo_db!r} is not a number of dB") from None
    params = {"v_rf": 0, "f_rf": 917e6, "v_car": CARRIER_EMF["0"], "ph_car": 0, "v_lo": v_lo, "f_lo": 915e6,
              "t_enable": 0.1e-6, "t_test": 100e-6, "t_stop": 2.2e-6, "t_from": 1.2e-6}
    text = run("benches/pins.sp", "pins", params)
    for name in PIN_FIGURES:
        print(f"{name} = {measured(text, name):.4g}")


# LO POWER
def lo_power():
    """The LO power that the source delivers and what reaches the RC-CR, in mW, and each gate
    node's load from the quads and the injection as an effective capacitance (fF) and
    conductance (uS) at f_LO."""
    params = {"v_rf": 0, "f_rf": 917e6, "v_car": 0, "ph_car": 0, "v_lo": 1.0, "f_lo": 915e6,
              "t_stop": 300e-9, "t_step": 10e-12}
    text = run("benches/lo_power.sp", "lo_power", params)
    print(f"delivered_mw = {(measured(text, 'source_w') - measured(text, 'port_w')) * 1e3:.4g}")
    print(f"rccr_mw = {measured(text, 'rccr_w') * 1e3:.4g}")

    # fundamentals of the gate voltages and of the currents into their loads
    fundamental = [harmonics[0] for _, harmonics in model_bench.lo_harmonics("lo_power.dat", 7)]
    for gate, voltage, quad, inject in (("li", 0, 1, 2), ("lq", 3, 4, 5)):
        for load, column in (("quads", quad), ("inject", inject)):
            admittance = fundamental[column] / fundamental[voltage]
            print(f"{gate}_{load}_ff = {admittance.imag / (2 * math.pi * params['f_lo']) * 1e15:.4g}")
            print(f"{gate}_{load}_us = {admittance.real * 1e6:.4g}")
        print(f"{gate}_swing_v = {abs(fundamental[voltage]):.4g}")


def main(argv):
    benches = {"blocker": blocker, "loopback": loopback, "lo_tolerance": lo_tolerance, "pins": pins,
               "lo_power": lo_power}
    if len(argv) < 2 or argv[1] not in benches or (len(argv) > 2 and argv[1] != "pins") or len(argv) > 3:
        print(f"usage: chain.py {'|'.join(benches)} [pins: LO dB above +4 dBm]", file=sys.stderr)
        return 2
    try:
        benches[argv[1]](*argv[2:])
    except BenchError as error:
        print(f"chain.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
