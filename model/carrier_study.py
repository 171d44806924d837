#!/usr/bin/env python3
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import bench  # noqa: E402
import carrier  # noqa: E402
import carrier_record  # noqa: E402
import demod_model as model  # noqa: E402
import lo_network as lo  # noqa: E402
import runner  # noqa: E402

# LO PATH OF THE CIRCUIT THAT THE BLOCK RUNS SIMULATE
# Effective gate capacitance of the quads, per um of switch width and per gate node (two switches):
# 70 fF at 20 um from the fundamental current at tt with 0.65 V of swing (make lo-power); 30 fF of
# gate wire and RC-CR parasitics, and the injection branches as drawn (R and C per branch).
GATE_C_PER_UM = 3.5e-15
GATE_C_FIXED = 30e-15
SWITCH_W = 20.0
PRESENT_X = 1.6
INJECTION_GATE = (12e3, 10e-15)
INJECTION_PIN = (21e3, 10e-15)
# fall of the replica's Vgs per volt that its source (vcm_rf) falls, from a DC sweep at tt and ss
BODY = 0.1
LO_HIGH = 10 ** (1 / 20)


@dataclass(frozen=True)
class Candidate:
    name: str
    width: float = SWITCH_W         # switch width (um)
    x: float = PRESENT_X            # gate capacitance over the Q arm's series capacitor
    injection: bool = True          # injection branches load the LO pins and gates
    esd_c: float = 0.0              # protection per LO pin (F)
    balun_ratio: float = 4.0
    vcm_rf: float = None            # RF common mode held at this level (V), or as the block runs give it
    gate_offset: float = 0.0        # gate DC above the replica's level (V)


def drive_of(candidate):
    return lo.Drive(gate_c=GATE_C_PER_UM * candidate.width + GATE_C_FIXED, x=candidate.x,
                    gate_branch=INJECTION_GATE if candidate.injection else None,
                    pin_branch=INJECTION_PIN if candidate.injection else None,
                    esd_c=candidate.esd_c, balun_ratio=candidate.balun_ratio)


def weak_swing(candidate):
    """The weaker gate's swing of a candidate's LO path with its best L-match."""
    return lo.matched(drive_of(candidate)).weak


def shifts(candidate, vcm_rf):
    """RF common-mode and gate DC moves at a corner whose block runs give vcm_rf. Holding vcm_rf
    lower lowers the replica's Vgs by the body effect, so the gates fall a little further."""
    if candidate.vcm_rf is None:
        return 0.0, candidate.gate_offset
    move = candidate.vcm_rf - vcm_rf
    return move, move * (1 + BODY) + candidate.gate_offset


def variant(network, params, candidate, ratio):
    """The carrier model and the half-circuit parameters of a candidate, from the present ones:
    gate swing about its mean times ratio, the DC moves, switch current scaled with the width."""
    vcm_move, gate_move = shifts(candidate, network.vcm)
    scale = candidate.width / SWITCH_W
    changed = carrier.Carrier.__new__(carrier.Carrier)
    changed.__dict__.update(network.__dict__)
    changed.vcm = network.vcm + vcm_move
    changed.gates = {name: wave.mean() + gate_move + ratio * (wave - wave.mean())
                     for name, wave in network.gates.items()}
    changed.table = carrier.Table(network.table.vg, network.table.v, network.table.current * scale)

    gates = {name: (dc + gate_move, harmonics * ratio) for name, (dc, harmonics) in params.gates.items()}
    # the conductance sweep was taken with the terminals at vcm_rf, so it moves with it
    half = model.Params(**{**params.__dict__, "gates": gates, "switch_g": params.switch_g * scale,
                           "switch_vg": params.switch_vg + vcm_move})
    return changed, half


def components(outputs):
    """Wanted and image of I + jQ for IF phasors (I, Q) with Q lagging I in a good receiver."""
    out_i, out_q = outputs
    return abs(out_i + 1j * out_q) / 2, abs(out_i - 1j * out_q) / 2


