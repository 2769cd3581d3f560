#!/usr/bin/env python3
"""Parameters of the Verilog-A model ota_va, fitted from block runs of the OTA at one corner."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from spicerun import SPICEINIT, BenchError, check_blocks, environment, read_printed  # noqa: E402
import spicerun  # noqa: E402
from loopgain import LoopError, dc_phase, margin, read_injections, return_ratio  # noqa: E402
from wrdata import DataError, read_columns  # noqa: E402

PARAMETERS = ["vos", "gm1", "i1max", "r1", "r1cm", "c1", "gm2", "r2", "c2", "cc", "rz", "cin",
              "gcm", "ron_rst", "idd", "rbias"]
TIMEOUT_S = 300
R1_AGREEMENT = 1.5

# Y-parameter reading bands: conductances where they are flat, capacitances and rz above
# the 1 F ports' own error (a few hundred hertz) and below the devices' high-frequency terms
LOW_BAND_HZ = (100.0, 10e3)
CAP_BAND_HZ = (10e3, 1e6)

# The two-pole fit stops 20 dB below unity gain. Above that the response is shaped by poles
# that a two-pole, one-zero form can't follow, and they would pull p2 and the zero.
FIT_FLOOR = 0.1

SLEW_SPAN_V = 0.6
SLEW_START_S = 10e-6
SLEW_RAMP_S = 100e-6
SLEW_STEPS = 240
SLEW_SLOPE_WINDOW_V = 0.01
# the slope at the ends of the sweep, against the slope at 0, below which they count as plateaus
PLATEAU_SLOPE_SHARE = 0.1


# the fit's failures are the bench's
FitError = BenchError


# runs

PREAMBLE = """abate-skew model fit: {title}
.include {header}
.include {netlist}
.include {root}/cells/ota.spice
.include {root}/benches/lib/supplies.spice
.include {root}/benches/lib/chop_low.spice
"""

FIXTURE = """
* the open loop's operating point without its 2 pF loads
Xdut vdd vdd_core 0 ibias vocm vcmi inp inn outp outn o1p o1n o1p o1n rst chop ota_split
Vcore vdd vdd_core 0

* o1 equaliser, asserted by raising rst_on to 1
Vrst_on rst_on 0 dc 0
Brst rst_src 0 V = V(vdd) * V(rst_on)
Rrst rst_src rst 100

* inputs and servo as in the ol fixture, with a current probe on each input
Vac vac 0 {drive}
Bp inp_src 0 V = V(vcmi) + 0.5 * (V(servo) + V(vac))
Bn inn_src 0 V = V(vcmi) - 0.5 * (V(servo) + V(vac))
Rp inp_src inp_r 100
Rn inn_src inn_r 100
Vprobe_p inp inp_r 0
Vprobe_n inn inn_r 0
Gservo servo 0 outp outn 1
Rservo servo 0 1meg
Cservo servo 0 1e6
"""

# A source behind 1 F holds its node at AC ground and leaves the operating point alone.
PORT = """C{node} {node} port_{node} 1
Vport_{node} port_{node} 0 dc 0 ac 0
"""

# Open while the operating point is found, then set to that level and closed. The slew
# transient holds its nodes this way, because there the current of a 1 F port is a numerical
# derivative that is noisy and keeps the time step small.
HOLD = """Rhold_{node} {node} hold_{node} 1e12
Vhold_{node} hold_{node} 0 dc 0
"""

# the ol fixture's load capacitor on a node of its own, to read its value at this corner
LOAD = """
XLmeas load_meas 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
Vload_meas load_meas 0 dc {vocm} ac 0
"""

OPEN_LOOP = """.include {root}/benches/lib/ol_fixture.spice

