#!/usr/bin/env python3
"""Datasheet plots of abate-skew, from signoff runs that this script starts."""
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import loopgain  # noqa: E402
import settle  # noqa: E402
from wrdata import DataError  # noqa: E402

CONFIG = "signoff/ota.toml"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
OUT = "build/datasheet"
DOC = ROOT / "doc"
BLOCKS = ["ota_bias", "ota_core", "ota_stage2", "ota_cmfb"]
SOURCES = "all four blocks extracted"

# settle.py's own defaults, as the sh bench's post command uses them
FULL_SCALE = 0.8
BAND = 0.4e-3
WINDOW = 20e-9
GUARD = 2e-9

OFFSET_SAMPLES = 100
OFFSET_CORNER = "ss_cold"
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# a printed margin carries two decimals
PRINTED_PM_TOLERANCE = 0.01
# settle.py prints five significant digits
PRINTED_SETTLE_TOLERANCE_NS = 0.05


class PlotError(Exception):
    pass


def locked_corners():
    with open(LIMITS, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    if not corners:
        raise PlotError(f"{LIMITS}: no corners")
    return corners


# run records

def read_printed(path, names):
    """Figures printed as 'name = number' in a log; each name must appear, once or repeated alike."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}: {name} is not a number: {text}")
        if not math.isfinite(value):
            raise PlotError(f"{path}: {name} is {text}")
        if name in found and found[name] != value:
            raise PlotError(f"{path}: {name} printed as {found[name]} and as {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return found


def read_row(values_csv, row):
    """Value of one row in a run's spec/values.csv."""
    path = Path(values_csv)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    with open(path, newline="") as handle:
        rows = [line for line in csv.DictReader(handle) if line.get("row") == row]
    if len(rows) != 1:
        raise PlotError(f"{path}: {len(rows)} lines for row {row}, expected 1")
    try:
        value = float(rows[0]["value"])
    except (TypeError, ValueError):
        raise PlotError(f"{path}: row {row} has no number: {rows[0].get('value')}")
    if not math.isfinite(value):
        raise PlotError(f"{path}: row {row} is {value}")
    return value


def require_extracted(run_dir):
    """Every plotted run must have simulated the four drawn blocks, as its captions say.

    values.csv names these runs' netlist "schematic", because the bench's kit cells are, so
    the header of the run's own cells file is read instead.
    """
    cells = Path(run_dir) / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells}: missing")
    lines = cells.read_text().splitlines()
    for block in BLOCKS:
        if f"* {block}, extracted by Magic" not in lines:
            raise PlotError(f"{cells}: {block} is not the extracted one")


def run_folder(out, bench, corner):
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run of {bench} at {corner}")
    return folder


# loop gain

def loop_at(folder):
    """Return ratio of one loop-break run, with its margin checked against the printed one."""
    require_extracted(folder)
    freq, tv, ti = loopgain.read_injections(folder / "loop.dat")
    ratio = loopgain.return_ratio(tv, ti)
    pm, crossover = loopgain.margin(freq, ratio)
    printed = read_printed(folder / "post.log", ["pm_deg"])["pm_deg"]
    if abs(pm - printed) > PRINTED_PM_TOLERANCE:
        raise PlotError(f"{folder}: loop.dat gives {pm:.3f} deg, the run printed {printed}")
    return {"freq": freq, "ratio": ratio, "pm": printed, "crossover": crossover}


def worst_corner(margins):
    """Corner of the lowest phase margin; on a tie the first in the given order."""
    if not margins:
        raise PlotError("no phase margins to compare")
    for corner, value in margins.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PlotError(f"phase margin at {corner} is {value}")
    return min(margins, key=margins.get)


def loop_corners(out, bench, corners):
    loops = {corner: loop_at(run_folder(out, bench, corner)) for corner in corners}
    worst = worst_corner({corner: loop["pm"] for corner, loop in loops.items()})
    return loops, worst


# S/H settling