def evaluate(network, params, candidate, ratio, kelvin):
    changed, half = variant(network, params, candidate, ratio)
    reference = changed.tone(changed.periodic_state(0.0, 0.0))
    state = None
    for level in carrier_record.LEVELS_DBM[:carrier_record.LEVELS_DBM.index(-5) + 1]:
        state = changed.periodic_state(carrier_record.emf_of(level), 0.0, state)
    _, rows = carrier_record.phase_sweep(changed, reference, carrier_record.emf_of(-5), state)
    worst = max(rows, key=lambda row: max(row[1], row[2]))
    dc_i, dc_q = changed.mix_dc(state)
    theta = math.atan2(-dc_q, dc_i)
    at_worst = changed.tone(changed.periodic_state(carrier_record.emf_of(-5), theta + worst[0], state))
    wanted_ref, image_ref = components(reference)
    wanted, image = components(at_worst)

    chain = model.Chain(half)
    noise = max(model.noise_figure(chain, quad, kelvin)[0] for quad in ("i", "q"))
    peaks = [wave.mean() + LO_HIGH * (wave - wave.mean()) for wave in changed.gates.values()]
    return {
        "swing_ratio": ratio,
        "drop_db": max(worst[1], worst[2]),
        "worst_phase_deg": math.degrees(worst[0]),
        "wanted_drop_db": 20 * math.log10(wanted_ref / wanted),
        "image_db": 20 * math.log10(image / 0.5),
        "gain_i_db": 20 * math.log10(abs(reference[0]) / 0.5),
        "gain_q_db": 20 * math.log10(abs(reference[1]) / 0.5),
        "nf_dsb_db": noise,
        "gate_over_channel_v": max(row[3] for row in rows),
        "gate_peak_lo_high_v": max(float(np.max(wave)) for wave in peaks),
        "vcm_rf_v": changed.vcm,
    }


# CANDIDATES
# Each line changes one or more levers of the present circuit, and every LO path has its own best
# L-match. The combined lines add 150 fF to each LO pin, three times the 45 fF of the present
# four-diode stacks, for the deeper protection that their wider pin swing would need.
ESD_C = 150e-15
CANDIDATES = (
    Candidate("present"),
    Candidate("no_injection_load", injection=False),
    Candidate("balun_1to8", balun_ratio=8.0),
    Candidate("lo_pin_esd", esd_c=ESD_C),
    Candidate("w15_x1", width=15, x=1.0),
    Candidate("w12_x1", width=12, x=1.0),
    Candidate("w15_x07", width=15, x=0.7),
    Candidate("vcm_015", vcm_rf=0.15),
    Candidate("offset_010", gate_offset=0.1),
    Candidate("w15_x07_vcm_015_offset_010", width=15, x=0.7, vcm_rf=0.15, gate_offset=0.1, esd_c=ESD_C),
    Candidate("w12_x07_vcm_015_offset_010", width=12, x=0.7, vcm_rf=0.15, gate_offset=0.1, esd_c=ESD_C),
    Candidate("w15_x07_vcm_015_offset_015", width=15, x=0.7, vcm_rf=0.15, gate_offset=0.15, esd_c=ESD_C),
    Candidate("w15_x07_vcm_015_offset_010_no_injection_load", width=15, x=0.7, vcm_rf=0.15,
              gate_offset=0.1, esd_c=ESD_C, injection=False),
)


def study(network, kelvin, candidates=CANDIDATES):
    """Figures of every candidate at the corner of the block runs, by candidate and figure name."""
    present = weak_swing(candidates[0])
    figures = {}
    for candidate in candidates:
        ratio = weak_swing(candidate) / present
        for name, value in evaluate(network, network.params, candidate, ratio, kelvin).items():
            figures[f"{candidate.name}__{name}"] = value
    return figures


def main():
    try:
        texts = runner.run_all(carrier_record.jobs())
        network = carrier_record.network_of(texts)
        figures = study(network, float(runner.environment("SIGNOFF_TEMP")) + 273.15)
    except (bench.BenchError, runner.BenchError, model.ModelError, lo.NetworkError) as error:
        print(f"carrier study: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