.control
set num_threads=1
op
let offset_mv = -1000 * v(servo)
let idd = -i(vdd) - @ib[dc]
let rbias = v(ibias) / (@ib[dc] - v(ibias) / @rib[resistance])
let tail_current = i(vcore)
print offset_mv
print idd
print rbias
print tail_current
ac lin 1 1 1
let gain_db = db(v(outp) - v(outn))
print gain_db
ac dec 20 1 1e9
let vid = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata ol.dat vid vout
.endc
.end
"""

Y_SWEEP = "ac dec 10 1 1e8"

# each drive: its file, the driven pair's port sources and nodes, and the sign that forms
# the half circuit from the two sides (- differential, + common mode)
DRIVES = [
    ("y_o1_dm", ("vport_o1p", "vport_o1n"), ("o1p", "o1n"), "-"),
    ("y_o1_cm", ("vport_o1p", "vport_o1n"), ("o1p", "o1n"), "+"),
    ("y_out_dm", ("vport_outp", "vport_outn"), ("outp", "outn"), "-"),
    ("y_out_cm", ("vport_outp", "vport_outn"), ("outp", "outn"), "+"),
]
Y_FILES = ["y_in_dm", "y_o1_dm", "y_o1_cm", "y_out_dm", "y_out_cm", "y_o1_dm_rst"]


def run_deck(folder, name, text, names=(), outputs=()):
    """Run one deck with ngspice in folder; returns its printed values, each checked."""
    return spicerun.run_deck(folder, name, text, names, outputs, timeout=TIMEOUT_S)


def read_table(path, columns, least_rows=10):
    try:
        return read_columns(path, columns, least_rows)
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}")
    except DataError as error:
        raise FitError(str(error))


def read_vectors(path, count, least_rows=10):
    """Frequency and complex vectors of a wrdata file of count complex vectors."""
    data = read_table(path, 3 * count, least_rows)
    freq = data[:, 0]
    if np.any(data[:, 0::3] != freq[:, None]):
        raise FitError(f"{path}: the vectors have different frequencies")
    if np.any(np.diff(freq) <= 0):
        raise FitError(f"{path}: frequencies are not increasing")
    return freq, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def deck_paths(header, netlist):
    return {"header": header, "netlist": netlist, "root": ROOT}


def y_deck(header, netlist):
    lines = [PREAMBLE.format(title="Y parameters of the stages", **deck_paths(header, netlist)),
             FIXTURE.format(drive="dc 0 ac 0")]
    lines += [PORT.format(node=node) for node in ("o1p", "o1n", "outp", "outn")]
    lines += [LOAD]
    control = [".control", "set num_threads=1", "op"]

    def sweep(file, sign, drive):
        return [Y_SWEEP, f"let vdrive = {drive}",
                f"let iin = (i(vprobe_p) {sign} i(vprobe_n)) / 2",
                f"let io1 = (i(vport_o1p) {sign} i(vport_o1n)) / 2",
                f"let iout = (i(vport_outp) {sign} i(vport_outn)) / 2",
                f"wrdata {file}.dat vdrive iin io1 iout"]

    control += ["* inputs, differential", "alter @vac[acmag] = 1"]
    control += sweep("y_in_dm", "-", "(v(inp) - v(inn)) / 2")
    control += ["alter @vac[acmag] = 0"]
    control += ["* load capacitor", "alter @vload_meas[acmag] = 1", Y_SWEEP,
                "let iload = i(vload_meas)", "wrdata y_load.dat iload",
                "alter @vload_meas[acmag] = 0"]
    for file, (source_p, source_n), (node_p, node_n), sign in DRIVES:
        phase = 180 if sign == "-" else 0
        control += [f"* {file[2:].replace('_', ' ')}", f"alter @{source_p}[acmag] = 1",
                    f"alter @{source_n}[acmag] = 1", f"alter @{source_n}[acphase] = {phase}"]
        control += sweep(file, sign, f"(v({node_p}) {sign} v({node_n})) / 2")
        control += [f"alter @{source_p}[acmag] = 0", f"alter @{source_n}[acmag] = 0"]

    control += ["* o1 differential with the equaliser on", "alter @vrst_on[dc] = 1", "op",
                "let rst_v = v(rst)", "let vdd_v = v(vdd)", "print rst_v", "print vdd_v",
                "alter @vport_o1p[acmag] = 1", "alter @vport_o1n[acmag] = 1",
                "alter @vport_o1n[acphase] = 180"]
    control += sweep("y_o1_dm_rst", "-", "(v(o1p) - v(o1n)) / 2")
    control += [".endc", ".end", ""]
    return "".join(lines) + "\n" + "\n".join(control)


def slew_deck(header, netlist):
    # out to -span and a wait there, then the slow sweep to +span
    span, start, stop = SLEW_SPAN_V, SLEW_START_S, SLEW_START_S + SLEW_RAMP_S
    step = SLEW_RAMP_S / SLEW_STEPS
    ramp = f"pwl(0 0 {start / 2:.6g} {-span} {start:.6g} {-span} {stop:.6g} {span})"
    lines = [PREAMBLE.format(title="first-stage current against the input difference",
                             **deck_paths(header, netlist)),
             FIXTURE.format(drive=f"dc 0 {ramp}")]
    held = ("o1p", "o1n", "outp", "outn", "servo")
    lines += [HOLD.format(node=node) for node in held]
    control = [".control", "set num_threads=1", "op"]
    for node in held:
        control += [f"let level = v({node})", f"alter @vhold_{node}[dc] = level"]
    control += [f"alter @rhold_{node}[resistance] = 1e-3" for node in held]
    control += [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "let vid = v(inp) - v(inn)",
                "let io1 = (i(vhold_o1n) - i(vhold_o1p)) / 2", "wrdata slew.dat vid io1",
                ".endc", ".end", ""]
    return "".join(lines) + "\n" + "\n".join(control)


def open_loop_deck(header, netlist):
    return (PREAMBLE.format(title="open loop with the 2 pF loads", **deck_paths(header, netlist))
            + OPEN_LOOP.format(root=ROOT))


def kit_cells():
    """The kit's standard-cell netlist, for the S/H clock buffers that a command bench must include."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = kit / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise FitError(f"{path} is missing: the S/H clock buffers need it")
    return path


