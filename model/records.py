#!/usr/bin/env python3
import argparse
import csv
import math
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import carrier_record  # noqa: E402
import demod_model as model  # noqa: E402

PHASE_SAMPLES = 1000
PHASE_SEED = 11


def db(value):
    return 20 * math.log10(abs(value))


def tag_sweep(params):
    """Gain and IF phase of I and Q, and the RSS gain, for tag replies at random carrier phases,
    gains over the available source voltage of the reply's envelope."""
    chain = model.Chain(params)
    phases = np.sort(np.random.default_rng(PHASE_SEED).uniform(0, 2 * math.pi, PHASE_SAMPLES))
    # the I/Q vector is read along the IF phase of I's output for a reply at carrier phase 0
    reference = chain.tag(0.0)[0]
    axis = reference / abs(reference)
    rows = []
    for phase in phases:
        out_i, out_q = chain.tag(phase)
        angle = math.atan2(np.real(out_q * np.conj(axis)), np.real(out_i * np.conj(axis)))
        rows.append({
            "tag_phase_deg": math.degrees(phase),
            "gain_i_db": db(out_i / 0.5) if abs(out_i) > 0 else -math.inf,
            "gain_q_db": db(out_q / 0.5) if abs(out_q) > 0 else -math.inf,
            "phase_i_deg": math.degrees(np.angle(out_i)),
            "phase_q_deg": math.degrees(np.angle(out_q)),
            "gain_rss_db": db(math.hypot(abs(out_i), abs(out_q)) / 0.5),
            "angle_error_deg": math.degrees(model.wrap(angle - phase)),
        })
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as output:
        writer = csv.DictWriter(output, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.5f}" for key, value in row.items()})


def tag_record(runs, out):
    lines = ["| Corner | SSB gain I, Q (dB) | I/Q phase error (deg) | RSS gain over tag phase (dB) | "
             "RSS spread (dB) | spread of the I/Q angle less the tag phase (deg) |",
             "|---|---|---|---|---|---|"]
    for name, path in runs:
        params = model.load_params(path)
        gain_i, gain_q, phase_error = model.conversion_gain(model.Chain(params))
        rows = tag_sweep(params)
        write_csv(out / f"tag_{name}.csv", rows)
        rss = [row["gain_rss_db"] for row in rows]
        angle = [row["angle_error_deg"] for row in rows]
        lines.append(f"| {name} | {gain_i:.2f}, {gain_q:.2f} | {phase_error:.2f} | {min(rss):.2f} to "
                     f"{max(rss):.2f} | {max(rss) - min(rss):.2f} | {max(angle) - min(angle):.2f} |")
    return lines


def noise_record(runs):
    lines = ["| Run | Temperature (C) | NF I (dB) | NF Q (dB) | switch share | baseband share |",
             "|---|---|---|---|---|---|"]
    for name, path in runs:
        params = model.load_params(path)
        chain = model.Chain(params)
        kelvin = params.temp_c + 273.15
        nf_i, parts = model.noise_figure(chain, "i", kelvin)
        nf_q, _ = model.noise_figure(chain, "q", kelvin)
        total = sum(parts.values())
        lines.append(f"| {name} | {params.temp_c:.0f} | {nf_i:.2f} | {nf_q:.2f} | "
                     f"{parts['switches'] / total:.2f} | {parts['baseband'] / total:.2f} |")
    return lines


LEVELS = tuple((carrier_record.level_key(dbm), f"{dbm:+d}" if dbm else "0")
               for dbm in carrier_record.LEVELS_DBM)


def printed(path):
    """Figures that a bench printed as NAME = VALUE lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise model.ModelError(f"{path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise model.ModelError(f"{path}: can't read '{line}'") from None
    return values


def carrier_record(runs):
    """Worst channel's drop against carrier level, from the carrier bench's printed figures."""
    lines = ["| Corner | gain I, Q (dB) | " + " | ".join(f"{level} dBm" for _, level in LEVELS) + " |",
             "|---|---|" + "---|" * len(LEVELS)]
    for name, path in runs:
        values = printed(path)
        try:
            drops = [values[f"drop_{key}_db"] for key, _ in LEVELS]
            gains = values["gain_i_db"], values["gain_q_db"]
        except KeyError as error:
            raise model.ModelError(f"{path}: no figure {error}") from None
        lines.append(f"| {name} | {gains[0]:.2f}, {gains[1]:.2f} | "
                     + " | ".join(f"{drop:.2f}" for drop in drops) + " |")
    return lines


def runs_of(arguments):
    runs = []
    for argument in arguments:
        name, _, path = argument.partition("=")
        if not path:
            raise model.ModelError(f"{argument}: NAME=PATH expected")
        runs.append((name, Path(path)))
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=("tag", "noise", "carrier"))
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("runs", nargs="+",
                        help="NAME=path/to/model_params.json, or NAME=path/to/command.log of the carrier bench")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        runs = runs_of(arguments.runs)
        records = {"tag": lambda: tag_record(runs, arguments.out), "noise": lambda: noise_record(runs),
                   "carrier": lambda: carrier_record(runs)}
        lines = records[arguments.record]()
    except model.ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    (arguments.out / f"{arguments.record}.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