def read_targets(folder):
    """Sampled input of each hold phase, from the post command that the run recorded."""
    path = folder / "post.log.cmd"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    match = re.search(r"--targets=(\S+?)'?(\s|$)", path.read_text())
    if not match:
        raise PlotError(f"{path}: no --targets")
    try:
        return [float(x) for x in match.group(1).split(",")]
    except ValueError:
        raise PlotError(f"{path}: garbled targets {match.group(1)}")


def sh_steps(folder):
    """The full-scale hold phases of an sh run: time, error against the final value, settling."""
    require_extracted(folder)
    targets = read_targets(folder)
    time_s, value, clock, _ = settle.read_trace(folder / "sh.dat")
    figures, results = settle.measure(time_s, value, clock, targets, FULL_SCALE, BAND, WINDOW, GUARD)
    printed = read_printed(folder / "post.log", ["settle_ns"])["settle_ns"]
    if abs(figures["settle_ns"] - printed) > PRINTED_SETTLE_TOLERANCE_NS:
        raise PlotError(f"{folder}: sh.dat gives {figures['settle_ns']:.2f} ns, the run printed {printed}")

    phases = [(start, end - GUARD) for start, end in settle.hold_phases(time_s, clock)]
    steps = []
    stepped = [(phase, target) for phase, target in zip(phases, targets) if target != 0]
    for ((start, end), target), result in zip(stepped, results):
        if abs(abs(target) - FULL_SCALE) > 1e-9:
            continue
        inside = (time_s >= start) & (time_s <= end)
        steps.append({
            "target": target,
            "previous": result.previous,
            "time": time_s[inside] - start,
            "error_pct": np.abs(value[inside] - result.final) / FULL_SCALE * 100,
            "settling": result.settling,
        })
    return {"time": time_s, "value": value, "clock": clock, "steps": steps,
            "settle_ns": printed}


# offset samples

def offset_samples(out, corner, count):
    """offset_mv of each mismatch sample, 1 to count, and the sigma that signoff reported."""
    bench_dir = Path(out) / "spec" / "ol"
    if not bench_dir.is_dir():
        raise PlotError(f"{bench_dir}: no ol runs")
    numbers = set()
    for folder in bench_dir.iterdir():
        match = SAMPLE_FOLDER.match(folder.name)
        if match and match.group(1) == corner:
            numbers.add(int(match.group(2)))
    if numbers != set(range(1, count + 1)):
        raise PlotError(f"{bench_dir}: samples {sorted(numbers)[:3]}... ({len(numbers)}), "
                        f"expected 1 to {count} at {corner}")
    offsets = []
    for number in range(1, count + 1):
        folder = bench_dir / f"{corner}_sample_{number}"
        require_extracted(folder)
        offsets.append(read_printed(folder / "run.log", ["offset_mv"])["offset_mv"])
    offsets = np.array(offsets)
    sigma = float(np.std(offsets, ddof=1))
    reported = read_row(Path(out) / "spec" / "values.csv", "offset_sigma")
    if abs(sigma - reported) > 1e-6 * max(1.0, abs(reported)):
        raise PlotError(f"{out}: the samples give sigma {sigma:.6g} mV, values.csv {reported:.6g}")
    return offsets, sigma


# runs

def runs(corners, jobs):
    everywhere = ",".join(corners)
    return {
        "loops": ["lb_dm", "lb_cm", "--corner", everywhere, "-j", str(jobs)],
        "sh": ["sh", "--corner", "tt", "-j", "1"],
        "offset": ["ol", "--corner", OFFSET_CORNER, "--samples", str(OFFSET_SAMPLES),
                   "-j", str(jobs)],
    }


def command_of(signoff, name, arguments):
    return [signoff, "sim", CONFIG, *arguments, "--out", f"{OUT}/{name}"]


def start_run(command, log):
    begun = time.monotonic()
    with open(log, "w") as handle:
        # a guard only: every bench limits its own steps by count
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                              timeout=3600)
    seconds = time.monotonic() - begun
    if done.returncode != 0:
        raise PlotError(f"{' '.join(command)} exited {done.returncode}, see {log}")
    return seconds