def cm_loop_deck(header, netlist):
    """The lb_cm bench's own deck, with this corner's models and blocks and absolute includes."""
    title, body = (ROOT / "benches" / "lb_cm.sp").read_text().split("\n", 1)
    body = re.sub(r"(?im)^(\.include\s+)(?!/)(\S+)", lambda match: f"{match[1]}{ROOT / match[2]}",
                  body)
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      "* the kit's standard cells, for the S/H clock buffers",
                      f".include {kit_cells()}", body])


# readings

def band_median(freq, values, band):
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 3:
        raise FitError(f"fewer than 3 points between {band[0]:g} and {band[1]:g} Hz")
    return float(np.median(values[inside]))


def read_y(folder):
    """Each drive's port currents per unit of its half-circuit voltage, by port."""
    sweeps = {}
    for name in Y_FILES:
        freq, (drive, into_in, into_o1, into_out) = read_vectors(Path(folder) / f"{name}.dat", 4)
        sweeps[name] = {"freq": freq, "in": into_in / drive, "o1": into_o1 / drive,
                        "out": into_out / drive}
    return sweeps


def elements(sweeps):
    """Element values of the half circuit from the Y sweeps.

    A port current is the one that leaves the circuit into the port, per unit of the driven
    pair's half-circuit voltage, with every other port at AC ground.
    """
    freq = sweeps["y_out_dm"]["freq"]
    for sweep in sweeps.values():
        if len(sweep["freq"]) != len(freq) or np.any(sweep["freq"] != freq):
            raise FitError("the Y sweeps have different frequencies")
    omega = 2 * math.pi * freq

    def low(values):
        return band_median(freq, values, LOW_BAND_HZ)

    def cap(values):
        return band_median(freq, values, CAP_BAND_HZ)

    # the Cc-Rz branch, seen from o1 when the outputs are driven
    miller = sweeps["y_out_dm"]["o1"]
    branch = 1 / miller
    o1_dm = -sweeps["y_o1_dm"]["o1"] - miller
    out_dm = -sweeps["y_out_dm"]["out"] - miller
    o1_cm = -sweeps["y_o1_cm"]["o1"] - miller
    o1_rst = -sweeps["y_o1_dm_rst"]["o1"] - miller

    g1 = low(o1_dm.real)
    found = {
        "gm1": low(-sweeps["y_in_dm"]["o1"].real),
        "cin": cap(-sweeps["y_in_dm"]["in"].imag / omega),
        "r1": 1 / g1,
        "c1": cap(o1_dm.imag / omega),
        "gm2": low((miller - sweeps["y_o1_dm"]["out"]).real),
        "r1cm": 1 / low(o1_cm.real),
        "r2": 1 / low(out_dm.real),
        "c2": cap(out_dm.imag / omega),
        "cc": cap(-1 / (omega * branch.imag)),
        "rz": cap(branch.real),
        "gcm": low((sweeps["y_out_cm"]["o1"] - miller).real),
    }
    # the equaliser between o1p and o1n is ron_rst / 2 to AC ground in the half circuit
    found["ron_rst"] = 2 / (low(o1_rst.real) - g1)
    return found


