#!/usr/bin/env python3
"""Recorded runs on edited copies of the project.

angle:   the conduction-angle sweep of the vb_lo offset resistor (with the blocker too).
step:    the tone bench at a 60 ps and a 19.9 ps maximum step.
carrier: the carrier model at every corner over the LO-path candidates of the carrier analysis.
"""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "sweep"
OFFSET_LINE = re.compile(r"^(xroff g vb_lo vss sky130_fd_pr__res_high_po W=1 L=)(\S+)", re.MULTILINE)
LOW_LINE = re.compile(r"^(xrlow vb_lo vss vss sky130_fd_pr__res_high_po W=1 L=)(\S+)", re.MULTILINE)
STRING_SQUARES = 144.7       # roff plus rlow lengths, held so that vcm_rf stays put
LAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def copy(name, edit):
    folder = WORK / name
    if folder.exists():
        shutil.rmtree(folder)
    for part in ("cells", "benches", "signoff", "logic", "layout"):
        shutil.copytree(ROOT / part, folder / part)
    for part in ("logic", "gds"):
        shutil.copytree(ROOT / "build" / part, folder / "build" / part)
    edit(folder)
    return folder


def simulate(folder, bench, corner="tt"):
    result = subprocess.run(["signoff", "sim", "signoff/demod.toml", bench, "--corner", corner,
                             "--samples", "0"], cwd=folder, capture_output=True, text=True)
    # a missed row still exits non-zero, so the figures line decides whether the run gave values
    line = next((line for line in result.stdout.splitlines()
                 if line.startswith(f"{bench} {corner}:")), None)
    figures = {} if line is None else dict(
        (key, float(value)) for key, value in
        re.findall(r"(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)", line.split(":", 1)[1]))
    if not figures or "not measured" in result.stdout:
        raise RuntimeError(f"{folder}: {bench} failed\n{result.stdout}{result.stderr}")
    return figures


def roff(length):
    def edit(folder):
        path = folder / "cells" / "bias_gen.spice"
        text, offsets = OFFSET_LINE.subn(lambda m: m.group(1) + f"{length:g}", path.read_text())
        text, lows = LOW_LINE.subn(lambda m: m.group(1) + f"{STRING_SQUARES - length:g}", text)
        if (offsets, lows) != (1, 1):
            raise RuntimeError("bias_gen.spice has no single roff and rlow line to edit")
        path.write_text(text)
    return edit


def angle():
    def variant(length):
        folder = copy(f"angle_{length:g}", roff(length))
        return length, simulate(folder, "tone"), simulate(folder, "blocker")

    lengths = [2.2, 11.3, 22.6, 45.2]
    with ThreadPoolExecutor(2) as pool:
        rows = list(pool.map(variant, lengths))
    print("| roff (squares) | vb_lo (V) | conduction (deg) | I/Q overlap (deg) | gain (dB) |"
          " phase error (deg) | drop -5 dBm (dB) |")
    print("|---|---|---|---|---|---|---|")
    for length, tone, blocker in rows:
        print(f"| {length:g} | {tone['vb_lo_v']:.3f} | {tone['conduction_deg']:.0f} |"
              f" {tone['overlap_deg']:.0f} | {tone['gain_min_db']:.2f} |"
              f" {tone['phase_error_deg']:.2f} | {blocker['drop_db']:.2f} |")


# A maximum step of exactly 20 ps stops ngspice at the clock's fall at 93.75 ns ("timestep too
# small"), so the fine run takes 19.9 ps.
FINE_STEP_PS = 19.9


def step():
    def variant(step_ps):
        def edit(folder):
            path = folder / "benches" / "tone.sp"
            text = path.read_text()
            if "tran 60p 2.6u 0 60p" not in text:
                raise RuntimeError("tone.sp has no transient line to edit")
            path.write_text(text.replace("tran 60p 2.6u 0 60p", f"tran 60p 2.6u 0 {step_ps:g}p"))
        return step_ps, simulate(copy(f"step_{step_ps:g}", edit), "tone")

    with ThreadPoolExecutor(2) as pool:
        rows = dict(pool.map(variant, [60, FINE_STEP_PS]))
    coarse, fine = rows[60], rows[FINE_STEP_PS]
    for name in ("gain_i_db", "gain_q_db", "phase_error_deg", "gate_peak_v"):
        print(f"{name}: 60 ps {coarse[name]:.3f}, {FINE_STEP_PS:g} ps {fine[name]:.3f},"
              f" difference {coarse[name] - fine[name]:+.3f}")


# LO-PATH CANDIDATES ON THE CARRIER MODEL
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LANDED = "2ad7fd4"           # the LO path before the gate-overdrive redesign


def edit_text(path, old, new, count=1):
    text = path.read_text()
    if text.count(old) != count:
        raise RuntimeError(f"{path}: expected {count} of '{old}'")
    path.write_text(text.replace(old, new))


