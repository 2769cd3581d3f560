#!/usr/bin/env python3
"""Long record of the chopped S/H: the Verilog-A model, the chop controller in Icarus and seeded first-stage flicker noise."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from chop_noise import NoiseError, band_noise, read_spectrum
from settle import SettleError, chop_state, hold_phases
from wrdata import DataError, read_columns

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/ota.osdi"

PERIOD_S = 600e-9
BAND_SHARE = 1 / 20
NOISE_STEP_S = 60e-9
WINDOW_S = 20e-9
GUARD_S = 2e-9
# the first holds after reset, left out while the held output settles from the start
SKIPPED = 4
MODES = {"plain": (0, 0), "chopped": (1, 0)}
TIMEOUT_S = 3600

KIT_FILES = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", "corners/tt.spice",
             "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
osdi {osdi}
"""

DECK = """abate-skew chopped S/H record, Verilog-A OTA, chop controller in Icarus, mode {mode}
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{kit}
.temp 27
.param vdd=1.8
.include {cells}
.include {root}/benches/lib/sh_switches.spice
.include {root}/benches/lib/sh_network.spice
.include {root}/benches/lib/supplies.spice
.include {root}/benches/lib/sh_chop_clocks.spice
{card}
.option reltol=1e-4

Nota vdd 0 ibias vocm vcmi inp_ota inn_ota outp outn ph1 chop ota_record
Xsh vddd 0 vip vin vcmi ph1 ph1b ph1e ph2 ph2b inp inn outp outn sh_network

* first-stage flicker noise, half on each input, times the chop sign as the choppers apply it
Vnoise noise 0 PWL({noise})
Bnoise_p inp_ota inp V = 0.5 * V(noise) * (1 - 2 * V(chop) / {{vdd}})
Bnoise_n inn inn_ota V = 0.5 * V(noise) * (1 - 2 * V(chop) / {{vdd}})

* chop controller
.model logic_in adc_bridge in_low=0.8 in_high=1.0
.model logic_out dac_bridge out_low=0 out_high=1.8 t_rise=0.5n t_fall=0.5n
.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"]
Ain [clk rst_n ph1 mode0 mode1] [clk_d rst_n_d ph1_d mode0_d mode1_d] logic_in
Acontrol [clk_d rst_n_d ph1_d mode0_d mode1_d] [chop_d chop_state_d] controller
Aout [chop_d chop_state_d] [chop chop_state] logic_out
Vrst rst_n 0 PWL(0 0 100n 0 100.5n {{vdd}})
Vmode0 mode0 0 {mode0}
Vmode1 mode1 0 {mode1}

* zero input at the S/H's CM
Vip vip 0 {{vocm}}
Vin vin 0 {{vocm}}

.control
save outp outn ph2 chop
tran 1n {stop} 0 2n
let vd = v(outp) - v(outn)
linearize vd ph2 chop
wrdata {data} vd ph2 chop
.endc
.end
"""


class RecordError(Exception):
    pass


def fit_noise(frequency, density):
    """White floor W (V^2/Hz, at the spectrum's minimum) and flicker K (V^2) from 1 to 100 Hz."""
    power = density ** 2
    white = power.min()
    low = (frequency >= 1) & (frequency <= 100)
    if np.count_nonzero(low) < 3:
        raise RecordError("fewer than 3 points of the spectrum from 1 to 100 Hz")
    flicker = np.median((power[low] - white) * frequency[low])
    if not flicker > 0:
        raise RecordError("the spectrum has no flicker part from 1 to 100 Hz")
    return flicker, white


def noise_series(flicker, white, step, count, seed):
    """Gaussian noise of one-sided density K/f + W at step spacing, from a fixed seed."""
    rng = np.random.default_rng(seed)
    spectrum = np.fft.rfft(rng.standard_normal(count))
    frequency = np.fft.rfftfreq(count, step)
    # unit-variance samples have a flat density of 2 step, so scale each bin to K/f + W
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt((flicker / frequency[1:] + white) / (2 * step))
    return np.fft.irfft(spectrum * shape, count)


def held_values(time, value, clock, chop):
    """Mean of the last window of each hold phase, and the chop level (0 or 1) through it."""
    samples, states = [], []
    for start, end in hold_phases(time, clock):
        end -= GUARD_S
        tail = (time >= end - WINDOW_S) & (time <= end)
        if np.count_nonzero(tail) < 5:
            raise RecordError(f"fewer than 5 points at the end of the hold at {start * 1e9:.0f} ns")
        try:
            states.append(chop_state(time, chop, start, end, clock.max()))
        except SettleError as error:
            raise RecordError(str(error)) from None
        samples.append(value[tail].mean())
    return np.array(samples), np.array(states)


