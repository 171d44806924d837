#!/usr/bin/env python3
"""Recorded runs on edited copies of the project.

angle:   the conduction-angle sweep of the vb_lo offset resistor (with the blocker too).
step:    the tone bench at a 60 ps and a 19.9 ps maximum step.
carrier: the blocker bench at its two worst corners over the levers of the carrier analysis.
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
STRING_SQUARES = 174.2       # roff plus rlow lengths, held so that vcm_rf stays put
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
            if "tran 60p 3.7u 0 60p" not in text:
                raise RuntimeError("tone.sp has no transient line to edit")
            path.write_text(text.replace("tran 60p 3.7u 0 60p", f"tran 60p 3.7u 0 {step_ps:g}p"))
        return step_ps, simulate(copy(f"step_{step_ps:g}", edit), "tone")

    with ThreadPoolExecutor(2) as pool:
        rows = dict(pool.map(variant, [60, FINE_STEP_PS]))
    coarse, fine = rows[60], rows[FINE_STEP_PS]
    for name in ("gain_i_db", "gain_q_db", "phase_error_deg", "gate_peak_v"):
        print(f"{name}: 60 ps {coarse[name]:.3f}, {FINE_STEP_PS:g} ps {fine[name]:.3f},"
              f" difference {coarse[name] - fine[name]:+.3f}")


# CARRIER LEVERS
CARRIER_CORNERS = ("ss_cold", "ff_hot")
OLD_OTA = "784c7c3"          # the OTA before its sinks and top sources were degenerated
FOLLOWER_BIAS = "9de07a7"    # bias_gen with vcm_rf taken from the replica follower, before the buffer


def edit_text(path, old, new, count=1):
    text = path.read_text()
    if text.count(old) != count:
        raise RuntimeError(f"{path}: expected {count} of '{old}'")
    path.write_text(text.replace(old, new))


def drop_lines(path, prefix):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(prefix)]
    if len(kept) == len(lines):
        raise RuntimeError(f"{path}: no line starts with {prefix}")
    path.write_text("".join(kept))


def committed(revision, cell):
    def edit(folder):
        text = subprocess.run(["git", "show", f"{revision}:cells/{cell}.spice"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout
        (folder / "cells" / f"{cell}.spice").write_text(text)
    return edit


def hold(width):
    def edit(folder):
        edit_text(folder / "cells" / "bb_fb.spice", "cap_mim_m3_1 W=83.5 L=83.5", f"cap_mim_m3_1 W={width:g} L={width:g}")
    return edit


def switch_width(width):
    def edit(folder):
        edit_text(folder / "layout" / "core.py", "SWITCH_W = 15.0", f"SWITCH_W = {width:g}")
        edit_text(folder / "cells" / "mixer_quad.spice", " W=15 nf=3 ", f" W={width:g} nf=3 ", count=4)
        # the chain simulates the drawn quad, so its GDS is drawn again
        subprocess.run([LAYOUT_PYTHON, "layout/core.py", "build/gds"], cwd=folder, check=True,
                       capture_output=True)
    return edit


def lo_level(scale):
    def edit(folder):
        edit_text(folder / "benches" / "chain.py", '"v_rf": TONE_EMF, "f_rf": 917e6, "v_lo": 1.0,',
                  f'"v_rf": TONE_EMF, "f_rf": 917e6, "v_lo": {scale:g},')
    return edit


CARRIER_LEVERS = [
    ("as designed", lambda folder: None),
    ("no common-mode hold capacitors", lambda folder: drop_lines(folder / "cells" / "bb_fb.spice", "xccm_")),
    ("no mix-node DC resistors", lambda folder: drop_lines(folder / "cells" / "bb_fb.spice", "xrdc_")),
    ("neither (the first cut's mix node)", lambda folder: (
        drop_lines(folder / "cells" / "bb_fb.spice", "xccm_"),
        drop_lines(folder / "cells" / "bb_fb.spice", "xrdc_"))),
    ("differential hold halved, 7 pF", hold(59)),
    ("no differential hold (common-mode hold only)", lambda folder: drop_lines(folder / "cells" / "bb_fb.spice", "xchold")),
    ("vcm_rf from the replica follower, no buffer", committed(FOLLOWER_BIAS, "bias_gen")),
    ("OTA of the first cut", committed(OLD_OTA, "bb_ota")),
    ("narrower conduction, roff 11.3 squares", roff(11.3)),
    ("LO 2 dB stronger (gate swing)", lo_level(1.259)),
    ("LO 2 dB weaker (gate swing)", lo_level(0.794)),
    ("wider conduction, roff 0.5 squares", roff(0.5)),
    ("narrower switches, 10 um", switch_width(10)),
    ("wider switches, 22.5 um", switch_width(22.5)),
]


def carrier(*numbers):
    def variant(job):
        number, (label, edit) = job
        folder = copy(f"carrier_{number}", edit)
        figures = []
        for corner in CARRIER_CORNERS:
            # a run that breaks its slope bound or fails is recorded as such, not dropped
            try:
                figures.append(simulate(folder, "blocker", corner))
            except RuntimeError as error:
                lines = str(error).splitlines()
                reason = next((line for line in lines if re.search(r"exceeds|not measured|error", line, re.I)),
                              next((line for line in lines if "blocker" in line), "failed"))
                figures.append({"failed": reason.strip()})
        return figures

    # each blocker run takes five cores, so two variants run at a time
    with ThreadPoolExecutor(2) as pool:
        chosen = [(int(n), CARRIER_LEVERS[int(n)]) for n in numbers] or list(enumerate(CARRIER_LEVERS))
        rows = list(pool.map(variant, chosen))
    heading = " | ".join(f"{corner} aligned I / Q (dB)" for corner in CARRIER_CORNERS)
    print(f"| Lever | {heading} | worst (dB) | reference gain I / Q (dB) |")
    print("|---|" + "---|" * (len(CARRIER_CORNERS) + 2))
    failures = []
    for (_, (label, _)), figures in zip(chosen, rows):
        cells = " | ".join("failed" if "failed" in f else f"{f['drop_i5_db']:.2f} / {f['drop_q5_db']:.2f}"
                           for f in figures)
        measured = [f for f in figures if "failed" not in f]
        worst = f"{max(f['drop_db'] for f in measured):.2f}" if measured else "failed"
        gains = f"{measured[0]['gain_ref_i_db']:.2f} / {measured[0]['gain_ref_q_db']:.2f}" if measured else ""
        print(f"| {label} | {cells} | {worst} | {gains} |")
        failures += [f"{label}, {corner}: {f['failed']}" for corner, f in zip(CARRIER_CORNERS, figures)
                     if "failed" in f]
    for failure in failures:
        print(f"failed: {failure}")


if __name__ == "__main__":
    runs = {"angle": angle, "step": step, "carrier": carrier}
    if len(sys.argv) < 2 or sys.argv[1] not in runs or (sys.argv[2:] and sys.argv[1] != "carrier"):
        sys.exit("usage: sweep.py angle|step|carrier [lever numbers]")
    runs[sys.argv[1]](*sys.argv[2:])
