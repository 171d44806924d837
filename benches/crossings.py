#!/usr/bin/env python3
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import runner

ROOT = runner.ROOT
WORK = ROOT / "build" / "crossings"
TABLE = ROOT / "build" / "crossings.md"
CONFIGS = ["signoff/demod.toml", "signoff/quad.toml", "signoff/rccr.toml", "signoff/inject.toml"]
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", re.MULTILINE | re.DOTALL | re.IGNORECASE)
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command|"
                         r"unable to open input file|^undefined parameter", re.MULTILINE | re.IGNORECASE)

# CROSSINGS
Crossing = namedtuple("Crossing", "process vdd temp res cap")
CROSSINGS = {
    "ss_cold_rlow_clow": Crossing("ss", 1.62, -40, "low", "low"),
    "ff_hot_1v62_rlow_clow": Crossing("ff", 1.62, 85, "low", "low"),
    "ff_hot_1v62_rhigh_chigh": Crossing("ff", 1.62, 85, "high", "high"),
    "tt_rhigh_clow": Crossing("tt", 1.8, 27, "high", "low"),
    "tt_rlow_chigh": Crossing("tt", 1.8, 27, "low", "high"),
    "ss_cold_rhigh_clow": Crossing("ss", 1.62, -40, "high", "low"),
    "ff_hot_rlow_chigh": Crossing("ff", 1.98, 85, "low", "high"),
}

# FIGURES PER BENCH
FIGURES = {
    "baseband": ["headroom_mv", "sat_margin_mv", "low_edge_khz", "high_edge_mhz", "bb_noise_nv"],
    "stability": ["pm_diff_deg", "pm_cm_deg", "pm_vcm_deg"],
    "wakeup": ["wake_us", "bias_us", "ipd_ua"],
    "quad": ["ron_ohm"],
    "rccr": ["iq_phase_deg", "split_db"],
    "inject": ["on_off_db", "ron_ohm", "vcm_rf_v", "vinj_q_mv", "vinj_i_mv", "lo_step_db", "path_angle_deg"],
    "loopback": ["error_db", "channel_error_db", "channel_gain_min_db"],
}

NOTE = """\
Each bench ran once per crossing on a model header written by benches/crossings.py in the form
that signoff uses (sky130A, .option seed=1, no mismatch), with the res and cap corners set apart.
The cells are those that signoff simulates for each bench, with the drawn cells mixer_quad,
lo_rccr and inject extracted by Magic (capacitance only). ipd_ua is taken at the crossing's own
temperature. The limits are those of the rows that hold at every corner, and a figure marked
(missed) misses its limit. bias_us is the project row bias_settle.
"""


class Failed(Exception):
    pass


# CONFIGURATION
def load(path):
    config = tomllib.loads((ROOT / path).read_text())
    if "include" in config:
        included = load(config["include"])
        for key in ("bench", "spec"):
            config[key] = included.get(key, []) + config.get(key, [])
    return config


def limits(configs):
    found = {}
    for config in configs:
        for row in config.get("spec", []):
            # rows held at some corners or conditions only, and stretch rows, judge no crossing
            if "corners" in row or "at" in row or row.get("stretch"):
                continue
            low, high = found.get(row["figure"], (None, None))
            if "min" in row:
                low = row["min"] if low is None else max(low, row["min"])
            if "max" in row:
                high = row["max"] if high is None else min(high, row["max"])
            found[row["figure"]] = (low, high)
    return found


