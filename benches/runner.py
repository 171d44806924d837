import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
QUOTED_ROOT = re.compile(r'"\$ROOT/([^"]+)"')

# nominal equivalent source voltage of each injection path, constants of the datasheet
INJECTION_VINJ_I = 1.42e-3
INJECTION_VINJ_Q = 1.42e-3


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def expand(path, seen=()):
    """Deck text with project-relative includes inlined and $ROOT resolved."""
    if path in seen:
        raise BenchError(f"{path}: included twice")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not match.group(1).startswith("/"):
            lines.extend(expand(ROOT / match.group(1), seen + (path,)))
        else:
            lines.append(QUOTED_ROOT.sub(link, line).replace("$ROOT", str(ROOT)))
    return lines


def link(match):
    """A quoted $ROOT path becomes a link in the run folder, as signoff does for decks,
    because ngspice lowercases a quoted path in a code model's arguments."""
    target = ROOT / match.group(1)
    if not target.is_file():
        raise BenchError(f"{target} is missing: run make first")
    folder = Path(environment("SIGNOFF_DIR"))
    name = "cosim_" + re.sub(r"[^a-z0-9]", "_", target.name.lower())
    path = folder / name
    # runs in parallel threads may race to make the same link
    try:
        path.symlink_to(target)
    except FileExistsError:
        if path.resolve() != target.resolve():
            raise BenchError(f"{path} exists and is not a link to {target}")
    return f'"./{name}"'


def run(deck, name, params, waveform=True):
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    body = expand(ROOT / deck)
    title, body = body[0], body[1:]
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    # the control section sees the same values as variables ($t_stop)
    for line in body:
        lines.append(line)
        if line.strip().lower() == ".control":
            lines += [f"set {key} = {value}" for key, value in params.items()]
            # each run writes its own waveform file, so runs can share the folder
            lines.append(f"set run_data = {name}.dat")
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")

    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^(Error|.*failed!)", text, re.MULTILINE):
        raise BenchError(f"{log}: ngspice failed")
    if waveform and not (folder / f"{name}.dat").is_file():
        raise BenchError(f"{log}: no waveform written")
    return text


def run_all(jobs):
    """Each job its own ngspice process, all at once; their logs by run name."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {name: pool.submit(run, deck, name, params, False)
                   for name, (deck, params) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def measured(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"no {name} in the log")
    return float(match.group(1))


def write_par(name, values):
    folder = Path(environment("SIGNOFF_DIR"))
    text = "".join(f"{key} = {value!r}\n" for key, value in values.items())
    (folder / name).write_text(text)
