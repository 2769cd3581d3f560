#!/usr/bin/env python3
"""The Verilog-A model, fitted from block runs at this corner, against the transistor S/H."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

from fit import fit_corner, kit_cells, worse_error, write_model  # noqa: E402
from spicerun import SPICEINIT, BenchError, check_blocks, environment, run_deck  # noqa: E402
from settle import (BAND_V, FULL_V, GUARD_S, WINDOW_S, SettleError,  # noqa: E402
                    measure, read_trace)
from wrdata import DataError  # noqa: E402

OSDI = ROOT / "build/model/ota.osdi"
SOURCE = ROOT / "model/ota.va"
TIMEOUT_S = 1200

# one full-scale step of each sign, each from the reset
TARGETS = [0.8, -0.8]
SIGNS = {0.8: "pos", -0.8: "neg"}

DECK = """abate-skew flip-around S/H, {label}
.include {header}
{includes}
.include {cells}
.include {root}/benches/lib/sh_switches.spice
.include {root}/benches/lib/sh_network.spice
.include {root}/benches/lib/chop_low.spice
.include {root}/benches/lib/supplies.spice
.include {root}/benches/lib/sh_clocks.spice
.option reltol=1e-4

Xdut vdd 0 ibias vocm vcmi inp inn outp outn ph1 chop {dut}
Xsh vddd 0 vip vin vcmi ph1 ph1b ph1e ph2 ph2b inp inn outp outn sh_network

* +0.8 V sampled in the first phi1, -0.8 V in the second
Vip vip_src 0 PWL(0 1.3 404n 1.3 404.5n 0.5)
Vin vin_src 0 PWL(0 0.5 404n 0.5 404.5n 1.3)
Rip vip_src vip 100
Rin vin_src vin 100

.control
set num_threads=1
save outp outn ph2
tran 0.1n 1230n 0 0.2n
let vd = v(outp) - v(outn)
linearize vd ph2
wrdata {data} vd ph2
.endc
.end
"""


def check_model():
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise BenchError(f"{OSDI} is older than {SOURCE}: run make model")


def settle_errors(model, transistor):
    """|t_model - t_transistor| / t_transistor in percent, for each step of TARGETS."""
    errors = {}
    for target in TARGETS:
        if target not in model or target not in transistor:
            raise BenchError(f"no settling time of the {target:+.1f} V step in both S/H runs")
        if not transistor[target] > 0:
            raise BenchError(f"the transistor S/H settles the {target:+.1f} V step in "
                             f"{transistor[target]} ns")
        errors[target] = abs(model[target] - transistor[target]) / transistor[target] * 100
    return errors


def run_sh(folder, name, label, header, includes, dut):
    data = f"{name}.dat"
    text = DECK.format(label=label, header=header, includes=includes, cells=kit_cells(),
                       root=ROOT, dut=dut, data=data)
    run_deck(folder, name, text, outputs=[data], timeout=TIMEOUT_S)
    time, value, clock, _ = read_trace(folder / data)
    _, steps = measure(time, value, clock, TARGETS, FULL_V, BAND_V, WINDOW_S, GUARD_S)
    return {step.target: step.settling * 1e9 for step in steps}


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner = str(environment("SIGNOFF_CORNER"))
        check_blocks(netlist)
        check_model()

        params, figures = fit_corner(folder, header, netlist)
        card = folder / "ota_model.spice"
        write_model(params, card, corner)

        # the S/H runs load the model's library at start-up
        (folder / ".spiceinit").write_text(SPICEINIT + f"osdi {OSDI}\n")

        transistor = run_sh(folder, "sh_transistor", "transistor OTA", header,
                            f".include {netlist}\n.include {ROOT}/cells/ota.spice", "ota")
        model = run_sh(folder, "sh_model", "Verilog-A OTA fitted at this corner", header,
                       f".include {card}", "ota_model")
        errors = settle_errors(model, transistor)
        worst = worse_error(list(errors.values()))
    except (OSError, ValueError, BenchError, SettleError, DataError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    for target in TARGETS:
        sign = SIGNS[target]
        print(f"settle_transistor_{sign}_ns = {transistor[target]:.5g}")
        print(f"settle_model_{sign}_ns = {model[target]:.5g}")
        print(f"settle_err_{sign}_pct = {errors[target]:.4g}")
    print(f"settle_err_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