def pair_average(samples, states):
    """Mean of each pair of consecutive samples, which must hold opposite chop states."""
    count = len(samples) // 2 * 2
    first, second = states[0:count:2], states[1:count:2]
    if count < 2 or np.any(first == second):
        raise RecordError("consecutive samples do not alternate their chop state")
    return (samples[0:count:2] + samples[1:count:2]) / 2


def band_rms(samples, rate, band):
    """Rms of a sampled sequence from its lowest bin up to band, its mean left out."""
    count = len(samples)
    if count < 16:
        raise RecordError(f"only {count} samples")
    spectrum = np.fft.rfft(samples - samples.mean())
    frequency = np.fft.rfftfreq(count, 1 / rate)
    inside = (frequency > 0) & (frequency <= band) & (frequency < rate / 2)
    return float(np.sqrt(np.sum(2 * np.abs(spectrum[inside]) ** 2) / count ** 2))


def kit_header(pdk):
    base = Path(pdk) / "sky130A/libs.tech/combined"
    missing = [name for name in KIT_FILES if not (base / name).is_file()]
    if missing:
        raise RecordError(f"no {missing[0]} under {base}")
    return "\n".join(f".include {base / name}" for name in KIT_FILES)


def model_card(path, vos):
    """The fitted card's .model line, renamed ota_record and with its offset set to vos."""
    text = Path(path).read_text()
    found = re.search(r"^\.model\s+\S+\s+ota_va\b(.*?)(?=^[^+]|\Z)", text, re.M | re.S)
    if not found:
        raise RecordError(f"{path}: no .model of ota_va")
    body = re.sub(r"\bvos=\S+", "", found.group(1))
    return f".model ota_record ota_va vos={vos:.6g}{body.rstrip()}"


def pwl_text(values, step):
    points = [f"{index * step:.6g} {value:.6g}" for index, value in enumerate(values)]
    lines = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    return "\n+ ".join(lines)


