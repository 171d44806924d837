#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import bench  # noqa: E402
import carrier  # noqa: E402
import chain  # noqa: E402
import demod_model as model  # noqa: E402

LEVELS_DBM = (-20, -15, -10, -5, 0, 5)
TABLE = {"vg_stop": 2.2, "vg_step": 0.05, "v_start": -0.6, "v_stop": 2.0, "v_step": 0.02}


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


def table():
    rows = bench.read_rows("table.dat", 3)
    count = round((TABLE["v_stop"] - TABLE["v_start"]) / TABLE["v_step"]) + 1
    gates = round(TABLE["vg_stop"] / TABLE["vg_step"]) + 1
    if len(rows) != count * count * gates:
        raise bench.BenchError(f"table.dat: {len(rows)} rows, {count * count * gates} expected")
    v = TABLE["v_start"] + TABLE["v_step"] * np.arange(count)
    if not np.allclose(rows[:count, 0], v, atol=1e-6):
        raise bench.BenchError("table.dat: v_b is not the inner sweep")
    # rows run over v_a, then v_g, then v_b; the channel current is the mean of what leaves a
    # and reaches b, so that junction leakage cancels
    current = ((rows[:, 1] + rows[:, 2]) / 2).reshape(count, gates, count).transpose(1, 0, 2)
    return carrier.Table(TABLE["vg_step"] * np.arange(gates), v, current)


def record(network):
    """Drop of each channel at each level, the worse of the carrier aligned to I and to Q, as in
    the blocker bench."""
    reference = network.tone(network.periodic_state(0.0, 0.0))
    figures = {}
    state = None
    for dbm in LEVELS_DBM:
        emf = emf_of(dbm)
        state = network.periodic_state(emf, 0.0, state)
        dc_i, dc_q = network.mix_dc(state)
        theta = math.atan2(-dc_q, dc_i)
        drops = []
        for phase in (theta, theta + math.pi / 2):
            outputs = network.tone(network.periodic_state(emf, phase, state))
            drops.append([20 * math.log10(abs(before) / abs(after))
                          for before, after in zip(reference, outputs)])
        name = level_key(dbm)
        figures[f"drop_{name}_db"] = max(max(pair) for pair in drops)
        figures[f"drop_{name}_i_db"] = max(pair[0] for pair in drops)
        figures[f"drop_{name}_q_db"] = max(pair[1] for pair in drops)
    gain_i, gain_q = (20 * math.log10(abs(value) / 0.5) for value in reference)
    figures["gain_i_db"], figures["gain_q_db"] = gain_i, gain_q
    return figures


def main():
    try:
        texts = bench.run_all(dict(bench.block_jobs(), table=("benches/model_table.sp", TABLE)))
        data = bench.parameters(texts)
        params = model.parse_params(data)
        network = carrier.Carrier(params, ports(), table(), data["vcm_rf"])
        figures = record(network)
    except (bench.BenchError, chain.BenchError, model.ModelError) as error:
        print(f"carrier record: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