def slew(vid, current):
    """i1max from the plateaus and gm1 from the slope at 0 of the o1 current against vid."""
    if len(vid) < 10 or np.any(np.diff(vid) <= 0):
        raise FitError("the slew sweep's input difference does not rise steadily")
    if vid[0] > -0.99 * SLEW_SPAN_V or vid[-1] < 0.99 * SLEW_SPAN_V:
        raise FitError(f"the slew sweep covers {vid[0]:.3g} to {vid[-1]:.3g} V, "
                       f"not +-{SLEW_SPAN_V} V")
    near = np.abs(vid) <= SLEW_SLOPE_WINDOW_V
    if near.sum() < 3:
        raise FitError("fewer than 3 points of the slew sweep near 0")
    slope = np.polyfit(vid[near], current[near], 1)[0]
    if not current[0] < 0 < current[-1] or slope <= 0:
        raise FitError("the o1 current does not rise with the input difference")
    ends = np.gradient(current, vid)[[1, -2]]
    if np.any(np.abs(ends) > PLATEAU_SLOPE_SHARE * slope):
        raise FitError("the o1 current has not levelled off at the ends of the slew sweep")
    return (current[-1] - current[0]) / 2, 2 * slope


def cm_loop(freq, ratio):
    """DC loop gain, crossover and phase margin of a common-mode return ratio."""
    pm, crossover = margin(freq, ratio)
    # DC gain of the same one-pole fit that gives the DC phase
    shift = math.radians(dc_phase(freq, ratio)) - np.angle(ratio[0])
    return abs(ratio[0]) / math.cos(shift), crossover, pm


def two_pole(freq, a0, p1, p2, z):
    s = 1j * np.asarray(freq)
    return a0 * (1 - s / z) / ((1 + s / p1) * (1 + s / p2))


