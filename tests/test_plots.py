import math
import sys

import numpy as np
import pytest

import loopgain
from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

EXTRACTED = ("* The cells of bench x\n* ota_bias, extracted by Magic\n* ota_core, extracted by Magic\n"
             "* ota_stage2, extracted by Magic\n* ota_cmfb, extracted by Magic\n.subckt ota_core\n")
# one block left schematic
SCHEMATIC = EXTRACTED.replace("* ota_cmfb, extracted by Magic", "* ota_cmfb")


def two_pole_loop(freq, fp2, gain=1000.0, fp1=1e3):
    return gain / ((1 + 1j * freq / fp1) * (1 + 1j * freq / fp2))


def two_pole_margin(fp2, gain=1000.0, fp1=1e3):
    # crossover of |T| = 1 from the quadratic in f^2, phase from the two poles
    a = 1 / (fp1 * fp2) ** 2
    b = 1 / fp1 ** 2 + 1 / fp2 ** 2
    f = math.sqrt((-b + math.sqrt(b * b + 4 * a * (gain * gain - 1))) / (2 * a))
    return 180 - math.degrees(math.atan(f / fp1) + math.atan(f / fp2)), f


def write_loop_run(folder, fp2, printed=None, cells=EXTRACTED):
    folder.mkdir(parents=True)
    freq = np.logspace(0, 10, 401)
    ratio = two_pole_loop(freq, fp2)
    # a break loaded by Zsource / Zload = 0.3, as loopgain's own tests have it
    tv = ratio * 1.3 + 0.3
    ti = ratio * (1 + 1 / 0.3) + 1 / 0.3
    with open(folder / "loop.dat", "w") as handle:
        for f, a, b in zip(freq, tv, ti):
            handle.write(f" {f:.10e} {a.real:.10e} {a.imag:.10e} {f:.10e} {b.real:.10e} {b.imag:.10e}\n")
    margin, _ = two_pole_margin(fp2)
    (folder / "post.log").write_text(f"pm_deg = {margin if printed is None else printed:.2f}\n"
                                     "ugf_mhz = 0.1\n")
    (folder / "cells.spice").write_text(cells)
    return margin


@pytest.mark.parametrize("order", [0, 1])
def test_worst_corner_in_both_orders(order):
    margins = [("tt", 79.11), ("ss_cold", 80.5), ("ff_hot", 77.07)]
    if order:
        margins = margins[::-1]
    assert plots.worst_corner(dict(margins)) == "ff_hot"
    higher_first = [("tt", 52.1), ("ff_hot", 60.0)]
    if order:
        higher_first = higher_first[::-1]
    assert plots.worst_corner(dict(higher_first)) == "tt"


def test_worst_corner_tie_takes_the_first():
    assert plots.worst_corner({"ss_hot": 60.0, "tt": 60.0}) == "ss_hot"
    assert plots.worst_corner({"tt": 60.0, "ss_hot": 60.0}) == "tt"


@pytest.mark.parametrize("margins", [{}, {"tt": float("nan")}, {"tt": 60.0, "ff_hot": None}])
def test_worst_corner_refuses_bad_margins(margins):
    with pytest.raises(plots.PlotError):
        plots.worst_corner(margins)


@pytest.mark.parametrize("order", [0, 1])
def test_loop_runs_pick_the_lowest_margin(tmp_path, order):
    # fp2 of 2 MHz gives about 62 deg, 1 MHz about 46 deg
    low = write_loop_run(tmp_path / "spec" / "lb_dm" / "ff_hot", 1e6)
    high = write_loop_run(tmp_path / "spec" / "lb_dm" / "tt", 2e6)
    assert low + 10 < high
    corners = ["tt", "ff_hot"] if order == 0 else ["ff_hot", "tt"]
    loops, worst = plots.loop_corners(tmp_path, "lb_dm", corners)
    assert worst == "ff_hot"
    assert loops["ff_hot"]["pm"] == pytest.approx(low, abs=0.01)
    assert loops["tt"]["pm"] == pytest.approx(high, abs=0.01)
    assert loops["tt"]["crossover"] == pytest.approx(two_pole_margin(2e6)[1], rel=0.01)
    assert list(loops) == corners


