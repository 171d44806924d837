#!/usr/bin/env python3
import argparse
import math
import os
import sys
from collections import namedtuple
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import bench  # noqa: E402
import carrier  # noqa: E402
import demod_model as model  # noqa: E402
import runner  # noqa: E402

LEVELS_DBM = (-20, -15, -10, -5, 0, 5)
PHASES = 8
TABLE = {"vg_stop": 2.2, "vg_step": 0.05, "v_start": -0.6, "v_stop": 2.0, "v_step": 0.02}
# The blocker bench only chooses its phases from the model, and this grid, an eighth of the points,
# chose the same phases at tt and ff_hot in 50 s instead of 5 minutes of the bench's lead time.
COARSE_TABLE = dict(TABLE, vg_step=0.1, v_step=0.04)

PhaseChoice = namedtuple("PhaseChoice", "offset_deg drop_db")
CarrierPhases = namedtuple("CarrierPhases", "worst aligned unaligned")


def level_key(dbm):
    """How a carrier level is named in the printed figures: m5 for -5 dBm, p0 for 0 dBm."""
    return f"m{-dbm}" if dbm < 0 else f"p{dbm}"


def emf_of(dbm):
    """EMF amplitude of a carrier of this available power from 50 ohm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def lo_grid(name):
    """A network function at 1 Hz and n f_LO, n = 1..N, laid out for orders -N..N."""
    rows = bench.read_rows(name, 3)
    if len(rows) != bench.HARMONICS + 1:
        raise bench.BenchError(f"{name}: {len(rows)} frequencies, {bench.HARMONICS + 1} expected")
    values = rows[:, 1] + 1j * rows[:, 2]
    return np.concatenate([values[:0:-1], values])


def ports():
    zdm_lo, zcm_lo = lo_grid("frontend_zdm_lo.dat"), lo_grid("frontend_zcm_lo.dat")
    voc_lo = bench.read_rows("frontend_voc_lo.dat", 3)
    if len(voc_lo) != 1:
        raise bench.BenchError("frontend_voc_lo.dat: one frequency expected")
    centre = bench.HARMONICS
    zth, zcm = bench.on_grid("frontend_zth.dat"), bench.on_grid("frontend_zcm.dat")
    return {
        "lo": {"frontend": (2 / zdm_lo, 1 / zcm_lo),
               "baseband": (2 * lo_grid("baseband_ydm_lo.dat"), 2 * lo_grid("baseband_ycm_lo.dat")),
               "norton": complex(voc_lo[0, 1], voc_lo[0, 2]) / zdm_lo[centre + 1]},
        "if": {"frontend": (2 / zth, 1 / zcm),
               "baseband": (2 * bench.on_grid("baseband_y.dat"), 2 * bench.on_grid("baseband_ycm.dat")),
               "norton": bench.on_grid("frontend_voc.dat") / zth},
    }


def table(grid=TABLE):
    rows = bench.read_rows("table.dat", 3)
    count = round((grid["v_stop"] - grid["v_start"]) / grid["v_step"]) + 1
    gates = round(grid["vg_stop"] / grid["vg_step"]) + 1
    if len(rows) != count * count * gates:
        raise bench.BenchError(f"table.dat: {len(rows)} rows, {count * count * gates} expected")
    v = grid["v_start"] + grid["v_step"] * np.arange(count)
    if not np.allclose(rows[:count, 0], v, atol=1e-6):
        raise bench.BenchError("table.dat: v_b is not the inner sweep")
    # rows run over v_a, then v_g, then v_b; the channel current is the mean of what leaves a
    # and reaches b, so that junction leakage cancels
    current = ((rows[:, 1] + rows[:, 2]) / 2).reshape(count, gates, count).transpose(1, 0, 2)
    return carrier.Table(grid["vg_step"] * np.arange(gates), v, current)


def drops(reference, outputs):
    """Drop of I and of Q in dB against the run without carrier."""
    return [20 * math.log10(abs(before) / abs(after)) for before, after in zip(reference, outputs)]


def phase_sweep(network, reference, emf, start):
    """The tone's drop in each channel and the highest gate over channel at PHASES carrier phases
    over half a turn, from the phase that aligns the carrier with I (where the carrier's DC falls
    on the I mix nodes alone). A carrier half a turn on gives the same drops. Offsets are in
    radians; PHASES // 2 is the alignment with Q."""
    dc_i, dc_q = network.mix_dc(start)
    theta = math.atan2(-dc_q, dc_i)
    rows = []
    for step in range(PHASES):
        offset = step * math.pi / PHASES
        state = network.periodic_state(emf, theta + offset, start)
        rows.append((offset, *drops(reference, network.tone(state)), network.gate_over_channel(state)))
    return theta, rows


