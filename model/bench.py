#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

# one thread for the linear algebra, beside the simulations of the other corners
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import measure  # noqa: E402
import runner  # noqa: E402
import demod_model as model  # noqa: E402

F_LO = 915e6
F_IF = 2e6
HARMONICS = 20
GATE_HARMONICS = 7
LO_PERIODS = 20
LO_STOP = 300e-9
LO_STEP = 20e-12  # against 10 ps, the model bench moved by 0.01 dB at most at tt and ss_cold
PHASE_SAMPLES = 1000
PHASE_SEED = 7
PARAMS_FILE = "model_params.json"


class BenchError(Exception):
    pass


def folder():
    return Path(runner.environment("SIGNOFF_DIR"))


def read_rows(name, width):
    """Numeric rows of a wrdata file, each of exactly width columns."""
    path = folder() / name
    if not path.is_file():
        raise BenchError(f"{name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{name}, line {number}: not numeric") from None
        if len(row) != width or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{name}, line {number}: {width} finite columns expected")
        rows.append(row)
    if not rows:
        raise BenchError(f"{name} is empty")
    return np.array(rows)


# BLOCK RUNS
def grid_settings():
    return {"f_if": F_IF, "harmonics": HARMONICS,
            "f_usb_start": F_LO + F_IF, "f_usb_stop": F_IF + HARMONICS * F_LO,
            "f_lsb_start": F_LO - F_IF, "f_lsb_stop": HARMONICS * F_LO - F_IF,
            "f_if_noise": 1.05 * F_IF, "f_lo_stop": HARMONICS * F_LO}


def stimulus(v_lo):
    return {"v_rf": 0, "f_rf": F_LO + F_IF, "v_car": 0, "ph_car": 0, "v_lo": v_lo, "f_lo": F_LO}


def lo_settings():
    return {"t_stop": LO_STOP, "t_step": LO_STEP, "t_from": LO_STOP - LO_PERIODS / F_LO}


def on_grid(name):
    """A network function from one AC file (IF, upper series, lower series) on the signed grid."""
    rows = read_rows(name, 3)
    if len(rows) != 2 * HARMONICS + 1:
        raise BenchError(f"{name}: {len(rows)} frequencies, {2 * HARMONICS + 1} expected")
    values = rows[:, 1] + 1j * rows[:, 2]
    upper, lower = values[1:HARMONICS + 1], values[HARMONICS + 1:]
    expected = np.abs(model.grid(F_LO, F_IF, HARMONICS))
    ordered = np.concatenate([lower[::-1], values[:1], upper])
    frequencies = np.concatenate([rows[HARMONICS + 1:, 0][::-1], rows[:1, 0], rows[1:HARMONICS + 1, 0]])
    if not np.allclose(frequencies, expected, rtol=1e-9, atol=1.0):
        raise BenchError(f"{name}: frequencies off the grid")
    return ordered


# the LO runs: receive mode for the gates, then each injection path keyed on alone
LO_RUNS = {"lo": (0, 0), "lo_i": (1, 0), "lo_q": (0, 1)}


def lo_harmonics(name, width=9):
    """Mean and harmonics 1..GATE_HARMONICS of every column of an LO run over its last whole
    LO periods: for the model's LO runs the four gates, the currents into rf_p and rf_n, and the
    two RF pins."""
    rows = read_rows(name, width)
    time = rows[:, 0]
    period = 1 / F_LO
    stop = time[-1]
    start = stop - LO_PERIODS * period
    if start < 0.5 * stop:
        raise BenchError(f"{name}: the LO run is too short to settle")
    points = 256 * LO_PERIODS
    sample = start + (np.arange(points) + 0.5) * (stop - start) / points
    phasor = np.exp(-1j * 2 * math.pi * F_LO * sample)
    columns = []
    for column in range(1, width):
        values = np.interp(sample, time, rows[:, column])
        columns.append((float(values.mean()), [2 * np.mean(values * phasor**order)
                                               for order in range(1, GATE_HARMONICS + 1)]))
    return columns


def lo_parameters():
    """Gate harmonics in receive mode, and the Norton current of each injection path."""
    columns = lo_harmonics("lo.dat")
    gates = {name: {"dc": dc, "harmonics": [model.pair(value) for value in series]}
             for name, (dc, series) in zip(model.GATE_NAMES, columns)}
    injection = {}
    for path in ("i", "q"):
        columns = lo_harmonics(f"lo_{path}.dat")
        injection[path] = (columns[4][1][0] - columns[5][1][0]) / 2
    return gates, injection


