#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "logic" / "flow"
CORNERS = ("slow", "fast")
THREADS = 2
QUERIED = ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "OPENROAD_EXE", "KLAYOUT_DRC_FILE",
           *(f"{corner.upper()}_LIB_FILES" for corner in CORNERS))

TROUBLE = re.compile(r"^\s*(Error|Warning)\b|\[(ERROR|WARNING)\b")
SLACK = re.compile(r"worst slack (max|min) (-?\d+(?:\.\d+)?)")
ROUTER_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


# REPORTS
def corner_slacks(text, source):
    """Worst setup and hold slack in ns from the log of timing.tcl at one corner."""
    found = {}
    for line in text.splitlines():
        if TROUBLE.search(line):
            raise FlowError(f"{source} has '{line.strip()}'")
        if line.startswith("worst slack"):
            match = SLACK.fullmatch(line.strip())
            if not match or match[1] in found:
                raise FlowError(f"{source}: can't read '{line.strip()}'")
            found[match[1]] = float(match[2])
    if set(found) != {"max", "min"}:
        raise FlowError(f"{source} has no worst {' or '.join(sorted({'max', 'min'} - set(found)))} slack")
    return found["max"], found["min"]


def worst(slacks):
    """Lowest setup and hold slack over {corner: (setup, hold)}, each as (slack, corner)."""
    if not slacks:
        raise FlowError("no corner was timed")
    setup = min((values[0], corner) for corner, values in slacks.items())
    hold = min((values[1], corner) for corner, values in slacks.items())
    return setup, hold


def router_violations(path):
    """Violations left by the detailed router and nets that break the antenna rule after it."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"can't read the router's metrics: {error}") from None
    counts = []
    for key in ROUTER_METRICS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{path} has no count {key} (found {value!r})")
        counts.append(value)
    return sum(counts)


def drc_items(path):
    """Markers in KLayout's DRC report of the final GDS."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"can't read the DRC report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path} is not a KLayout report with an item list")
    return len(items.findall("item"))


# FLOW
class Flow:
    def __init__(self, folder):
        self.work = folder / "orfs"
        self.timing = folder / "sta"
        flow_home = os.environ.get("FLOW_HOME", "")
        if not Path(flow_home, "Makefile").is_file():
            raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD flow")
        self.command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
                        f"WORK_HOME={self.work}", f"NUM_CORES={THREADS}"]

        # A make above us must not lend its job slots or flags to the flow
        self.environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        self.environment["XDG_RUNTIME_DIR"] = str(self.work / "runtime")

    def query(self):
        done = subprocess.run([*self.command, "-s", *(f"print-{name}" for name in QUERIED)], cwd=ROOT, env=self.environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
        if done.returncode:
            raise FlowError(f"the flow can't read {DESIGN / 'config.mk'}: {done.stderr.strip()[-300:]}")
        found = dict(line.split(": ", 1) for line in done.stdout.splitlines() if ": " in line)
        missing = [name for name in QUERIED if not found.get(name, "").strip()]
        if missing:
            raise FlowError(f"the flow sets no {', '.join(missing)}")
        return {name: found[name].strip() for name in QUERIED}

    def run(self):
        for folder in (self.work, self.timing):
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
        (self.work / "runtime").mkdir(mode=0o700)
        settings = self.query()

        # KLayout deck on one thread
        deck = Path(settings["KLAYOUT_DRC_FILE"]).read_text()
        deck, count = re.subn(r"\bthreads\(\d+\)", "threads(1)", deck)
        if count != 1:
            raise FlowError(f"{settings['KLAYOUT_DRC_FILE']} sets its threads {count} times, not once")
        own_deck = self.work / Path(settings["KLAYOUT_DRC_FILE"]).name
        own_deck.write_text(deck)

        # Synthesis to the final stage, then DRC of the GDS
        log = self.work / "make.log"
        with open(log, "w") as stream:
            done = subprocess.run([*self.command, f"KLAYOUT_DRC_FILE={own_deck}", "finish", "drc"], cwd=self.work,
                                  env=self.environment, stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        if done.returncode:
            raise FlowError(f"the flow exited with {done.returncode}; see {log}")

        results, logs, reports = (Path(settings[name]) for name in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"))
        for path in (results / "6_final.odb", results / "6_final.spef", logs / "6_report.log"):
            if not path.is_file():
                raise FlowError(f"the flow left no {path}")

        slacks = {corner: self.time(settings, corner, results) for corner in CORNERS}
        violations = router_violations(logs / "5_2_route.json") + drc_items(reports / "6_drc.lyrdb")
        return slacks, violations

    def time(self, settings, corner, results):
        libraries = settings[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1 or not Path(libraries[0]).is_file():
            raise FlowError(f"corner {corner} needs one Liberty file, not {libraries}")
        environment = self.environment | {"FLOW_LIBERTY": libraries[0], "FLOW_ODB": str(results / "6_final.odb"),
                                          "FLOW_SPEF": str(results / "6_final.spef"), "FLOW_SDC": str(DESIGN / "constraint.sdc")}
        log = self.timing / f"{corner}.log"
        with open(log, "w") as stream:
            done = subprocess.run([settings["OPENROAD_EXE"], "-no_init", "-no_splash", "-exit", "-threads", "1",
                                   str(DESIGN / "timing.tcl")], cwd=self.timing, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        if done.returncode:
            raise FlowError(f"OpenSTA exited with {done.returncode} at corner {corner}; see {log}")
        return corner_slacks(log.read_text(), log)


def main():
    parser = argparse.ArgumentParser(description="Run rx_seq through the OpenROAD flow and print its slack and violations.")
    parser.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()
    folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")

    try:
        slacks, violations = Flow(folder.resolve()).run()
        (setup, setup_corner), (hold, hold_corner) = worst(slacks)
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"flow: worst setup slack at {setup_corner}, worst hold slack at {hold_corner}, logs in {folder}", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}\nhold_slack_ns = {hold:.4f}\ndrc_errors = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
