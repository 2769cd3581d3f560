import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

FREQ = np.logspace(0, 9, 181)
KNOWN = dict(a0=2500.0, p1=4e3, p2=6e7)

# element values of the half circuit, each far enough from the others that a swap shows
CHOSEN = dict(gm1=3.6e-4, r1=2.0e5, c1=2.3e-12, gm2=1.8e-3, r2=3.2e4, c2=0.46e-12, cc=3.8e-12,
              rz=830.0, cin=0.54e-12, r1cm=6.5e5, gcm=1.6e-4, ron_rst=575.0)


def need_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


# two-pole, one-zero fit

@pytest.mark.parametrize("zero", [1.5e8, -1.5e8])
def test_two_pole_fit_recovers_a_known_response(zero):
    a0, p1, p2, z = fit.fit_two_pole(FREQ, fit.two_pole(FREQ, z=zero, **KNOWN))
    assert a0 == pytest.approx(KNOWN["a0"], rel=0.02)
    assert p1 == pytest.approx(KNOWN["p1"], rel=0.02)
    assert p2 == pytest.approx(KNOWN["p2"], rel=0.02)
    assert z == pytest.approx(zero, rel=0.03)


def test_zero_keeps_its_half_plane():
    right = fit.fit_two_pole(FREQ, fit.two_pole(FREQ, z=2e8, **KNOWN))[3]
    left = fit.fit_two_pole(FREQ, fit.two_pole(FREQ, z=-2e8, **KNOWN))[3]
    assert right > 0
    assert left < 0


def test_doubled_second_pole_reads_differently():
    base = fit.fit_two_pole(FREQ, fit.two_pole(FREQ, z=1.5e8, **KNOWN))
    doubled = fit.fit_two_pole(FREQ, fit.two_pole(FREQ, KNOWN["a0"], KNOWN["p1"],
                                                  2 * KNOWN["p2"], 1.5e8))
    assert doubled[2] / base[2] == pytest.approx(2, rel=0.05)
    assert doubled[1] == pytest.approx(base[1], rel=0.02)


def test_poles_come_back_in_order_whatever_the_order_in_the_data():
    swapped = fit.fit_two_pole(FREQ, fit.two_pole(FREQ, KNOWN["a0"], KNOWN["p2"], KNOWN["p1"],
                                                  -1.5e8))
    assert swapped[1] == pytest.approx(KNOWN["p1"], rel=0.02)
    assert swapped[2] == pytest.approx(KNOWN["p2"], rel=0.02)


def test_second_pole_and_zero_swapped_read_differently():
    base = fit.fit_two_pole(FREQ, fit.two_pole(FREQ, z=-1.5e8, **KNOWN))
    swapped = fit.fit_two_pole(FREQ, fit.two_pole(FREQ, KNOWN["a0"], KNOWN["p1"], 1.5e8,
                                                  -KNOWN["p2"]))
    assert swapped[2] / base[2] == pytest.approx(2.5, rel=0.05)
    assert swapped[3] / base[3] == pytest.approx(0.4, rel=0.05)


def test_two_pole_fit_needs_points_above_the_floor():
    with pytest.raises(fit.FitError):
        fit.fit_two_pole(FREQ[-20:], fit.two_pole(FREQ[-20:], z=1.5e8, **KNOWN))


# elements from Y parameters

def half_circuit(values, freq, common=False, reset=False):
    """Nodal admittance of one side (nodes in, o1, out) with the chosen elements, per frequency."""
    s = 2j * math.pi * freq
    miller = s * values["cc"] / (1 + s * values["cc"] * values["rz"])
    matrix = np.zeros((len(freq), 3, 3), dtype=complex)
    if not common:
        matrix[:, 0, 0] += s * values["cin"]
        matrix[:, 1, 0] += values["gm1"]
    matrix[:, 1, 1] += (1 / values["r1cm"] if common else 1 / values["r1"]) + s * values["c1"]
    if reset:
        matrix[:, 1, 1] += 2 / values["ron_rst"]
    matrix[:, 2, 2] += 1 / values["r2"] + s * values["c2"]
    matrix[:, 1, 1] += miller
    matrix[:, 2, 2] += miller
    matrix[:, 1, 2] -= miller
    matrix[:, 2, 1] -= miller
    matrix[:, 2, 1] += values["gm2"]
    if common:
        matrix[:, 1, 2] -= values["gcm"]
    return matrix