def level_figures(name, rows):
    """Figures of one carrier level: the drop at the two alignments of the blocker bench, the
    worst drop over the phases and its offset from the I alignment, and the gate over channel."""
    aligned = (rows[0], rows[PHASES // 2])
    worst = max(rows, key=lambda row: max(row[1], row[2]))
    return {
        f"drop_{name}_db": max(max(row[1], row[2]) for row in aligned),
        f"drop_{name}_i_db": max(row[1] for row in aligned),
        f"drop_{name}_q_db": max(row[2] for row in aligned),
        f"drop_{name}_worst_db": max(worst[1], worst[2]),
        f"worst_phase_{name}_deg": math.degrees(worst[0]),
        f"gate_over_channel_{name}_v": max(row[3] for row in rows),
    }


def record(network):
    """Figures at each carrier level, each level's periodic state started from the last one's."""
    reference = network.tone(network.periodic_state(0.0, 0.0))
    figures = {}
    state = None
    for dbm in LEVELS_DBM:
        state = network.periodic_state(emf_of(dbm), 0.0, state)
        _, rows = phase_sweep(network, reference, emf_of(dbm), state)
        figures.update(level_figures(level_key(dbm), rows))
    gain_i, gain_q = (20 * math.log10(abs(value) / 0.5) for value in reference)
    figures["gain_i_db"], figures["gain_q_db"] = gain_i, gain_q
    figures["gate_peak_v"] = max(float(np.max(wave)) for wave in network.gates.values())
    return figures


def jobs(grid=TABLE):
    """The block runs that the carrier model needs, by run name."""
    return dict(bench.block_jobs(), table=("benches/model_table.sp", grid))


def network_of(texts, grid=TABLE):
    """The carrier model of the chain from the block runs in the run folder."""
    data = bench.parameters(texts)
    return carrier.Carrier(model.parse_params(data), ports(), table(grid), data["vcm_rf"])


def carrier_phases(network, dbm=-5):
    """The phase choice of the blocker bench at a carrier level, from a phase sweep of the model,
    and the carrier phase of the bench's sources that aligns the carrier with I, in degrees."""
    reference = network.tone(network.periodic_state(0.0, 0.0))
    state = None
    for level in LEVELS_DBM[:LEVELS_DBM.index(dbm) + 1]:
        state = network.periodic_state(emf_of(level), 0.0, state)
    theta, rows = phase_sweep(network, reference, emf_of(dbm), state)
    return source_phase_deg(theta), choose_phases(rows)


def source_phase_deg(theta):
    """A carrier phase of the model, whose phasors are cosines, as the phase of the bench's SIN
    sources, which lag a cosine by 90 degrees."""
    return math.degrees(theta) + 90


def choose_phases(rows):
    """From phase-sweep rows, the offset in degrees from the I alignment and the worse channel's
    drop of the worst phase, of the worse of the two alignments, and of the worst phase off the
    alignments. The blocker bench runs both alignments and the last, which together hold the
    worst phase wherever it lies."""
    if len(rows) != PHASES:
        raise model.ModelError(f"the phase sweep has {len(rows)} rows, {PHASES} expected")

    def drop(row):
        return max(row[1], row[2])

    def chosen(row):
        return PhaseChoice(math.degrees(row[0]), drop(row))

    alignments = (rows[0], rows[PHASES // 2])
    unaligned = [row for index, row in enumerate(rows) if index not in (0, PHASES // 2)]
    return CarrierPhases(chosen(max(rows, key=drop)), chosen(max(alignments, key=drop)),
                         chosen(max(unaligned, key=drop)))


def reshape_gates(network, scale, clip_above, vb_lo):
    """Every gate's swing about its mean times scale, then clipped at vb_lo + clip_above: the
    analysis's what-if of a stronger LO and of flat-topped gates."""
    for name, wave in network.gates.items():
        mean = wave.mean()
        wave = mean + scale * (wave - mean)
        if clip_above is not None:
            wave = np.minimum(wave, vb_lo + clip_above)
        network.gates[name] = wave


def main(argv=None):
    parser = argparse.ArgumentParser(description="Carrier record on the model of the chain at the corner.")
    parser.add_argument("--scale", type=float, default=1.0, help="gate swing about its mean times this")
    parser.add_argument("--clip-above", type=float, help="clip the gates this far above vb_lo (V)")
    arguments = parser.parse_args(argv)
    try:
        texts = runner.run_all(jobs())
        network = network_of(texts)
        if arguments.scale != 1.0 or arguments.clip_above is not None:
            reshape_gates(network, arguments.scale, arguments.clip_above, runner.measured(texts["lo"], "vb_lo_v"))
        figures = record(network)
    except (bench.BenchError, runner.BenchError, model.ModelError) as error:
        print(f"carrier record: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