# plots

def caption(figure, lines):
    wrapped = [part for line in lines for part in textwrap.wrap(line, 140)]
    figure.text(0.01, 0.01, "\n".join(wrapped), fontsize=6.5, va="bottom", ha="left", color="0.25")


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=90, pil_kwargs={"optimize": True})
    return path


def plot_loop(loops, worst, title, command, name):
    import matplotlib.pyplot as plt

    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True)
    shown = ["tt"] if worst == "tt" else ["tt", worst]
    for corner, colour in zip(shown, ["tab:blue", "tab:red"]):
        loop = loops[corner]
        label = f"{corner}{' (lowest margin)' if corner == worst else ''}: " \
                f"{loop['pm']:.1f} deg at {loop['crossover'] / 1e6:.2f} MHz"
        magnitude.semilogx(loop["freq"], 20 * np.log10(np.abs(loop["ratio"])), color=colour,
                           label=label)
        unwrapped = np.degrees(np.unwrap(np.angle(loop["ratio"])))
        phase.semilogx(loop["freq"], unwrapped, color=colour)
        phase.plot([loop["crossover"]], [loop["pm"] - 180], "o", color=colour, markersize=4)
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-60, 90)
    phase.set_ylabel("phase of T (deg)")
    phase.set_ylim(-270, 30)
    phase.set_yticks(range(-270, 31, 45))
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(1, 1e9)
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude.legend(fontsize=7, loc="lower left")
    magnitude.set_title(title, fontsize=9)
    margins = ", ".join(f"{corner} {loop['pm']:.1f}" for corner, loop in loops.items())
    caption(figure, [f"Return ratio T, {SOURCES}. Margins (deg): {margins}.",
                     "Run: " + " ".join(command)])
    figure.subplots_adjust(left=0.12, right=0.97, top=0.94, bottom=0.17, hspace=0.08)
    path = save(figure, name)
    plt.close(figure)
    return path


def plot_settling(trace, command, name):
    import matplotlib.pyplot as plt

    figure, (wave, error) = plt.subplots(2, 1, figsize=(6.4, 5.4))
    wave.plot(trace["time"] * 1e6, trace["value"], color="tab:blue", linewidth=0.8)
    high = trace["clock"] > 0.5 * (trace["clock"].min() + trace["clock"].max())
    wave.fill_between(trace["time"] * 1e6, -1, 1, where=high, color="0.9", linewidth=0,
                      label="hold (phi2)")
    wave.set_ylim(-1, 1)
    wave.set_xlim(0, trace["time"][-1] * 1e6)
    wave.set_xlabel("time (us)")
    wave.set_ylabel("outp - outn (V)")
    wave.legend(fontsize=7, loc="upper right")
    wave.set_title("S/H at tt (sh): differential output and settling", fontsize=9)

    colours = ["tab:blue", "tab:red", "tab:green", "tab:purple"]
    for step, colour in zip(trace["steps"], colours):
        previous = step["previous"]
        after = "first" if previous is None else f"after {previous:+.1f} V" if previous else "after 0 V"
        error.semilogy(step["time"] * 1e9, np.maximum(step["error_pct"], 1e-5), color=colour,
                       linewidth=0.8, label=f"{step['target']:+.1f} V {after}: "
                                            f"{step['settling'] * 1e9:.1f} ns")
    error.axhline(BAND / FULL_SCALE * 100, color="k", linestyle="--", linewidth=0.8)
    error.text(395, BAND / FULL_SCALE * 100 * 1.3, "0.05 % band", fontsize=7, ha="right")
    error.set_xlim(0, 400)
    error.set_ylim(1e-4, 200)
    error.set_xlabel("time from the start of hold (ns)")
    error.set_ylabel("|error| / 0.8 V (%)")
    error.grid(True, which="major", linewidth=0.3)
    error.legend(fontsize=7, loc="upper right")
    caption(figure, [f"Error against each hold phase's own final value, {SOURCES}, in the S/H of "
                     f"kit switches and capacitors. Worst full-scale settling {trace['settle_ns']:g} ns.",
                     "Run: " + " ".join(command)])
    figure.subplots_adjust(left=0.12, right=0.97, top=0.94, bottom=0.18, hspace=0.45)
    path = save(figure, name)
    plt.close(figure)
    return path