def fit_two_pole(freq, response):
    """A0, p1 <= p2 and z (Hz) of A0 (1 - s/z) / ((1 + s/p1) (1 + s/p2)) fitted to a response.

    z > 0 is a right-half-plane zero. Only the points down to FIT_FLOOR are fitted, on the
    complex logarithm, so that magnitude and phase weigh alike at every frequency.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = np.abs(response) >= FIT_FLOOR
    if inside.sum() < 8 or not inside[0]:
        raise FitError("fewer than 8 points of the response above the fit floor")
    last = np.nonzero(~inside)[0]
    stop = last[0] if len(last) else len(freq)
    freq, response = freq[:stop], response[:stop]
    top = freq[-1]
    s = 1j * freq
    target = np.log(response)

    # poles further than this outside the fitted band are refused as a step of the search
    lowest, highest = math.log(freq[0] / 1e3), math.log(top * 1e3)

    def residual(x):
        if not (lowest <= x[1] <= highest and lowest <= x[2] <= highest):
            return np.full(2 * len(s), np.inf), None
        a0, p1, p2, u = math.exp(x[0]), math.exp(x[1]), math.exp(x[2]), x[3]
        value = math.log(a0) + np.log(1 - s * u / top) - np.log(1 + s / p1) - np.log(1 + s / p2)
        error = value - target
        error = error.real + 1j * np.angle(np.exp(1j * error.imag))
        jacobian = np.column_stack([np.ones_like(s), (s / p1) / (1 + s / p1),
                                    (s / p2) / (1 + s / p2), (-s / top) / (1 - s * u / top)])
        return (np.concatenate([error.real, error.imag]),
                np.vstack([jacobian.real, jacobian.imag]))

    magnitude = np.abs(response)
    a0 = magnitude[0]
    below = np.nonzero(magnitude < a0 / math.sqrt(2))[0]
    p1 = freq[below[0]] if len(below) else freq[0]
    phase = np.unwrap(np.angle(response))
    past = np.nonzero(phase < -0.75 * math.pi)[0]
    p2 = freq[past[0]] if len(past) else top

    best = None
    for u in (0.0, 0.5, -0.5, 3.0, -3.0):
        x, cost = _levenberg_marquardt(residual, np.array([math.log(a0), math.log(p1),
                                                           math.log(p2), u]))
        if best is None or cost < best[1]:
            best = (x, cost)
    x = best[0]
    a0, poles, u = math.exp(x[0]), sorted([math.exp(x[1]), math.exp(x[2])]), x[3]
    z = top / u if u != 0 else math.inf
    return a0, poles[0], poles[1], z


def _levenberg_marquardt(residual, x, iterations=200):
    error, jacobian = residual(x)
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial_error, trial_jacobian = residual(x + step)
            trial = trial_error @ trial_error
            if trial < cost and np.isfinite(trial):
                break
            damping *= 4
            if damping > 1e12:
                return x, cost
        x, error, jacobian = x + step, trial_error, trial_jacobian
        damping = max(damping / 3, 1e-12)
        done = cost - trial <= 1e-15 * cost or np.max(np.abs(step)) < 1e-12
        cost = trial
        if done:
            break
    return x, cost


def element_response(params, load, freq):
    """Differential open-loop response of the model's half circuit with a load per side."""
    s = 2j * math.pi * np.asarray(freq)
    miller = s * params["cc"] / (1 + s * params["cc"] * params["rz"])
    o1 = 1 / params["r1"] + s * params["c1"] + miller
    out = 1 / params["r2"] + s * (params["c2"] + load) + miller
    forward = params["gm2"] - miller
    # node equations of one side for vid = 1: gm1 / 2 leaves o1, gm2 v(o1) leaves out
    return forward * params["gm1"] / (o1 * out + miller * forward)


def worse_error(errors):
    """The larger magnitude of settling errors (one a polarity), as a positive figure."""
    values = [float(error) for error in errors]
    if not values:
        raise FitError("no settling error to pick from")
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"a settling error is not a number: {values}")
    return max(abs(value) for value in values)


def check_physical(params):
    for name in PARAMETERS:
        value = params.get(name)
        if value is None or not math.isfinite(value):
            raise FitError(f"{name} = {value} is not a number")
        # vos has either sign
        if name != "vos" and value <= 0:
            raise FitError(f"{name} = {value:.4g} is not physical: it must be positive")


