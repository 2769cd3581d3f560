"""ngspice runs of the project's command benches, checked as signoff checks a deck."""
import math
import os
import re
import subprocess
from pathlib import Path

BLOCKS = ["ota_bias", "ota_core", "ota_stage2", "ota_cmfb"]

# the start-up settings of signoff's own deck runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return Path(value)


def check_blocks(netlist, blocks=BLOCKS):
    text = Path(netlist).read_text()
    missing = [block for block in blocks
               if not re.search(rf"^\.subckt\s+{block}\s", text, re.M | re.I)]
    if missing:
        raise BenchError(f"{netlist} does not define {', '.join(missing)}: "
                         f"the bench's cell must list {', '.join(blocks)}")


def read_printed(text, names, source):
    """The values printed as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{source}: {name} printed {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{source}: {name} = {found[0]} is not a number")
        if not math.isfinite(values[name]):
            raise BenchError(f"{source}: {name} = {found[0]} is not finite")
    return values


def run_deck(folder, name, text, names=(), outputs=(), timeout=600):
    """Run one deck with ngspice in folder; returns its printed values, each checked."""
    folder = Path(folder)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice timed out after {timeout} s")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {done.returncode}, see {name}.log")
    errors = re.findall(r"^\s*error.*$", log, re.M | re.I)
    if errors:
        raise BenchError(f"{deck.name}: {errors[0].strip()}")
    values = read_printed(done.stdout, names, deck.name)
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{deck.name}: wrote no {output}, see {name}.log")
    return values