def plot_offsets(offsets, sigma, command, name):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    edge = max(6.5, float(np.max(np.abs(offsets))) + 0.5)
    axes.hist(offsets, bins=np.arange(-edge, edge + 1e-9, 0.5), color="tab:blue",
              edgecolor="white", linewidth=0.5)
    for limit in (-6, 6):
        axes.axvline(limit, color="tab:red", linestyle="--", linewidth=0.8)
    axes.text(5.9, axes.get_ylim()[1] * 0.92, "6 mV (yield_40)", fontsize=7, ha="right",
              color="tab:red")
    axes.set_xlabel("input offset (mV)")
    axes.set_ylabel("samples")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.set_title(f"Input offset at {OFFSET_CORNER} (ol), {len(offsets)} mismatch samples: "
                   f"sigma {sigma:.2f} mV, mean {np.mean(offsets):+.2f} mV", fontsize=9)
    caption(figure, [f"Untrimmed offset, {SOURCES}, fixed seeds.", "Run: " + " ".join(command)])
    figure.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=0.22)
    path = save(figure, name)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for each run")
    parser.add_argument("--reuse", action="store_true",
                        help="plot from the runs already in build/datasheet")
    args = parser.parse_args(argv)

    try:
        corners = locked_corners()
        commands = {name: command_of(args.signoff, name, arguments)
                    for name, arguments in runs(corners, args.jobs).items()}
        out = ROOT / OUT
        out.mkdir(parents=True, exist_ok=True)
        if not args.reuse:
            for name, command in commands.items():
                seconds = start_run(command, out / f"{name}.log")
                print(f"plots: {' '.join(command)}: {seconds:.0f} s")

        dm, dm_worst = loop_corners(out / "loops", "lb_dm", corners)
        cm, cm_worst = loop_corners(out / "loops", "lb_cm", corners)
        trace = sh_steps(run_folder(out / "sh", "sh", "tt"))
        offsets, sigma = offset_samples(out / "offset", OFFSET_CORNER, OFFSET_SAMPLES)
        layout = DOC / "ota_core_layout.png"
        if not layout.is_file():
            raise PlotError(f"{layout}: missing, make layout-png draws it")
        with open(layout, "rb") as handle:
            if handle.read(8) != PNG_SIGNATURE:
                raise PlotError(f"{layout}: not a PNG")

        made = [
            plot_loop(dm, dm_worst, f"Differential loop (lb_dm): tt and {dm_worst}",
                      commands["loops"], "loop_dm.png"),
            plot_loop(cm, cm_worst, f"Common-mode loop (lb_cm): tt and {cm_worst}",
                      commands["loops"], "loop_cm.png"),
            plot_settling(trace, commands["sh"], "sh_settling.png"),
            plot_offsets(offsets, sigma, commands["offset"], "offset_ss_cold.png"),
            layout,
        ]
    except (OSError, subprocess.SubprocessError, KeyError, DataError, loopgain.LoopError,
            settle.SettleError, PlotError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    print(f"plots: lowest pm_diff {dm[dm_worst]['pm']:.2f} deg at {dm_worst}, "
          f"lowest pm_cm {cm[cm_worst]['pm']:.2f} deg at {cm_worst}")
    print(f"plots: sh at tt settles in {trace['settle_ns']:g} ns; "
          f"offset sigma {sigma:.3f} mV over {len(offsets)} samples at {OFFSET_CORNER}")
    for path in made:
        print(f"plots: {path.relative_to(ROOT)}, {path.stat().st_size / 1000:.1f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