# MODELS, CELLS AND START-UP FILE
def header(name, crossing):
    kit = Path(runner.environment("PDK_ROOT")) / "sky130A" / "libs.tech" / "combined"
    process, res, cap = crossing.process, crossing.res, crossing.cap
    rescap = kit / "rescap" / f"res_{res}__cap_{cap}"
    lines = [f"* {name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit}/continuous/parameters_{part}.spice"
              for part in (f"fet_{process}", f"res_{res}", f"cap_{cap}")]
    lines += [f".include {kit}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {rescap}.spice",
              f".include {rescap}__lin.spice"]
    lines += [".option seed=1", f".temp {crossing.temp}", f".param vdd={crossing.vdd}"]
    path = WORK / name / "header.spice"
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def extraction(project):
    # Only signoff extracts the drawn cells, so the cells come from the netlist that one run of
    # the wake-up bench at typical simulated, the shortest bench that holds every cell.
    folder = WORK / "extraction"
    result = subprocess.run(["signoff", "sim", "signoff/demod.toml", "wakeup", "--corner", "tt",
                             "--samples", "0", "-j", "3", "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    (WORK / "extraction.log").write_text(result.stdout + result.stderr)
    source = folder / "spec" / "wakeup" / "tt" / "cells.spice"
    text = source.read_text() if source.is_file() else ""
    missing = [cell for cell in project["library"]["cells"] if f".subckt {cell} " not in text]
    missing += [f"{cell['name']} extracted" for cell in project.get("cell", [])
                if "layout" in cell and f"* {cell['name']}, extracted by Magic" not in text]
    if missing:
        raise Failed(f"{source} lacks {', '.join(missing)}; see {WORK / 'extraction.log'}")
    return {match.group(1): match.group(0) for match in SUBCIRCUIT.finditer(text)}


def netlist(config, library, subcircuits):
    path = WORK / f"cells_{Path(config).stem}.spice"
    path.write_text("\n\n".join(subcircuits[cell] for cell in library["cells"]) + "\n")
    return path


def start_up(spice):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa", f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
             *spice.get("init", [])]
    folder = WORK / "spice"
    folder.mkdir()
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


# BENCH RUNS
def plain(bench, folder, library, netlist):
    # The deck's own copies of the library cells are dropped, as signoff drops them,
    # because the netlist already defines them.
    schematics = {library["schematic"].format(cell=cell) for cell in library["cells"]}
    lines = [line for line in (ROOT / bench["deck"]).read_text().splitlines()
             if not ((match := runner.INCLUDE.match(line)) and match.group(1) in schematics)]
    source = folder / "source.sp"
    source.write_text("\n".join(lines) + "\n")

    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(netlist))
    text = runner.run(source, bench["name"], {}, waveform=False)
    if "post" in bench:
        command = shlex.split(bench["post"]) + ["--dir", str(folder)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise Failed(f"{bench['post']} failed: {result.stderr.strip()}")
        text += result.stdout
    return text


def command(bench, folder, name, crossing, environment):
    told = {"dir": folder, "corner": name, "seed": "", **crossing._asdict()}
    environment = environment | {f"SIGNOFF_{key.upper()}": str(value) for key, value in told.items()}
    log = folder / "command.log"
    with open(log, "w") as output:
        result = subprocess.run(shlex.split(bench["command"]), cwd=ROOT, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        last = text.strip().splitlines()[-1:] or ["no output"]
        raise Failed(f"{bench['command']} exited with {result.returncode}: {last[0]}")
    return text


def simulate(name, bench, run):
    folder = WORK / name / bench
    folder.mkdir()
    try:
        text = run(folder)
        for log in sorted(folder.glob("*.log")):
            if found := SPICE_ERROR.search(log.read_text()):
                raise Failed(f"{log}: {found.group(0).strip()}")
        return {figure: runner.measured(text, figure) for figure in FIGURES[bench]}
    except (runner.BenchError, Failed, OSError) as error:
        return f"{name} {bench}: {error}"


# TABLE
def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return ""


def cell(value, low, high):
    text = f"{value:.4g}"
    if (low is not None and value < low) or (high is not None and value > high):
        return f"**{text}** (missed)"
    return text


def table(names, results, bounds):
    lines = ["| Crossing | Process | vdd (V) | Temperature (C) | Res | Cap |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {name} | {CROSSINGS[name].process} | {CROSSINGS[name].vdd} |"
              f" {CROSSINGS[name].temp} | {CROSSINGS[name].res} | {CROSSINGS[name].cap} |"
              for name in names]
    lines += ["", "| Figure | Limit | " + " | ".join(names) + " |",
              "|---|---|" + "---|" * len(names)]
    for bench, figures in FIGURES.items():
        for figure in figures:
            low, high = bounds.get(f"{bench}.{figure}", (None, None))
            row = []
            for name in names:
                result = results[name, bench]
                row.append("failed" if isinstance(result, str) else cell(result[figure], low, high))
            lines.append(f"| {bench}.{figure} | {limit_text(low, high)} | " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n\n" + NOTE


def main(argv):
    names = argv[1:] or list(CROSSINGS)
    unknown = [name for name in names if name not in CROSSINGS]
    if unknown:
        print(f"crossings.py: no crossing {', '.join(unknown)}; known: {' '.join(CROSSINGS)}",
              file=sys.stderr)
        return 2
    started = time.monotonic()

    configs = {path: load(path) for path in CONFIGS}
    benches = {bench["name"]: (bench, path) for path, config in configs.items()
               for bench in config.get("bench", [])}
    bounds = limits(configs.values())
    project = configs[CONFIGS[0]]

    # SETUP
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    try:
        os.environ["SPICE_USERINIT_DIR"] = str(start_up(project.get("spice", {})))
        os.environ["OPENBLAS_NUM_THREADS"] = "1"
        subcircuits = extraction(project)
        netlists = {path: netlist(path, config["library"], subcircuits)
                    for path, config in configs.items()}
        headers = {name: header(name, CROSSINGS[name]) for name in names}
    except (runner.BenchError, Failed, OSError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1
    environment = dict(os.environ)

    # RUNS
    # The command benches (the loopback's two ngspice runs) go in a thread of their own while
    # the decks run one at a time here, which keeps the run to three cores. Only this thread
    # changes os.environ, which runner.run reads; the commands get their own copy.
    commands = [bench for bench in FIGURES if "command" in benches[bench][0]]

    def command_run(name, bench, folder):
        settings, config = benches[bench]
        return command(settings, folder, name, CROSSINGS[name],
                       environment | {"SIGNOFF_HEADER": str(headers[name]),
                                      "SIGNOFF_NETLIST": str(netlists[config])})

    def deck_run(bench, folder):
        settings, config = benches[bench]
        return plain(settings, folder, configs[config]["library"], netlists[config])

    def command_runs():
        return {(name, bench): simulate(name, bench, lambda folder: command_run(name, bench, folder))
                for name in names for bench in commands}

    results = {}
    with ThreadPoolExecutor(1) as pool:
        future = pool.submit(command_runs)
        for name in names:
            os.environ["SIGNOFF_HEADER"] = str(headers[name])
            for bench in FIGURES:
                if bench not in commands:
                    results[name, bench] = simulate(name, bench, lambda folder: deck_run(bench, folder))
        results.update(future.result())

    # REPORT
    text = table(names, results, bounds)
    TABLE.write_text(text)
    print(text)
    print(f"{len(names)} crossings in {time.monotonic() - started:.0f} s, table in {TABLE}")
    failures = [result for result in results.values() if isinstance(result, str)]
    for failure in failures:
        print(f"crossings.py: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
