#!/usr/bin/env python3
"""Return ratio and phase margin from a Middlebrook double-injection AC run."""
import argparse
import math
import sys

import numpy as np

from wrdata import DataError, read_columns

LOW_PHASE_LIMIT_DEG = 45.0
# a fitted pole this far (in f/fp at the first point) into the right half plane is real
RIGHT_HALF_PLANE_SHARE = 0.05


class LoopError(Exception):
    pass


def read_injections(path):
    """Rows of wrdata output for two complex vectors: f re(tv) im(tv) f re(ti) im(ti)."""
    data = read_columns(path, 6, 10)
    freq = data[:, 0]
    if np.any(freq != data[:, 3]):
        raise LoopError(f"{path}: the two runs have different frequencies")
    if np.any(np.diff(freq) <= 0):
        raise LoopError(f"{path}: frequencies are not increasing")
    tv = data[:, 1] + 1j * data[:, 2]
    ti = data[:, 4] + 1j * data[:, 5]
    return freq, tv, ti


def return_ratio(tv, ti):
    # Middlebrook: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def dc_phase(freq, ratio):
    """Phase at DC of a return ratio, from a one-pole fit T0 / (1 + j f / fp) to its first two points.

    A sweep that starts at or above a dominant pole reads a phase far from 0 there even for
    negative feedback. The fit takes that pole out, so negative feedback gives a DC phase near
    0 and positive feedback one near 180 deg.
    """
    (f1, f2), (t1, t2) = freq[:2], ratio[:2]
    slope = (t1 - t2) / (1j * (t2 * f2 - t1 * f1))
    inverse_pole = slope.real
    if inverse_pole * f1 < -RIGHT_HALF_PLANE_SHARE:
        raise LoopError(f"the return ratio has a right-half-plane pole near {-1 / inverse_pole:.3g} Hz")
    inverse_pole = max(inverse_pole, 0.0)
    return math.degrees(np.angle(t1 * (1 + 1j * f1 * inverse_pole)))


def margin(freq, ratio):
    """Phase margin and crossover of a return ratio T = -v_return / v_injected.

    Negative feedback gives T near +|T| (phase 0) at DC. The phase is unwrapped from the
    lowest frequency, so a loop that has turned past -180 deg at its crossover gives a negative
    margin instead of a wrapped positive one.
    """
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if magnitude[0] <= 1.0:
        raise LoopError(f"return ratio is {magnitude[0]:.3g} at {freq[0]:.3g} Hz, not above 1")
    start = dc_phase(freq, ratio)
    if abs(start) > LOW_PHASE_LIMIT_DEG:
        raise LoopError(
            f"DC phase is {start:.1f} deg ({phase[0]:.1f} deg at {freq[0]:.3g} Hz), not near 0: "
            "not a negative-feedback loop")
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0:
        raise LoopError("the return ratio never falls below 1")
    k = below[0]
    # interpolate on log frequency and log magnitude
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = (0.0 - y0) / (y1 - y0)
    crossover = 10 ** (x0 + share * (x1 - x0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + phase_at, crossover


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of the voltage- and current-injection ratios")
    args = parser.parse_args(argv)
    try:
        freq, tv, ti = read_injections(args.data)
        pm, crossover = margin(freq, return_ratio(tv, ti))
    except (OSError, DataError, LoopError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {pm:.2f}")
    print(f"ugf_mhz = {crossover / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
