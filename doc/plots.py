#!/usr/bin/env python3
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "build" / "records"
CHECK = ROOT / "build" / "signoff" / "demod" / "spec"
WAKEUP = ROOT / "build" / "plots" / "wakeup" / "spec" / "wakeup" / "tt" / "wake.dat"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LEVELS = (("m20", -20), ("m15", -15), ("m10", -10), ("m5", -5), ("p0", 0), ("p5", 5))
FIGURE = {"figsize": (5.0, 3.2), "dpi": 100}


class PlotError(Exception):
    pass


def figures(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing: run make model-records or make check first")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


def carrier_plot():
    fig, axis = plt.subplots(**FIGURE)
    for corner in CORNERS:
        values = figures(RECORDS / "carrier" / "spec" / "carrier" / corner / "command.log")
        gain = min(values["gain_i_db"], values["gain_q_db"])
        axis.plot([level for _, level in LEVELS], [gain - values[f"drop_{key}_db"] for key, _ in LEVELS],
                  marker="o", label=f"{corner}, model")
        check = CHECK / "blocker" / corner / "command.log"
        if check.is_file():
            measured = figures(check)
            axis.plot([-5, 0], [gain - measured["drop_db"], gain - measured["drop_0dbm_db"]], "kx")
    axis.plot([], [], "kx", label="transistors (make check)")
    axis.set_xlabel("carrier at the LO frequency (dBm)")
    axis.set_ylabel("worst channel gain (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "gain_carrier.png")


def tag_plot():
    fig, axis = plt.subplots(**FIGURE)
    for corner in CORNERS:
        path = RECORDS / f"tag_{corner}.csv"
        if not path.is_file():
            raise PlotError(f"{path} is missing: run make model-records first")
        with open(path) as source:
            rows = list(csv.DictReader(source))
        phase = [float(row["tag_phase_deg"]) for row in rows]
        line, = axis.plot(phase, [float(row["gain_rss_db"]) for row in rows], label=f"{corner}, RSS")
        axis.plot(phase, [float(row["gain_i_db"]) for row in rows], color=line.get_color(), alpha=0.35, lw=0.8)
        axis.plot(phase, [float(row["gain_q_db"]) for row in rows], color=line.get_color(), alpha=0.35,
                  lw=0.8, ls="--")
    axis.set_ylim(10, 32)
    axis.set_xlabel("tag carrier phase (deg)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("RSS of I and Q (thick), I (thin), Q (dashed); model", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "gain_tag_phase.png")


def wakeup_plot():
    if not WAKEUP.is_file():
        raise PlotError(f"{WAKEUP} is missing: run make plots")
    rows = [line.split() for line in WAKEUP.read_text().splitlines() if line.strip()]
    header, data = rows[0], [[float(value) for value in row] for row in rows[1:]]
    column = {name: index for index, name in enumerate(header)}
    time = [row[0] * 1e6 for row in data]
    fig, axis = plt.subplots(**FIGURE)
    for name, label in (("cmi", "I output common mode"), ("cmq", "Q output common mode"),
                        ("vblo", "vb_lo"), ("vcm", "vcm_rf"), ("en", "enable")):
        axis.plot(time, [row[column[name]] for row in data], label=label, lw=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("wake-up at tt, transistors", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "wakeup.png")


def main():
    try:
        carrier_plot()
        tag_plot()
        wakeup_plot()
    except (PlotError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