def switch_table():
    rows = read_rows("switch_g.dat", 2)
    return {"vg": rows[:, 0].tolist(), "g": rows[:, 1].tolist()}


def block_jobs():
    """The block decks that give the model's parameters, by run name."""
    settings = grid_settings()
    return {
        "frontend": ("benches/model_frontend.sp", dict(stimulus(0), **settings)),
        **{name: ("benches/model_lo.sp", dict(stimulus(1.0), key_i=key_i, key_q=key_q, **lo_settings()))
           for name, (key_i, key_q) in LO_RUNS.items()},
        "switch": ("benches/model_switch.sp", stimulus(0)),
        "baseband": ("benches/model_baseband.sp", dict(stimulus(0), **settings)),
    }


def parameters(texts):
    gates, injection = lo_parameters()
    h_if = read_rows("baseband_h.dat", 3)
    if len(h_if) != 1:
        raise BenchError("baseband_h.dat: one frequency expected")
    return {
        "f_lo": F_LO,
        "f_if": F_IF,
        "harmonics": HARMONICS,
        "temp_c": float(runner.environment("SIGNOFF_TEMP")),
        "frequencies": model.grid(F_LO, F_IF, HARMONICS).tolist(),
        "frontend": {"voc": [model.pair(v) for v in on_grid("frontend_voc.dat")],
                     "zth": [model.pair(v) for v in on_grid("frontend_zth.dat")]},
        "baseband": {"y_half": [model.pair(2 * v) for v in on_grid("baseband_y.dat")],
                     "h_if": model.pair(complex(h_if[0, 1], h_if[0, 2])),
                     "noise_v_rthz": runner.measured(texts["baseband"], "bb_noise_nv") * 1e-9},
        "switch": switch_table(),
        "gates": gates,
        "injection": {f"i_half_{path}": model.pair(current) for path, current in injection.items()},
        "vcm_rf": runner.measured(texts["lo"], "vcm_rf_v"),
        "vb_lo": runner.measured(texts["lo"], "vb_lo_v"),
    }


# FIGURES
def figures(params, transistor):
    network = model.Chain(params)
    gain_i, gain_q, phase_error = model.conversion_gain(network)
    error_i = gain_i - transistor["gain_i_db"]
    error_q = gain_q - transistor["gain_q_db"]
    worst = error_i if abs(error_i) >= abs(error_q) else error_q

    kelvin = params.temp_c + 273.15
    nf_i, parts_i = model.noise_figure(network, "i", kelvin)
    nf_q, parts_q = model.noise_figure(network, "q", kelvin)

    phases = np.random.default_rng(PHASE_SEED).uniform(0, 2 * math.pi, PHASE_SAMPLES)
    errors = model.loopback_errors(network, runner.INJECTION_VINJ_Q, phases)
    error_i, error_q = model.channel_errors(network, runner.INJECTION_VINJ_I, runner.INJECTION_VINJ_Q)
    return {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "phase_error_deg": phase_error,
        "tran_gain_i_db": transistor["gain_i_db"],
        "tran_gain_q_db": transistor["gain_q_db"],
        "tran_phase_error_deg": transistor["phase_error_deg"],
        "gain_error_db": worst,
        "nf_i_db": nf_i,
        "nf_q_db": nf_q,
        "nf_dsb_db": max(nf_i, nf_q),
        "noise_switch_share": parts_i["switches"] / sum(parts_i.values()),
        "noise_baseband_share": parts_i["baseband"] / sum(parts_i.values()),
        "loopback_min_db": float(errors.min()),
        "loopback_max_db": float(errors.max()),
        "loopback_error_db": float(np.abs(errors).max()),
        "loopback_i_db": error_i,
        "loopback_q_db": error_q,
    }


def main():
    try:
        texts = runner.run_all(dict(block_jobs(), tone=("benches/tone.sp", {})))
        data = parameters(texts)
        path = folder() / PARAMS_FILE
        model.save_params(path, data)
        params = model.load_params(path)
        transistor = measure.measure_tone(folder())
        values = figures(params, transistor)
    except (BenchError, runner.BenchError, measure.MeasureError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    print("nf_dsb_db is an estimate from .noise of the baseband and the switch conductance, "
          "with the port at 290 K")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
