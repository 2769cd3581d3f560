import math
import re

import numpy as np
import pytest

import settle
from conftest import CASES

BAND = 0.4e-3
STEP = 0.1e-9


def trace(steps, tau, vdd=1.8, invert=False):
    """Reset 200 ns, hold 400 ns, for each (target, gain error %) with its own tau."""
    time = np.arange(0, len(steps) * 604e-9 + 100e-9, STEP)
    value = np.zeros_like(time)
    clock = np.zeros_like(time)
    for number, ((target, error), constant) in enumerate(zip(steps, tau)):
        start = 100e-9 + number * 604e-9 + 202e-9
        end = start + 400e-9
        hold = (time >= start) & (time < end)
        final = target * (1 + error / 100)
        value[hold] = final * (1 - np.exp(-(time[hold] - start) / constant))
        clock[hold] = vdd
    if invert:
        clock = vdd - clock
    return time, value, clock


def write(path, time, value, clock):
    with open(path, "w") as handle:
        for t, v, c in zip(time, value, clock):
            handle.write(f" {t:.8e} {v:.8e} {t:.8e} {c:.8e}\n")


def figures(capsys):
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)}


def expected_settle(target, error, tau):
    return tau * math.log(abs(target * (1 + error / 100)) / BAND) * 1e9


@pytest.mark.parametrize("order", [0, 1])
def test_worse_polarity_in_both_orders(tmp_path, capsys, order):
    steps = [(0.8, 0.10), (-0.8, -0.30)]
    tau = [16e-9, 24e-9]
    if order:
        steps, tau = steps[::-1], tau[::-1]
    write(tmp_path / "sh.dat", *trace(steps, tau))
    assert settle.main([str(tmp_path / "sh.dat"), 
                        "--targets=" + ",".join(str(s[0]) for s in steps)]) == 0
    found = figures(capsys)
    assert found["settle_ns"] == pytest.approx(expected_settle(-0.8, -0.30, 24e-9), abs=0.5)
    assert found["gain_err_pct"] == pytest.approx(0.30, abs=0.002)


def test_half_scale_spread(tmp_path, capsys):
    steps = [(0, 0), (0.8, 0.10), (0, 0), (-0.8, 0.12), (0, 0), (0.4, 0.50), (0, 0), (-0.4, 0.11)]
    tau = [16e-9] * 8
    write(tmp_path / "sh.dat", *trace(steps, tau))
    assert settle.main([str(tmp_path / "sh.dat"), "--targets=0,0.8,0,-0.8,0,0.4,0,-0.4"]) == 0
    found = figures(capsys)
    assert found["gain_err_pct"] == pytest.approx(0.12, abs=0.002)
    assert found["gain_err_half_pct"] == pytest.approx(0.50, abs=0.002)
    assert found["gain_err_spread_pct"] == pytest.approx(0.40, abs=0.002)
    assert found["settle_ns"] == pytest.approx(expected_settle(-0.8, 0.12, 16e-9), abs=0.5)


def test_half_scale_needs_the_same_previous_sample(tmp_path):
    steps = [(0.8, 0.1), (-0.8, 0.1), (0.4, 0.1), (-0.4, 0.1)]
    write(tmp_path / "sh.dat", *trace(steps, [16e-9] * 4))
    assert settle.main([str(tmp_path / "sh.dat"), "--targets=0.8,-0.8,0.4,-0.4"]) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_memory_of_the_previous_sample(tmp_path, capsys, order):
    errors = [0.30, 0.05] if order == 0 else [0.05, 0.30]
    steps = [(0.8, 0.0), (-0.8, errors[0]), (0, 0), (-0.8, errors[1])]
    write(tmp_path / "sh.dat", *trace(steps, [16e-9] * 4))
    assert settle.main([str(tmp_path / "sh.dat"), "--targets=0.8,-0.8,0,-0.8"]) == 0
    found = figures(capsys)
    assert found["memory_pct"] == pytest.approx(0.25, abs=0.002)
    assert found["gain_err_pct"] == pytest.approx(0.30, abs=0.002)


def test_rest_phases_are_skipped(tmp_path, capsys):
    steps = [(0.0, 0.0), (0.8, 0.10), (0.0, 0.0), (-0.8, 0.20), (0.0, 0.0), (0.4, 0.15)]
    tau = [16e-9, 16e-9, 16e-9, 30e-9, 16e-9, 16e-9]
    time, value, clock = trace(steps, tau)
    write(tmp_path / "sh.dat", time, value, clock)
    assert settle.main([str(tmp_path / "sh.dat"), "--targets=0,0.8,0,-0.8,0,0.4"]) == 0
    found = figures(capsys)
    assert found["settle_ns"] == pytest.approx(expected_settle(-0.8, 0.20, 30e-9), abs=0.5)
    assert found["gain_err_spread_pct"] == pytest.approx(0.05, abs=0.002)


def test_reset_phase_is_not_measured(tmp_path):
    # an inverted clock picks the reset phases, where the output never steps
    write(tmp_path / "sh.dat", *trace([(0.8, 0.1), (-0.8, 0.1)], [16e-9] * 2, invert=True))
    assert settle.main([str(tmp_path / "sh.dat"), "--targets=0.8,-0.8"]) == 1


