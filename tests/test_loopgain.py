import cmath
import math
import re

import numpy as np
import pytest

import loopgain
from conftest import CASES

ROUT = 1e3
RLOAD = 10e3


def known_loop(f, gain=1000.0, fp1=1e3, fp2=2e6, fp3=1e9, cl=1e-12):
    zl = 1 / (1 / RLOAD + 2j * math.pi * f * cl)
    poles = (1 + 1j * f / fp1) * (1 + 1j * f / fp2) * (1 + 1j * f / fp3)
    return gain / poles * zl / (ROUT + zl)


def known_margin(fp1=1e3, fp2=2e6, fp3=1e9, cl=1e-12):
    """Crossover by bisection, phase summed from the poles (no unwrapping needed)."""
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(known_loop(middle, fp1=fp1, fp2=fp2, fp3=fp3, cl=cl)) > 1:
            low = middle
        else:
            high = middle
    zl = 1 / (1 / RLOAD + 2j * math.pi * low * cl)
    phase = -sum(math.degrees(math.atan(low / p)) for p in (fp1, fp2, fp3))
    phase += math.degrees(cmath.phase(zl / (ROUT + zl)))
    return 180 + phase, low


def injections(ratio, impedance_ratio):
    """Voltage- and current-injection ratios of a loop T with Zsource / Zload = r."""
    tv = ratio * (1 + impedance_ratio) + impedance_ratio
    ti = ratio * (1 + 1 / impedance_ratio) + 1 / impedance_ratio
    return tv, ti


def write(path, freq, tv, ti):
    with open(path, "w") as handle:
        for f, a, b in zip(freq, tv, ti):
            handle.write(f" {f:.8e} {a.real:.8e} {a.imag:.8e} {f:.8e} {b.real:.8e} {b.imag:.8e}\n")


@pytest.mark.parametrize("fp2,fp3,expected", [(1.4e6, 1e9, 60.3), (1.5e5, 1.5e5, -27.1)])
def test_synthetic_margin(tmp_path, capsys, fp2, fp3, expected):
    freq = np.logspace(0, 10, 501)
    ratio = known_loop(freq, fp2=fp2, fp3=fp3)
    tv, ti = injections(ratio, 0.3 + 0.2j)
    write(tmp_path / "loop.dat", freq, tv, ti)
    assert loopgain.main([str(tmp_path / "loop.dat")]) == 0
    printed = dict(re.findall(r"(\w+) = (\S+)", capsys.readouterr().out))
    margin, crossover = known_margin(fp2=fp2, fp3=fp3)
    assert abs(margin - expected) < 0.2
    assert float(printed["pm_deg"]) == pytest.approx(margin, abs=0.3)
    assert float(printed["ugf_mhz"]) * 1e6 == pytest.approx(crossover, rel=0.01)


def test_voltage_injection_alone_is_not_the_answer(tmp_path):
    # a loaded break: Tv alone reads about 20 deg high, a false pass
    freq = np.logspace(0, 10, 501)
    ratio = known_loop(freq, fp2=1.4e6)
    tv, ti = injections(ratio, 0.5)
    pm_v, ugf_v = loopgain.margin(freq, tv)
    pm_t, ugf_t = loopgain.margin(freq, loopgain.return_ratio(tv, ti))
    assert pm_v > pm_t + 15
    assert ugf_v > 1.15 * ugf_t
    assert pm_t == pytest.approx(60.3, abs=0.3)


def test_positive_feedback_fails(tmp_path):
    freq = np.logspace(0, 10, 501)
    ratio = -known_loop(freq, fp2=1.4e6)
    tv, ti = injections(ratio, 0.3)
    write(tmp_path / "loop.dat", freq, tv, ti)
    assert loopgain.main([str(tmp_path / "loop.dat")]) == 1


START_BELOW_POLE = 1e3 / math.tan(math.radians(60))


def test_sweep_starting_past_a_dominant_pole(tmp_path, capsys):
    # the sweep starts where the dominant pole has already taken 60 deg
    freq = np.logspace(3, 10, 351)
    ratio = known_loop(freq, fp1=START_BELOW_POLE, fp2=1.4e6)
    assert np.degrees(np.angle(ratio[0])) == pytest.approx(-60, abs=0.5)
    tv, ti = injections(ratio, 0.3 + 0.2j)
    write(tmp_path / "loop.dat", freq, tv, ti)
    assert loopgain.main([str(tmp_path / "loop.dat")]) == 0
    printed = dict(re.findall(r"(\w+) = (\S+)", capsys.readouterr().out))
    margin, crossover = known_margin(fp1=START_BELOW_POLE, fp2=1.4e6)
    assert float(printed["pm_deg"]) == pytest.approx(margin, abs=0.3)
    assert float(printed["ugf_mhz"]) * 1e6 == pytest.approx(crossover, rel=0.01)


def test_positive_feedback_past_a_dominant_pole_fails(tmp_path):
    # the same loop with its sign turned reads 120 deg at the sweep's start
    freq = np.logspace(3, 10, 351)
    ratio = -known_loop(freq, fp1=START_BELOW_POLE, fp2=1.4e6)
    tv, ti = injections(ratio, 0.3)
    write(tmp_path / "loop.dat", freq, tv, ti)
    assert loopgain.main([str(tmp_path / "loop.dat")]) == 1


def test_right_half_plane_pole_fails(tmp_path):
    # only 30 deg of phase lead at the sweep's start, which the DC phase check alone would pass
    freq = np.logspace(3, 10, 351)
    unstable = 1e3 / math.tan(math.radians(30))
    ratio = known_loop(freq, fp2=1.4e6) * (1 + 1j * freq / 1e3) / (1 - 1j * freq / unstable)
    assert np.degrees(np.angle(ratio[0])) == pytest.approx(30, abs=0.5)
    tv, ti = injections(ratio, 0.3)
    write(tmp_path / "loop.dat", freq, tv, ti)
    assert loopgain.main([str(tmp_path / "loop.dat")]) == 1


def test_loop_without_gain_fails(tmp_path):
    freq = np.logspace(0, 10, 501)
    ratio = known_loop(freq, fp2=1.4e6) / 2000
    tv, ti = injections(ratio, 0.3)
    write(tmp_path / "loop.dat", freq, tv, ti)
    assert loopgain.main([str(tmp_path / "loop.dat")]) == 1


def test_missing_file_fails(tmp_path):
    assert loopgain.main([str(tmp_path / "absent.dat")]) == 1


@pytest.mark.parametrize("case", ["loop_garbled.dat", "loop_short_row.dat"])
def test_garbled_input_fails(case):
    assert loopgain.main([str(CASES / case)]) == 1


@pytest.mark.parametrize("fp2,fp3,expected", [(1.4e6, 1e9, 60.3), (1.5e5, 1.5e5, -27.1)])
def test_known_answer_deck(ngspice, capsys, fp2, fp3, expected):
    deck = (CASES / "pm_known.sp").read_text()
    deck = re.sub(r"fp2=\S+ fp3=\S+", f"fp2={fp2} fp3={fp3}", deck)
    folder = ngspice(deck)
    assert loopgain.main([str(folder / "loop.dat")]) == 0
    printed = dict(re.findall(r"(\w+) = (\S+)", capsys.readouterr().out))
    assert float(printed["pm_deg"]) == pytest.approx(expected, abs=0.5)
