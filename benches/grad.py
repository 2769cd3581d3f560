#!/usr/bin/env python3
"""Input offset shift under a linear threshold gradient on the core's pair and load fingers."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from gradient import DIRECTIONS, GradientError, gradient_netlist, worst_shift  # noqa: E402
from spicerun import SPICEINIT, BenchError, check_blocks, environment, run_deck  # noqa: E402

SLOPE_MV_UM = 0.5
CORE = "ota_core"
GATES = ["inp", "inn", "vcmfb"]
NAMES = {"+x": "plus_x", "-x": "minus_x", "+y": "plus_y", "-y": "minus_y"}
TIMEOUT_S = 600

DECK = """abate-skew input offset at vcmi, threshold gradient {label}
.include {header}
.include {netlist}
.include {root}/cells/ota.spice
.include {root}/benches/lib/supplies.spice
.include {root}/benches/lib/ol_fixture.spice
.include {root}/benches/lib/chop_low.spice

.control
set num_threads=1
op
let offset_mv = -1000 * v(servo)
echo "offset_mv = $&offset_mv"
.endc
.end
"""


def offset(folder, name, label, header, netlist):
    text = DECK.format(label=label, header=header, netlist=netlist, root=ROOT)
    return run_deck(folder, name, text, ["offset_mv"], timeout=TIMEOUT_S)["offset_mv"]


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
