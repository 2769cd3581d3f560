#!/usr/bin/env python3
"""Settling time and gain error of the S/H's hold phases, from a transient wrdata file."""
import argparse
import sys
from collections import namedtuple
from itertools import combinations

import numpy as np

from wrdata import DataError, read_columns


Step = namedtuple("Step", "target previous settling final error state", defaults=[None])

# full-scale step, 0.05 % band, final-value window and end guard of the S/H benches
FULL_V = 0.8
BAND_V = 0.4e-3
WINDOW_S = 20e-9
GUARD_S = 2e-9


class SettleError(Exception):
    pass


def read_trace(path, chop=False):
    """Rows of wrdata output: t vdiff t phi2, then t chop for a chopped bench."""
    data = read_columns(path, 6 if chop else 4, 100)
    if np.any(np.diff(data[:, 0]) < 0):
        raise SettleError(f"{path}: time is not increasing")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5] if chop else None


def crossings(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def hold_phases(time, clock):
    """(start, end) of each complete hold phase, at the clock's mid-level edges."""
    low, high = clock.min(), clock.max()
    if high - low < 0.5:
        raise SettleError(f"the hold clock swings only {high - low:.3f} V")
    level = 0.5 * (low + high)
    rises = crossings(time, clock, level, True)
    falls = crossings(time, clock, level, False)
    phases = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            phases.append((start, later[0]))
    return phases


def settle(time, value, start, end, band, window):
    """Settling time from start to the last exit from band around the mean of the window."""
    tail = (time >= end - window) & (time <= end)
    if np.count_nonzero(tail) < 5:
        raise SettleError(f"fewer than 5 points in the last {window * 1e9:.0f} ns of the phase")
    final = float(np.mean(value[tail]))
    inside = (time >= start) & (time <= end)
    t, v = time[inside], value[inside]
    outside = np.abs(v - final) > band
    if not outside.any():
        raise SettleError(f"the output at {start * 1e9:.1f} ns never leaves the band: no step")
    last = np.nonzero(outside)[0][-1]
    if last == len(t) - 1:
        return end - start, final
    # exit between samples last and last + 1, where the error crosses the band
    e0, e1 = abs(v[last] - final), abs(v[last + 1] - final)
    share = (e0 - band) / (e0 - e1) if e0 != e1 else 0.0
    exit_time = t[last] + share * (t[last + 1] - t[last])
    return exit_time - start, final


def chop_state(time, chop, start, end, high):
    """Chop level through a hold phase, which must sit at one rail from start to end."""
    inside = (time >= start) & (time <= end)
    low_share, high_share = chop[inside].min() / high, chop[inside].max() / high
    if high_share < 0.1:
        return 0
    if low_share > 0.9:
        return 1
    raise SettleError(f"chop is not steady at a rail through the hold at {start * 1e9:.1f} ns "
                      f"({low_share * high:.3f} to {high_share * high:.3f} V)")


def chop_figures(results):
    """Held output of each sign in each chop state (worse error where one repeats)."""
    held = {}
    for row in results:
        key = ("pos" if row.target > 0 else "neg", row.state)
        if key not in held or abs(row.error) > abs(held[key].error):
            held[key] = row
    figures = {}
    for sign in ("pos", "neg"):
        for state in (0, 1):
            if (sign, state) not in held:
                raise SettleError(f"no full-scale {sign} step with chop {state}")
            figures[f"held_{sign}_chop{state}_mv"] = held[sign, state].final * 1e3
    return figures


def measure(time, value, clock, targets, full, band, window, guard, chop=None):
    # The switches' complement clock moves one buffer delay before the hold clock's own
    # falling edge, so the phase is read up to a guard time before that edge.
    phases = [(start, end - guard) for start, end in hold_phases(time, clock)]
    if len(phases) != len(targets):
        raise SettleError(f"{len(phases)} hold phases in the trace, {len(targets)} targets given")
    results = []
    states = []
    previous = None
    for (start, end), target in zip(phases, targets):
        # a zero target is a rest phase: the next step starts from a zero sample
        state = None if chop is None else chop_state(time, chop, start, end, clock.max())
        states.append(state)
        if target != 0:
            settling, final = settle(time, value, start, end, band, window)
            error = (final - target) / abs(target) * 100.0
            results.append(Step(target, previous, settling, final, error, state))
        previous = target
    full_rows = [r for r in results if abs(abs(r.target) - full) < 1e-9]
    half_rows = [r for r in results if abs(abs(r.target) - full) >= 1e-9]
    if not full_rows:
        raise SettleError(f"no target of full scale {full} V")
    figures = {
        "settle_ns": max(r.settling for r in full_rows) * 1e9,
        "gain_err_pct": max(abs(r.error) for r in full_rows),
    }
    if half_rows:
        figures["settle_half_ns"] = max(r.settling for r in half_rows) * 1e9
        figures["gain_err_half_pct"] = max(abs(r.error) for r in half_rows)
        # half against full scale of the same sign after the same previous sample, so
        # that the S/H's memory of that sample does not enter the comparison
        spread = []
        for half in half_rows:
            same = [r for r in full_rows
                    if np.sign(r.target) == np.sign(half.target) and r.previous == half.previous]
            if not same:
                raise SettleError(f"no full-scale step of the sign of {half.target} V "
                                  f"after the same sample as it")
            spread.extend(abs(r.error - half.error) for r in same)
        figures["gain_err_spread_pct"] = max(spread)
    if chop is not None:
        figures.update(chop_figures(full_rows))
        figures.update((f"chop_hold{number}", state) for number, state in enumerate(states, 1))
    memory = [abs(a.error - b.error) for a, b in combinations(results, 2)
              if a.target == b.target and a.previous is not None and b.previous is not None
              and a.previous != b.previous]
    if memory:
        figures["memory_pct"] = max(memory)
    return figures, results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of the differential output and the hold clock")
    parser.add_argument("--targets", required=True,
                        help="sampled differential input of each hold phase, in order, 0 for a rest (V)")
    parser.add_argument("--full", type=float, default=FULL_V, help="full-scale step (V)")
    parser.add_argument("--band", type=float, default=BAND_V, help="settling band (V)")
    parser.add_argument("--window", type=float, default=WINDOW_S,
                        help="end of the phase over which the final value is averaged (s)")
    parser.add_argument("--guard", type=float, default=GUARD_S,
                        help="time before the hold clock's falling mid-edge where the phase ends (s)")
    parser.add_argument("--chop", action="store_true",
                        help="the file has the chop level as a third vector: print the held "
                             "output of each sign in each chop state")
    args = parser.parse_args(argv)
    try:
        targets = [float(x) for x in args.targets.split(",")]
        time, value, clock, chop = read_trace(args.data, args.chop)
        figures, results = measure(time, value, clock, targets, args.full, args.band,
                                   args.window, args.guard, chop)
    except (OSError, ValueError, DataError, SettleError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for step in results:
        after = "the start" if step.previous is None else f"a {step.previous:+.1f} V sample"
        state = "" if step.state is None else f" with chop {step.state}"
        print(f"# step {step.target:+.3f} V after {after}{state}: settles in "
              f"{step.settling * 1e9:.1f} ns to {step.final:+.6f} V ({step.error:+.4f} %)")
    for name, number in figures.items():
        print(f"{name} = {number:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