def test_loop_run_disagreeing_with_its_print_fails(tmp_path):
    margin = write_loop_run(tmp_path / "tt", 2e6, printed=two_pole_margin(2e6)[0] + 2)
    assert margin > 0
    with pytest.raises(plots.PlotError, match="printed"):
        plots.loop_at(tmp_path / "tt")


def test_loop_run_on_the_schematic_core_fails(tmp_path):
    write_loop_run(tmp_path / "tt", 2e6, cells=SCHEMATIC)
    with pytest.raises(plots.PlotError, match="not the extracted"):
        plots.loop_at(tmp_path / "tt")


def test_loop_run_with_missing_or_garbled_files_fails(tmp_path):
    write_loop_run(tmp_path / "tt", 2e6)
    (tmp_path / "tt" / "post.log").unlink()
    with pytest.raises(plots.PlotError, match="missing"):
        plots.loop_at(tmp_path / "tt")
    with pytest.raises(plots.PlotError, match="no run of lb_cm"):
        plots.loop_corners(tmp_path, "lb_cm", ["tt"])
    write_loop_run(tmp_path / "ss_hot", 2e6)
    (tmp_path / "ss_hot" / "loop.dat").write_text((CASES / "loop_garbled.dat").read_text())
    with pytest.raises((plots.DataError, loopgain.LoopError)):
        plots.loop_at(tmp_path / "ss_hot")


def test_printed_figures_refuse_garbled_lines():
    found = plots.read_printed(CASES / "run_printed.log", ["gain_db", "tail_ua"])
    assert found == {"gain_db": 72.277, "tail_ua": 53.32}
    for name in ["offset_mv", "pm_deg", "settle_ns", "ugf_mhz"]:
        with pytest.raises(plots.PlotError):
            plots.read_printed(CASES / "run_printed.log", [name])


def write_samples(out, offsets, sigma, corner="ss_cold", skip=None):
    for number, offset in enumerate(offsets, 1):
        if number == skip:
            continue
        folder = out / "spec" / "ol" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"Note: run {number}\noffset_mv = {offset}\ngain_db = 72.2\n")
        (folder / "cells.spice").write_text(EXTRACTED)
    (out / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "gain,ss_cold,72.2774,dB,schematic\n"
        f'offset_sigma,"{corner}, sigma of {len(offsets)} samples",{sigma},mV,schematic\n')


def test_offset_samples_known_sigma(tmp_path):
    # sample sigma of -3, -1, 1, 3 is sqrt(20/3); the population one would be sqrt(5)
    offsets = [-3.0, 1.0, -1.0, 3.0]
    write_samples(tmp_path, offsets, math.sqrt(20 / 3))
    found, sigma = plots.offset_samples(tmp_path, "ss_cold", 4)
    assert list(found) == offsets
    assert sigma == pytest.approx(2.5820, abs=1e-4)


@pytest.mark.parametrize("case", ["missing sample", "too few", "sigma", "garbled"])
def test_offset_samples_refuse_bad_runs(tmp_path, case):
    offsets = [-3.0, 1.0, -1.0, 3.0]
    sigma = math.sqrt(20 / 3)
    if case == "missing sample":
        write_samples(tmp_path, offsets, sigma, skip=2)
    elif case == "too few":
        write_samples(tmp_path, offsets[:3], sigma)
    elif case == "sigma":
        write_samples(tmp_path, offsets, math.sqrt(5))
    else:
        write_samples(tmp_path, offsets, sigma)
        (tmp_path / "spec" / "ol" / "ss_cold_sample_3" / "run.log").write_text("offset_mv = -1.2.3\n")
    with pytest.raises(plots.PlotError):
        plots.offset_samples(tmp_path, "ss_cold", 4)