def test_wrong_count_of_phases_fails(tmp_path):
    write(tmp_path / "sh.dat", *trace([(0.8, 0.1), (-0.8, 0.1)], [16e-9] * 2))
    assert settle.main([str(tmp_path / "sh.dat"), "--targets=0.8,-0.8,0.4"]) == 1


def test_unsettled_output_reads_the_whole_phase(tmp_path, capsys):
    time, value, clock = trace([(0.8, 0.1), (-0.8, 0.1)], [16e-9] * 2)
    value = value + 2e-3 * np.sin(2 * np.pi * 50e6 * time) * (clock > 0.9)
    write(tmp_path / "sh.dat", time, value, clock)
    assert settle.main([str(tmp_path / "sh.dat"), "--targets=0.8,-0.8"]) == 0
    assert figures(capsys)["settle_ns"] > 390


def test_missing_file_fails(tmp_path):
    assert settle.main([str(tmp_path / "absent.dat"), "--targets=0.8"]) == 1


def test_garbled_input_fails():
    assert settle.main([str(CASES / "sh_garbled.dat"), "--targets=0.8"]) == 1


def chop_trace(states, vdd=1.8, flip_at=None):
    """Chop level of each sample, moved 10 ns into each reset phase (or flip_at into the hold)."""
    time = np.arange(0, len(states) * 604e-9 + 100e-9, STEP)
    chop = np.zeros_like(time)
    for number, state in enumerate(states):
        start = 100e-9 + number * 604e-9 + 10e-9
        chop[time >= start] = state * vdd
    if flip_at is not None:
        chop[time >= flip_at] = vdd - chop[time >= flip_at]
    return chop


def write_chopped(path, time, value, clock, chop):
    with open(path, "w") as handle:
        for t, v, c, s in zip(time, value, clock, chop):
            handle.write(f" {t:.8e} {v:.8e} {t:.8e} {c:.8e} {t:.8e} {s:.8e}\n")


CHOPPED = [(0, 0), (0.8, 0.10), (-0.8, -0.20), (-0.8, 0.05), (0.8, 0.35)]


@pytest.mark.parametrize("order", [0, 1])
def test_held_output_of_each_chop_state(tmp_path, capsys, order):
    steps = list(CHOPPED)
    states = [0, 0, 1, 0, 1]
    if order:
        steps = [steps[0]] + steps[1:][::-1]
        states = [0, 1, 0, 1, 0]
    time, value, clock = trace(steps, [16e-9] * 5)
    write_chopped(tmp_path / "sh.dat", time, value, clock, chop_trace(states))
    targets = ",".join(str(s[0]) for s in steps)
    assert settle.main([str(tmp_path / "sh.dat"), "--chop", "--targets=" + targets]) == 0
    found = figures(capsys)
    assert found["gain_err_pct"] == pytest.approx(0.35, abs=0.002)
    held = {("pos" if target > 0 else "neg", state): target * (1 + error / 100)
            for (target, error), state in zip(steps[1:], states[1:])}
    assert len(held) == 4
    assert [found[f"chop_hold{n}"] for n in range(1, 6)] == states
    for (sign, state), volts in held.items():
        assert found[f"held_{sign}_chop{state}_mv"] == pytest.approx(volts * 1e3, abs=0.01)


def test_chop_stuck_fails(tmp_path):
    time, value, clock = trace(CHOPPED, [16e-9] * 5)
    write_chopped(tmp_path / "sh.dat", time, value, clock, chop_trace([0] * 5))
    assert settle.main([str(tmp_path / "sh.dat"), "--chop", "--targets=0,0.8,-0.8,-0.8,0.8"]) == 1


def test_chop_moving_in_a_hold_fails(tmp_path):
    time, value, clock = trace(CHOPPED, [16e-9] * 5)
    # the third hold runs from 1510 to 1910 ns
    chop = chop_trace([0, 0, 1, 0, 1], flip_at=1700e-9)
    write_chopped(tmp_path / "sh.dat", time, value, clock, chop)
    assert settle.main([str(tmp_path / "sh.dat"), "--chop", "--targets=0,0.8,-0.8,-0.8,0.8"]) == 1


def test_chop_column_missing_fails(tmp_path):
    write(tmp_path / "sh.dat", *trace(CHOPPED, [16e-9] * 5))
    assert settle.main([str(tmp_path / "sh.dat"), "--chop", "--targets=0,0.8,-0.8,-0.8,0.8"]) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_repeated_chop_state_reports_the_worse(tmp_path, capsys, order):
    errors = [0.10, 0.30] if order == 0 else [0.30, 0.10]
    steps = [(0, 0), (0.8, errors[0]), (-0.8, 0.05), (0.8, errors[1]), (-0.8, 0.05), (0.8, 0.02)]
    states = [0, 0, 1, 0, 0, 1]
    time, value, clock = trace(steps, [16e-9] * 6)
    write_chopped(tmp_path / "sh.dat", time, value, clock, chop_trace(states))
    assert settle.main([str(tmp_path / "sh.dat"), "--chop",
                        "--targets=0,0.8,-0.8,0.8,-0.8,0.8"]) == 0
    found = figures(capsys)
    assert found["held_pos_chop0_mv"] == pytest.approx(800 * 1.003, abs=0.01)
    assert found["held_pos_chop1_mv"] == pytest.approx(800 * 1.0002, abs=0.01)