def compile_controller(folder):
    vvp = folder / "chop_cosim"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp),
                           str(ROOT / "benches/lib/chop_cosim.sv"),
                           str(ROOT / "logic/chop_control.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"iverilog failed: {done.stderr.strip()}")
    return vvp


def run_records(folder, decks):
    """Both modes' decks at once, each with its own ngspice; each must end well and write its data."""
    running = []
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
        (folder / f"{name}.dat").unlink(missing_ok=True)
        log = open(folder / f"{name}.log", "w")
        running.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                                    stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for name, log, process in running:
        try:
            status = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            process.kill()
            status = "a time-out"
        log.close()
        text = (folder / f"{name}.log").read_text()
        if status != 0 or re.search(r"^\s*Error", text, re.M | re.I) \
                or not (folder / f"{name}.dat").is_file():
            failed.append(f"{name} (status {status}, see {folder / name}.log)")
    if failed:
        raise RecordError("ngspice failed: " + ", ".join(failed))


def plot(path, rate, plain, chopped, gain, figures):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (offset, noise) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=110)
    time_plain = np.arange(len(plain)) / rate * 1e6
    time_pairs = (np.arange(len(chopped)) * 2 + 0.5) / rate * 1e6
    records = [(time_plain, plain / gain * 1e6, "tab:gray", "unchopped", "vn_record_uv",
                "offset_record_uv"),
               (time_pairs, chopped / gain * 1e6, "tab:blue", "chopped, pair averages",
                "vn_record_chopped_uv", "offset_record_chopped_uv")]
    for time, value, color, label, rms, mean in records:
        offset.plot(time, value, lw=0.8, color=color,
                    label=f"{label}, mean {figures[mean]:.1f} uV")
        noise.plot(time, value - value.mean(), lw=0.8, color=color,
                   label=f"{label}, {figures[rms]:.2f} uV rms in band")
    offset.set_ylabel("held output (uV)")
    noise.set_ylabel("less its mean (uV)")
    noise.set_xlabel("time (us)")
    offset.set_title("Chopped S/H record, input-referred: Verilog-A OTA, seeded flicker noise",
                     fontsize=9)
    for axis in (offset, noise):
        axis.legend(fontsize=7, loc="best")
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--card", required=True, help="ota_va card fitted by the model bench")
    parser.add_argument("--spectrum", required=True,
                        help="wrdata of the input-referred noise from the noise_chop bench")
    parser.add_argument("--out", required=True, help="folder for the decks and their data")
    parser.add_argument("--samples", type=int, default=400,
                        help="holds kept in each record, an even count")
    parser.add_argument("--seed", type=int, default=1, help="noise generator's seed")
    parser.add_argument("--vos", type=float, default=1.21e-3,
                        help="first-stage offset given to the model (V), the unchopped sigma")
    parser.add_argument("--png", help="picture of both records")
    args = parser.parse_args(argv)
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rate = 1 / PERIOD_S
    band = rate * BAND_SHARE

    try:
        if not OSDI.is_file():
            raise RecordError(f"{OSDI} is missing: run make model")
        if args.samples < 16 or args.samples % 2:
            raise RecordError(f"{args.samples} samples: an even count of at least 16 is needed")
        frequency, density = read_spectrum(args.spectrum)
        flicker, white = fit_noise(frequency, density)
        # Hold n ends 8 ns past n sample periods.
        holds = args.samples + SKIPPED
        stop = holds * PERIOD_S + 20e-9
        count = int(np.ceil(stop / NOISE_STEP_S)) + 2
        # The flicker part alone is injected. A white part would fold into the band at the
        # sampling instant, in both modes alike, and hide what chopping does.
        noise = noise_series(flicker, 0.0, NOISE_STEP_S, count, args.seed)
        common = {
            "kit": kit_header(os.environ.get("PDK_ROOT", "/opt/pdk")),
            "cells": Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
            / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
            "root": ROOT, "card": model_card(args.card, args.vos),
            "noise": pwl_text(noise, NOISE_STEP_S), "vvp": compile_controller(folder),
            "stop": f"{stop:.6g}",
        }
        (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
        decks = {name: DECK.format(mode=f"{mode1}{mode0}", mode0=mode0 * 1.8, mode1=mode1 * 1.8,
                                   data=f"{name}.dat", **common)
                 for name, (mode0, mode1) in MODES.items()}
        run_records(folder, decks)

        held = {}
        for name in MODES:
            data = read_columns(folder / f"{name}.dat", 6, 1000)
            samples, states = held_values(data[:, 0], data[:, 1], data[:, 3], data[:, 5])
            if len(samples) != holds:
                raise RecordError(f"{name}: {len(samples)} holds, {holds} expected")
            held[name] = (samples[SKIPPED:], states[SKIPPED:])
        plain, plain_states = held["plain"]
        if np.any(plain_states != 0):
            raise RecordError("chop moved in the unchopped record")
        chopped = pair_average(*held["chopped"])
        # The chop sign demodulates the offset, which gives the offset's gain to the held output.
        samples, states = held["chopped"]
        gain = np.mean(samples * (1 - 2 * states)) / args.vos
        if not gain > 0:
            raise RecordError(f"the demodulated offset gives a gain of {gain:.3g}")

        # the estimate over the record's own band, for the flicker part alone
        start = rate / len(plain)
        estimate = band_noise(frequency, np.sqrt(flicker / frequency), rate, band, start=start)
    except (OSError, ValueError, DataError, NoiseError, SettleError, RecordError) as error:
        print(f"chop_record: {error}", file=sys.stderr)
        return 1

    figures = {
        "vn_record_uv": band_rms(plain, rate, band) / gain * 1e6,
        "vn_record_chopped_uv": band_rms(chopped, rate / 2, band) / gain * 1e6,
        "vn_estimate_uv": estimate[0] * 1e6,
        "vn_estimate_chopped_uv": estimate[1] * 1e6,
        "offset_record_uv": plain.mean() / gain * 1e6,
        "offset_record_chopped_uv": chopped.mean() / gain * 1e6,
        "offset_gain": gain,
    }
    lines = [f"# {len(plain)} holds at {rate / 1e6:.4g} MS/s after the first {SKIPPED}, band "
             f"{start / 1e3:.3g} to {band / 1e3:.4g} kHz, input-referred through the offset's "
             f"gain; flicker K = {flicker:.3g} V^2 (floor W = {white:.3g} V^2/Hz not injected), "
             f"seed {args.seed}"]
    lines += [f"{name} = {number:.5g}" for name, number in figures.items()]
    (folder / "chop_record.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if args.png:
        plot(args.png, rate, plain, chopped, gain, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