def synthetic_sweeps(values, freq):
    """Port currents out of the circuit with one node driven at 1 and the others held at 0."""
    plans = {"y_in_dm": (0, {}), "y_o1_dm": (1, {}), "y_o1_cm": (1, {"common": True}),
             "y_out_dm": (2, {}), "y_out_cm": (2, {"common": True}),
             "y_o1_dm_rst": (1, {"reset": True})}
    sweeps = {}
    for name, (driven, options) in plans.items():
        column = -half_circuit(values, freq, **options)[:, :, driven]
        sweeps[name] = {"freq": freq, "in": column[:, 0], "o1": column[:, 1],
                        "out": column[:, 2]}
    return sweeps


def test_elements_from_synthetic_y_parameters():
    found = fit.elements(synthetic_sweeps(CHOSEN, np.logspace(0, 8, 81)))
    for name, value in CHOSEN.items():
        assert found[name] == pytest.approx(value, rel=0.02), name


def test_element_response_matches_the_half_circuit():
    freq = np.logspace(0, 9, 46)
    load = 2e-12
    matrix = half_circuit(CHOSEN, freq)[:, 1:, 1:]
    matrix[:, 1, 1] += 2j * math.pi * freq * load
    # vid = 1 puts gm1 / 2 out of o1 on each side
    sources = np.zeros((len(freq), 2), dtype=complex)
    sources[:, 0] = -CHOSEN["gm1"] / 2
    side = np.linalg.solve(matrix, sources[:, :, None])[:, 1, 0]
    response = fit.element_response(CHOSEN, load, freq)
    assert np.allclose(response, 2 * side, rtol=1e-9)
    gain = CHOSEN["gm1"] * CHOSEN["r1"] * CHOSEN["gm2"] * CHOSEN["r2"]
    assert abs(response[0]) == pytest.approx(gain, rel=1e-4)


def test_elements_refuse_sweeps_on_different_frequencies():
    sweeps = synthetic_sweeps(CHOSEN, np.logspace(0, 8, 81))
    sweeps["y_o1_cm"]["freq"] = sweeps["y_o1_cm"]["freq"] * 1.01
    with pytest.raises(fit.FitError):
        fit.elements(sweeps)


# slew sweep

def test_slew_reads_plateau_and_slope():
    vid = np.linspace(-0.6, 0.6, 241)
    current = 30e-6 * np.tanh(360e-6 * vid / (2 * 30e-6))
    i1max, gm1 = fit.slew(vid, current)
    assert i1max == pytest.approx(30e-6, rel=0.01)
    assert gm1 == pytest.approx(360e-6, rel=0.01)


def test_slew_refuses_a_falling_current():
    vid = np.linspace(-0.6, 0.6, 241)
    with pytest.raises(fit.FitError):
        fit.slew(vid, -30e-6 * np.tanh(6 * vid))


def test_slew_refuses_a_sweep_short_of_the_plateaus():
    vid = np.linspace(-0.6, 0.6, 241)
    with pytest.raises(fit.FitError):
        fit.slew(vid, 300e-6 * np.tanh(360e-6 * vid / (2 * 300e-6)))


# common-mode loop

def test_cm_loop_dc_gain_from_a_sweep_above_the_pole():
    freq = np.logspace(np.log10(300), 9, 250)
    ratio = 5000 / ((1 + 1j * freq / 100) * (1 + 1j * freq / 2e7))
    gain, crossover, pm = fit.cm_loop(freq, ratio)
    assert abs(ratio[0]) < 1700
    assert gain == pytest.approx(5000, rel=0.01)
    assert crossover == pytest.approx(5e5, rel=0.01)
    assert pm == pytest.approx(88.6, abs=0.2)


# worse of two settling errors

@pytest.mark.parametrize("errors,worse", [((3.0, 7.5), 7.5), ((7.5, 3.0), 7.5),
                                          ((-9.0, 4.0), 9.0), ((4.0, -9.0), 9.0)])
def test_worse_error_picks_the_larger(errors, worse):
    assert fit.worse_error(errors) == worse


@pytest.mark.parametrize("errors", [(), (3.0, float("nan"))])
def test_worse_error_refuses_nothing_or_a_non_number(errors):
    with pytest.raises(fit.FitError):
        fit.worse_error(errors)


# missing and garbled block-run outputs

def run_case(tmp_path, name, outputs=()):
    need_ngspice()
    return fit.run_deck(tmp_path, name, (CASES / f"{name}.sp").read_text(), ["gain_db"], outputs)


