#!/usr/bin/env python3
"""Input offset shift of the OTA under a linear threshold gradient over the drawn core."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from gradient import DIRECTIONS, GradientError, gradient_netlist, worst_shift  # noqa: E402

SLOPE_MV_UM = 0.5
CORE = "ota_core"
GATES = ["inp", "inn", "vcmfb"]
BLOCKS = ["ota_bias", "ota_core", "ota_stage2", "ota_cmfb"]
NAMES = {"+x": "plus_x", "-x": "minus_x", "+y": "plus_y", "-y": "minus_y"}
TIMEOUT_S = 600

DECK = """abate-skew input offset at vcmi, threshold gradient {label}
.include {header}
.include {netlist}
.include {root}/cells/ota.spice
.include {root}/benches/lib/supplies.spice
.include {root}/benches/lib/ol_fixture.spice

.control
set num_threads=1
op
let offset_mv = -1000 * v(servo)
echo "offset_mv = $&offset_mv"
.endc
.end
"""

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


def check_blocks(netlist):
    text = netlist.read_text()
    missing = [block for block in BLOCKS
               if not re.search(rf"^\.subckt\s+{block}\s", text, re.M | re.I)]
    if missing:
        raise BenchError(f"{netlist} does not define {', '.join(missing)}: "
                         f"the bench's cell must list {', '.join(BLOCKS)}")


def offset(folder, name, label, header, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(label=label, header=header, netlist=netlist, root=ROOT))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice timed out after {TIMEOUT_S} s")
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {done.returncode}, see {name}.log")
    errors = re.findall(r"^\s*error.*$", done.stdout + done.stderr, re.M | re.I)
    if errors:
        raise BenchError(f"{deck.name}: {errors[0].strip()}")
    values = re.findall(r"^offset_mv = (\S+)\s*$", done.stdout, re.M)
    if len(values) != 1:
        raise BenchError(f"{deck.name}: no offset printed, see {name}.log")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{deck.name}: offset_mv = {values[0]} is not a number")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ext", default=str(ROOT / "build/layout/ota_core.ext"),
                        help="flattened Magic extraction of the core, with its net names")
    args = parser.parse_args(argv)
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        check_blocks(netlist)
        (folder / ".spiceinit").write_text(SPICEINIT)

        copies = {}
        for direction in DIRECTIONS:
            text, _, _ = gradient_netlist(args.ext, netlist, CORE, GATES, SLOPE_MV_UM,
                                          direction)
            copies[direction] = folder / f"grad_{NAMES[direction]}.spice"
            copies[direction].write_text(text)

        baseline = offset(folder, "grad_none", "none", header, netlist)
        offsets = {}
        for direction, copy in copies.items():
            label = f"{SLOPE_MV_UM} mV/um along {direction}"
            offsets[direction] = offset(folder, copy.stem, label, header, copy)
        moved, worst = worst_shift(baseline, offsets)
    except (OSError, GradientError, BenchError) as error:
        print(f"grad: {error}", file=sys.stderr)
        return 1

    print(f"offset_mv = {baseline:.6g}")
    for direction, shift in moved.items():
        print(f"shift_{NAMES[direction]}_mv = {shift:.6g}")
    print(f"shift_mv = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