def landed(folder):
    """The whole project at the landed commit, with today's carrier record, which sweeps the
    carrier phase, in place of its own."""
    shutil.rmtree(folder)
    folder.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", LANDED], cwd=ROOT, capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x"], cwd=folder, input=archive, check=True)
    for name in ("carrier.py", "carrier_record.py"):
        shutil.copy(ROOT / "model" / name, folder / "model" / name)
    subprocess.run(["make", "all"], cwd=folder, check=True, capture_output=True)


def arm_resistors(length):
    def edit(folder):
        edit_text(folder / "cells" / "lo_rccr.spice", "W=2 L=13.66", f"W=2 L={length:g}", count=4)
    return edit


def gate_offset(folder):
    """vb_lo 80 mV above the replica's gate instead of 22 mV below it: the mirror feeds vb_lo,
    and the offset resistor sits between vb_lo and g."""
    path = folder / "cells" / "bias_gen.spice"
    edit_text(path, "xroff g vb_lo vss sky130_fd_pr__res_high_po W=1 L=2.2",
              "xroff vb_lo g vss sky130_fd_pr__res_high_po W=1 L=12.3")
    edit_text(path, "xrlow vb_lo vss vss sky130_fd_pr__res_high_po W=1 L=142.5",
              "xrlow g vss vss sky130_fd_pr__res_high_po W=1 L=144.7")
    edit_text(path, "xmps g pg vdd vdd", "xmps vb_lo pg vdd vdd")


def switch_width(width):
    def edit(folder):
        edit_text(folder / "layout" / "core.py", "SWITCH_W = 19.98", f"SWITCH_W = {width:g}")
        edit_text(folder / "cells" / "mixer_quad.spice", " W=19.98 nf=6 ", f" W={width:g} nf=6 ", count=4)
        # the chain simulates the drawn quad, so its GDS is drawn again
        subprocess.run([LAYOUT_PYTHON, "layout/core.py", "build/gds"], cwd=folder, check=True,
                       capture_output=True)
    return edit


def bias_not_lowered(folder):
    edit_text(folder / "cells" / "bias_gen.spice", "xrlow vb_lo vss vss sky130_fd_pr__res_high_po W=1 L=142.5",
              "xrlow vb_lo vss vss sky130_fd_pr__res_high_po W=1 L=172")


CANDIDATES = [
    ("LO path as landed (2ad7fd4)", landed),
    ("as built", lambda folder: None),
    ("arm R 10 % higher (wRC 1.01)", arm_resistors(15.05)),
    ("arm R 8 % lower (wRC 0.85)", arm_resistors(12.48)),
    ("gate bias 80 mV above the replica", gate_offset),
    ("switches 15 um", switch_width(15)),
    ("switches 25 um", switch_width(25)),
    ("vcm_rf and vb_lo not lowered", bias_not_lowered),
]


def carrier(*numbers):
    def variant(job):
        number, (label, edit) = job
        folder = copy(f"lo_{number}", edit)
        result = subprocess.run(["signoff", "sim", "benches/records.toml", "carrier", "--corner", ",".join(CORNERS),
                                 "--samples", "0"], cwd=folder, capture_output=True, text=True)
        figures = {}
        for corner in CORNERS:
            line = next((line for line in result.stdout.splitlines() if line.startswith(f"carrier {corner}:")), "")
            figures[corner] = dict((key, float(value)) for key, value in
                                   re.findall(r"(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)", line))
        return figures

    # each carrier record runs five block decks at four corners, so two candidates run at a time
    with ThreadPoolExecutor(2) as pool:
        chosen = [(int(n), CANDIDATES[int(n)]) for n in numbers] or list(enumerate(CANDIDATES))
        rows = list(pool.map(variant, chosen))
    print("| Candidate | " + " | ".join(f"{corner}: drop aligned / worst phase (dB), gate over channel (V)"
                                        for corner in CORNERS) + " | gain, worst channel and corner (dB) |")
    print("|---|" + "---|" * (len(CORNERS) + 1))
    for (_, (label, _)), figures in zip(chosen, rows):
        cells = []
        for corner in CORNERS:
            f = figures[corner]
            cells.append("failed" if "drop_m5_db" not in f else
                         f"{f['drop_m5_db']:.2f} / {f['drop_m5_worst_db']:.2f}, {f['gate_over_channel_m5_v']:.2f}")
        gains = [min(f["gain_i_db"], f["gain_q_db"]) for f in figures.values() if "gain_i_db" in f]
        gain = f"{min(gains):.2f}" if gains else "failed"
        print(f"| {label} | " + " | ".join(cells) + f" | {gain} |")


if __name__ == "__main__":
    runs = {"angle": angle, "step": step, "carrier": carrier}
    if len(sys.argv) < 2 or sys.argv[1] not in runs or (sys.argv[2:] and sys.argv[1] != "carrier"):
        sys.exit("usage: sweep.py angle|step|carrier [candidate numbers]")
    runs[sys.argv[1]](*sys.argv[2:])