BAND = 0.4e-3
STEP = 0.1e-9


def write_sh_run(folder, steps, tau, printed=None):
    """Reset 200 ns, hold 400 ns, for each (target, gain error %) with its own tau."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, len(steps) * 604e-9 + 100e-9, STEP)
    value = np.zeros_like(time)
    clock = np.zeros_like(time)
    for number, ((target, error), constant) in enumerate(zip(steps, tau)):
        start = 302e-9 + number * 604e-9
        hold = (time >= start) & (time < start + 400e-9)
        value[hold] = target * (1 + error / 100) * (1 - np.exp(-(time[hold] - start) / constant))
        clock[hold] = 1.8
    with open(folder / "sh.dat", "w") as handle:
        for t, v, c in zip(time, value, clock):
            handle.write(f" {t:.8e} {v:.8e} {t:.8e} {c:.8e}\n")
    targets = ",".join(str(target) for target, _ in steps)
    (folder / "post.log.cmd").write_text(
        f"cd /x && bash -e -o pipefail -c 'python3 tools/settle.py $SIGNOFF_DIR/sh.dat --targets={targets}'\n")
    worst = max(settling(target, error, constant) for (target, error), constant in zip(steps, tau)
                if abs(target) == 0.8)
    (folder / "post.log").write_text(f"settle_ns = {worst if printed is None else printed:.5g}\n")
    (folder / "cells.spice").write_text(EXTRACTED)


def settling(target, error, tau):
    return tau * math.log(abs(target * (1 + error / 100)) / BAND) * 1e9


def test_sh_steps_known_settling(tmp_path):
    steps = [(0.8, 0.1), (-0.8, 0.2), (0, 0), (0.4, 0.1), (0, 0), (0.8, 0.1)]
    tau = [16e-9, 24e-9, 16e-9, 16e-9, 16e-9, 12e-9]
    write_sh_run(tmp_path, steps, tau)
    trace = plots.sh_steps(tmp_path)
    found = [(step["target"], step["previous"], step["settling"] * 1e9) for step in trace["steps"]]
    assert [(target, previous) for target, previous, _ in found] == [(0.8, None), (-0.8, 0.8),
                                                                     (0.8, 0.0)]
    for (_, _, ns), (target, error), constant in zip(found, [steps[0], steps[1], steps[5]],
                                                       [tau[0], tau[1], tau[5]]):
        assert ns == pytest.approx(settling(target, error, constant), abs=0.5)
    assert trace["settle_ns"] == pytest.approx(settling(-0.8, 0.2, 24e-9), abs=0.01)
    # the error trace falls through the band where the step settles
    second = trace["steps"][1]
    crossing = second["time"][np.nonzero(second["error_pct"] > 0.05)[0][-1]]
    assert crossing * 1e9 == pytest.approx(found[1][2], abs=0.5)


def test_sh_run_disagreeing_with_its_print_fails(tmp_path):
    write_sh_run(tmp_path, [(0.8, 0.1), (-0.8, 0.2)], [16e-9, 24e-9], printed=150.0)
    with pytest.raises(plots.PlotError, match="printed"):
        plots.sh_steps(tmp_path)


def test_sh_run_without_targets_fails(tmp_path):
    write_sh_run(tmp_path, [(0.8, 0.1), (-0.8, 0.2)], [16e-9, 24e-9])
    (tmp_path / "post.log.cmd").write_text("python3 tools/settle.py sh.dat\n")
    with pytest.raises(plots.PlotError, match="no --targets"):
        plots.sh_steps(tmp_path)


def test_a_failed_or_missing_run_fails_the_script(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "OUT", str(tmp_path / "datasheet"))
    assert plots.main(["--reuse"]) == 1
    assert plots.main(["--signoff", "false"]) == 1
    assert (tmp_path / "datasheet" / "loops.log").is_file()
    assert plots.main(["--signoff", str(tmp_path / "no-such-command")]) == 1