def test_a_good_run_reads_its_value_and_data(tmp_path):
    values = run_case(tmp_path, "fit_good", ["good.dat"])
    assert values == {"gain_db": 1.0}
    freq, (response,) = fit.read_vectors(tmp_path / "good.dat", 1)
    assert len(freq) == 16
    assert abs(response[0]) == pytest.approx(1 / math.sqrt(1 + (2 * math.pi * 1e-6 * 1e3) ** 2),
                                             rel=1e-6)


@pytest.mark.parametrize("name", ["fit_printed_twice", "fit_not_a_number", "fit_missing_line",
                                  "fit_ngspice_error"])
def test_a_garbled_or_failed_run_raises(tmp_path, name):
    with pytest.raises(fit.FitError):
        run_case(tmp_path, name)


def test_a_run_past_its_time_out_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "TIMEOUT_S", 2)
    with pytest.raises(fit.FitError, match="timed out"):
        run_case(tmp_path, "fit_long_run")


def test_a_run_that_writes_no_data_raises(tmp_path):
    with pytest.raises(fit.FitError, match="wrote no"):
        run_case(tmp_path, "fit_good", ["y_o1_dm.dat"])


def test_stale_data_is_removed_before_a_run(tmp_path):
    (tmp_path / "y_o1_dm.dat").write_text((CASES / "fit_short_row.dat").read_text())
    with pytest.raises(fit.FitError):
        run_case(tmp_path, "fit_good", ["y_o1_dm.dat"])
    assert not (tmp_path / "y_o1_dm.dat").exists()


@pytest.mark.parametrize("name", ["fit_garbled.dat", "fit_short_row.dat", "no_such_file.dat"])
def test_a_garbled_or_missing_data_file_raises(name):
    with pytest.raises(fit.FitError):
        fit.read_vectors(CASES / name, 2)


def test_printed_values_each_once_and_numbers():
    assert fit.read_printed("a = 1.5\nb = -2e-3\n", ["a", "b"], "text") == {"a": 1.5, "b": -2e-3}
    for text in ["a = 1.5\n", "a = 1.5\nb = 2\nb = 2\n", "a = 1.5\nb = nan\n", "a = 1.5\nb = x\n"]:
        with pytest.raises(fit.FitError):
            fit.read_printed(text, ["a", "b"], "text")


def test_non_physical_parameters_are_refused(tmp_path):
    params = {name: 1.0 for name in fit.PARAMETERS}
    params["vos"] = -1e-3
    fit.write_model(params, tmp_path / "ota_model.spice", "tt")
    for name, value in [("c1", -1e-13), ("r1cm", 0.0), ("gm1", float("nan"))]:
        with pytest.raises(fit.FitError):
            fit.write_model(params | {name: value}, tmp_path / "ota_model.spice", "tt")


def test_model_card_holds_every_parameter(tmp_path):
    params = {name: (number + 1) * 1e-6 for number, name in enumerate(fit.PARAMETERS)}
    fit.write_model(params, tmp_path / "ota_model.spice", "ss_cold")
    text = (tmp_path / "ota_model.spice").read_text()
    lines = text.splitlines()
    assert lines[0] == "* ota_va parameters at ss_cold, fitted by model/fit.py from block runs"
    assert lines[1].startswith(".model ota_fit ota_va ")
    assert ".subckt ota_model vdd vss ibias vocm vcmi inp inn outp outn rst chop" in lines
    assert "Nota vdd vss ibias vocm vcmi inp inn outp outn rst chop ota_fit" in lines
    for name, value in params.items():
        card = [word for word in text.split() if word.startswith(f"{name}=")]
        assert len(card) == 1
        assert float(card[0].split("=")[1]) == pytest.approx(value, rel=1e-6)


# the command

def command(tmp_path, netlist):
    need_ngspice()
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt",
                       SIGNOFF_HEADER=str(CASES / "fit_header.spice"), SIGNOFF_NETLIST=str(netlist))
    return subprocess.run([sys.executable, str(ROOT / "model" / "fit.py")], capture_output=True,
                          text=True, env=environment, timeout=300)


def test_command_fails_on_an_ngspice_error(tmp_path):
    done = command(tmp_path, CASES / "fit_broken_cells.spice")
    assert done.returncode != 0
    assert "fit_ol.sp" in done.stderr
    assert not (tmp_path / "ota_model.spice").exists()
    assert "gain_db" not in done.stdout


def test_command_fails_on_a_netlist_without_the_blocks(tmp_path):
    done = command(tmp_path, CASES / "fit_header.spice")
    assert done.returncode != 0
    assert "ota_bias" in done.stderr


def test_command_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py")], capture_output=True,
                          text=True, env=environment, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