def fit_corner(folder, header, netlist):
    """Run the block decks in folder (writing its .spiceinit) and return (params, figures)."""
    folder, header, netlist = Path(folder), Path(header), Path(netlist)
    check_blocks(netlist)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # open loop
    printed = run_deck(folder, "fit_ol", open_loop_deck(header, netlist),
                       ["offset_mv", "idd", "rbias", "tail_current", "gain_db"], ["ol.dat"])
    a0 = 10 ** (printed["gain_db"] / 20)
    freq, (vid, vout) = read_vectors(folder / "ol.dat", 2)
    response = vout / vid

    # Y parameters
    y = run_deck(folder, "fit_y", y_deck(header, netlist), ["rst_v", "vdd_v"],
                 [f"{name}.dat" for name in Y_FILES] + ["y_load.dat"])
    load_freq, (load_current,) = read_vectors(folder / "y_load.dat", 1)
    load = band_median(load_freq, -load_current.imag / (2 * math.pi * load_freq), CAP_BAND_HZ)
    if y["rst_v"] < 0.9 * y["vdd_v"]:
        raise FitError(f"rst reached only {y['rst_v']:.3g} V of {y['vdd_v']:.3g} V")
    found = elements(read_y(folder))

    # slew
    run_deck(folder, "fit_slew", slew_deck(header, netlist), outputs=["slew.dat"])
    data = read_table(folder / "slew.dat", 4)
    sweep = data[:, 0] >= SLEW_START_S
    i1max, gm1_slew = slew(data[sweep, 1], data[sweep, 3])

    # CM loop
    run_deck(folder, "fit_cm", cm_loop_deck(header, netlist), outputs=["loop.dat"])
    try:
        loop_freq, tv, ti = read_injections(folder / "loop.dat")
        l0, fc, pm_cm = cm_loop(loop_freq, return_ratio(tv, ti))
    except OSError as error:
        raise FitError(f"{folder / 'loop.dat'}: {error.strerror}")
    except (DataError, LoopError) as error:
        raise FitError(f"CM loop: {error}")

    params = {name: found[name] for name in ("gm1", "c1", "gm2", "r2", "c2", "cc", "rz", "cin",
                                              "ron_rst")}
    params["vos"] = printed["offset_mv"] / 1000
    params["i1max"] = i1max
    params["r1"] = a0 / (params["gm1"] * params["gm2"] * params["r2"])
    params["gcm"] = 2 * math.pi * fc * params["cc"]
    params["r1cm"] = l0 / (params["gcm"] * params["gm2"] * params["r2"])
    params["idd"] = printed["idd"]
    params["rbias"] = printed["rbias"]
    params = {name: params[name] for name in PARAMETERS}
    check_physical(params)

    ratio = params["r1"] / found["r1"]
    if not 1 / R1_AGREEMENT <= ratio <= R1_AGREEMENT:
        raise FitError(f"r1 from the gain ({params['r1']:.4g}) and from the Y parameters "
                       f"({found['r1']:.4g}) differ by more than a factor {R1_AGREEMENT}")

    # open-loop response of the transistors and of the fitted elements, with the same load
    modelled = element_response(params, load, freq)
    fits = {"ol": fit_two_pole(freq, response), "elements": fit_two_pole(freq, modelled)}
    try:
        unity = {"ol": margin(freq, response), "elements": margin(freq, modelled)}
    except LoopError as error:
        raise FitError(f"open loop: {error}")

    figures = {"gain_db": 20 * math.log10(a0)}
    figures |= params
    figures |= {
        "r1_y": found["r1"], "r1_over_r1_y": ratio,
        "gm1_slew": gm1_slew, "half_tail": printed["tail_current"] / 2,
        "cm_l0": l0, "cm_fc_hz": fc, "cm_pm_deg": pm_cm,
        "gcm_y": found["gcm"], "r1cm_y": found["r1cm"],
        "load_c": load,
    }
    for prefix, (fit_a0, p1, p2, z) in fits.items():
        pm, crossover = unity[prefix]
        figures |= {f"{prefix}_gain_db": 20 * math.log10(fit_a0), f"{prefix}_p1_hz": p1,
                    f"{prefix}_p2_hz": p2, f"{prefix}_z_hz": z, f"{prefix}_ugf_hz": crossover,
                    f"{prefix}_pm_deg": pm}
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise FitError(f"not a number: {', '.join(bad)}")
    return params, figures


def write_model(params, path, corner):
    check_physical(params)
    cards = [f"{name}={params[name]:.7g}" for name in PARAMETERS]
    lines = [f"* ota_va parameters at {corner}, fitted by model/fit.py from block runs",
             ".model ota_fit ota_va " + " ".join(cards[:6])]
    lines += ["+ " + " ".join(cards[start:start + 6]) for start in range(6, len(cards), 6)]
    lines += [".subckt ota_model vdd vss ibias vocm vcmi inp inn outp outn rst chop",
              "Nota vdd vss ibias vocm vcmi inp inn outp outn rst chop ota_fit",
              ".ends ota_model", ""]
    Path(path).write_text("\n".join(lines))


LEGEND = """# ol_*: two-pole, one-zero fit to the transistors' open-loop AC with the 2 pF loads,
#   and its unity-gain frequency and phase margin in unity feedback
# elements_*: the same for the response of the fitted element values with the same load
# *_y: Y-parameter readings beside r1 (set from the gain), gcm and r1cm (set from the CM loop)
# gm1_slew and half_tail: slope at 0 of the slew sweep, and half the tail current, beside gm1 and i1max"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
        params, figures = fit_corner(folder, header, netlist)
        write_model(params, folder / "ota_model.spice", corner)
    except (OSError, BenchError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    print(LEGEND)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
