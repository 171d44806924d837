#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
FALLBACK_FOLDER = ROOT / "build" / "logic_bench"
TIMEOUT_S = 300
SHOWN_LINES = 12

# figure, top module, testbench
BENCHES = [
    ("failures", "tb_rx_seq", LOGIC / "tb_rx_seq.sv"),
    ("reset_unknowns", "tb_rx_seq_reset", LOGIC / "tb_rx_seq_reset.sv"),
]


class BenchError(Exception):
    pass


def figure(text, name):
    """The count that the testbench printed exactly once as 'name = N'."""
    candidates = [line for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not candidates:
        raise BenchError(f"no '{name} = N' line")
    if len(candidates) > 1:
        raise BenchError(f"{len(candidates)} '{name}' lines")
    match = re.fullmatch(rf"{name} = (\d+)", candidates[0].strip())
    if not match:
        raise BenchError(f"garbled line: {candidates[0]!r}")
    return int(match.group(1))


def tool(arguments, log, folder):
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{arguments[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{arguments[0]} ran past {TIMEOUT_S} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{arguments[0]} failed with code {result.returncode}, see {log}")
    return result


def measure(name, top, sources, folder):
    """Compiles and runs one testbench in folder, and returns its figure."""
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)

    compiled = tool(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program), *map(str, sources)],
                    folder / f"{top}.compile.log", folder)
    if compiled.stderr.strip():
        print(compiled.stderr.rstrip(), file=sys.stderr)

    # -N turns a $stop into a failed run
    run = tool(["vvp", "-N", str(program)], folder / f"{top}.log", folder)
    value = figure(run.stdout, name)
    if value > 0:
        shown = [line for line in run.stdout.splitlines() if not line.startswith(name)]
        print("\n".join(shown[:SHOWN_LINES]), file=sys.stderr)
    return value


def main(argv):
    parser = argparse.ArgumentParser(description="Icarus testbenches of rx_seq")
    parser.add_argument("--rtl", type=Path, default=LOGIC / "rx_seq.sv", help="sequencer source to test")
    arguments = parser.parse_args(argv[1:])

    folder = Path(os.environ.get("SIGNOFF_DIR") or FALLBACK_FOLDER).resolve()
    figures = {}
    try:
        if not arguments.rtl.is_file():
            raise BenchError(f"{arguments.rtl} is missing")
        folder.mkdir(parents=True, exist_ok=True)
        for name, top, testbench in BENCHES:
            figures[name] = measure(name, top, [testbench, arguments.rtl.resolve()], folder)
    except BenchError as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1

    # Printed only once both benches have run, so that a failure leaves no figure
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
