import math
import re
import shutil
import subprocess

import numpy as np
import pytest

import wrdata
from conftest import CASES, ROOT

MODEL = ROOT / "model" / "ota.va"

# unequal values, so that a swapped or doubled parameter shows
PARAMETERS = {
    "vos": 0.0, "gm1": 400e-6, "i1max": 30e-6, "r1": 1.5e6, "r1cm": 200e3, "c1": 150e-15,
    "gm2": 1.8e-3, "r2": 120e3, "c2": 200e-15, "cc": 1.2e-12, "rz": 800.0, "cin": 0.75e-12,
    "gcm": 150e-6, "ron_rst": 4e3, "idd": 380e-6, "rbias": 62e3,
}


def card(parameters):
    """The parameter file in the shape that model/fit.py writes."""
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return ("* ota_va parameters for the model tests\n"
            f".model ota_fit ota_va {values}\n"
            ".subckt ota_model vdd vss ibias vocm vcmi inp inn outp outn rst chop\n"
            "Nota vdd vss ibias vocm vcmi inp inn outp outn rst chop ota_fit\n"
            ".ends ota_model\n")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    binary = shutil.which("openvaf")
    if binary is None:
        pytest.fail("openvaf is not on PATH")
    folder = tmp_path_factory.mktemp("osdi")
    done = subprocess.run([binary, str(MODEL), "-o", str(folder / "ota.osdi")],
                          capture_output=True, text=True, timeout=120)
    text = re.sub(r"\x1b\[[0-9;]*m", "", done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "ota.osdi").is_file():
        pytest.fail(f"openvaf failed on {MODEL}:\n{text}")
    return folder / "ota.osdi", text


@pytest.fixture
def simulate(compiled, ngspice, tmp_path):
    """Run a case deck on the model with the test's parameters and some changed."""
    def run(case, needed=(), **changes):
        shutil.copy(compiled[0], tmp_path / "ota.osdi")
        (tmp_path / "ota_model.spice").write_text(card({**PARAMETERS, **changes}))
        folder = ngspice((CASES / case).read_text(), name=case)
        log = (folder / "ngspice.log").read_text()
        figures = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M)}
        missing = set(needed) - figures.keys()
        if missing:
            pytest.fail(f"{case} printed no {sorted(missing)}:\n{log[-3000:]}")
        return figures, folder

    return run


def test_compiles_without_warnings(compiled):
    assert "warning" not in compiled[1].lower()
    assert "error" not in compiled[1].lower()


def test_no_events_in_the_model():
    text = re.sub(r"//.*", "", MODEL.read_text())
    for word in ("cross", "timer", "transition", "idtmod", "absdelay", "$abstime", "@"):
        assert word not in text


@pytest.mark.parametrize("changes", [{"cc": 0.0}, {"ron_rst": -4e3}])
def test_refuses_a_parameter_out_of_range(simulate, changes):
    with pytest.raises(pytest.fail.Exception):
        simulate("model_dc.sp", needed=["out_pos"], **changes)


def test_dc_gain_and_sign(simulate):
    found, _ = simulate("model_dc.sp", needed=["vid_pos", "out_pos", "vid_neg", "out_neg"])
    p = PARAMETERS
    gain = p["gm1"] * p["r1"] * p["gm2"] * p["r2"]
    assert found["vid_pos"] == pytest.approx(20e-6, rel=1e-3)
    assert found["out_pos"] / found["vid_pos"] == pytest.approx(gain, rel=0.01)
    assert found["out_neg"] / found["vid_neg"] == pytest.approx(gain, rel=0.01)
    assert found["out_pos"] > 0 > found["out_neg"]


def test_pins_at_dc(simulate):
    found, _ = simulate("model_dc.sp", needed=["out_cm", "i_vocm", "i_inp", "i_inn", "i_vdd",
                                               "v_ibias"])
    assert found["out_cm"] == pytest.approx(0.9, abs=1e-6)
    for name in ("i_vocm", "i_inp", "i_inn"):
        assert abs(found[name]) < 1e-15
    assert found["i_vdd"] == pytest.approx(PARAMETERS["idd"], rel=1e-3)
    assert found["v_ibias"] == pytest.approx(10e-6 * PARAMETERS["rbias"], rel=1e-3)


@pytest.mark.parametrize("vos", [1.3e-3, -0.7e-3])
def test_offset_through_the_servo(simulate, vos):
    found, _ = simulate("model_offset.sp", needed=["offset_mv", "out_diff"], vos=vos)
    assert found["offset_mv"] == pytest.approx(1000 * vos, rel=0.002)
    assert abs(found["out_diff"]) < 1e-6


@pytest.mark.parametrize("vos", [1.3e-3, -0.7e-3])
def test_offset_sign_follows_chop(simulate, vos):
    needed = ["offset_low_mv", "offset_half_mv", "offset_above_mv", "offset_high_mv", "i_chop",
              "offset_high_low_supply_mv"]
    found, _ = simulate("model_chop.sp", needed=needed, vos=vos)
    assert found["offset_low_mv"] == pytest.approx(1000 * vos, rel=0.002)
    assert found["offset_high_mv"] == pytest.approx(-1000 * vos, rel=0.002)
    assert abs(found["offset_half_mv"]) < 1e-3 * abs(1000 * vos)

    # 50 mV above V(vdd)/2 is one width into the tanh
    assert found["offset_above_mv"] == pytest.approx(-1000 * vos * math.tanh(1), rel=0.002)
    assert found["offset_high_low_supply_mv"] == pytest.approx(-1000 * vos * math.tanh(2.8),
                                                               rel=0.002)
    assert abs(found["i_chop"]) < 1e-15


def crossing(time, value, level):
    """First time that value passes level, interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if len(index) == 0:
        pytest.fail(f"the trace never crosses {level} V")
    i = index[0]
    return time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])


def test_slew_rate(simulate):
    _, folder = simulate("model_slew.sp")
    data = wrdata.read_columns(folder / "slew.dat", 4, 1000)
    time = data[:, 0]
    expected = PARAMETERS["i1max"] / PARAMETERS["cc"]
    for column, first_sign in ((1, -1), (3, 1)):
        value = data[:, column]
        for start, stop, sign in ((19e-9, 200e-9, first_sign), (219e-9, 400e-9, -first_sign)):
            window = (time >= start) & (time <= stop)
            t, v = time[window], value[window]
            swing = v[-1] - v[0]
            assert abs(swing) == pytest.approx(1.6, rel=0.01)
            assert math.copysign(1, swing) == sign
            early, late = v[0] + 0.2 * swing, v[0] + 0.6 * swing
            rate = (late - early) / (crossing(t, v, late) - crossing(t, v, early))
            assert abs(rate) == pytest.approx(expected, rel=0.03)


def half_circuit(frequency, load, p):
    """Differential gain of the two-stage half circuit from nodal analysis: o1, Miller node, out."""
    s = 2j * np.pi * frequency
    admittance = np.array([
        [1 / p["r1"] + s * (p["c1"] + p["cc"]), -s * p["cc"], 0],
        [-s * p["cc"], s * p["cc"] + 1 / p["rz"], -1 / p["rz"]],
        [p["gm2"], -1 / p["rz"], 1 / p["r2"] + 1 / p["rz"] + s * (p["c2"] + load)]])
    injected = np.array([-p["gm1"] / 2, 0, 0])
    return 2 * np.linalg.solve(admittance, injected)[2]


def unity_gain(frequency, gain):
    """Unity-gain frequency and phase margin, interpolated on log frequency."""
    below = np.nonzero(np.abs(gain) < 1)[0]
    if len(below) == 0 or below[0] == 0:
        pytest.fail("the gain never crosses 1")
    i = below[0]
    x = np.log(frequency[i - 1:i + 1])
    magnitude = np.log(np.abs(gain[i - 1:i + 1]))
    phase = np.unwrap(np.angle(gain))[i - 1:i + 1]
    where = (0 - magnitude[0]) / (magnitude[1] - magnitude[0])
    crossover = math.exp(x[0] + where * (x[1] - x[0]))
    margin = 180 + math.degrees(phase[0] + where * (phase[1] - phase[0]))
    return crossover, margin


def test_small_signal_against_the_half_circuit(simulate):
    _, folder = simulate("model_ac.sp")
    p = PARAMETERS
    margins = []
    for name, load in (("ac_light.dat", 0.5e-12), ("ac_heavy.dat", 3e-12)):
        data = wrdata.read_columns(folder / name, 3, 150)
        frequency, gain = data[:, 0], data[:, 1] + 1j * data[:, 2]
        expected = np.array([half_circuit(f, load, p) for f in frequency])
        assert np.max(np.abs(gain / expected - 1)) < 1e-3
        assert abs(gain[0]) == pytest.approx(p["gm1"] * p["r1"] * p["gm2"] * p["r2"], rel=0.01)
        crossover, margin = unity_gain(frequency, gain)
        assert margin == pytest.approx(unity_gain(frequency, expected)[1], abs=0.2)
        margins.append(margin)
        if load == 0.5e-12:
            assert crossover == pytest.approx(p["gm1"] / (2 * math.pi * p["cc"]), rel=0.03)

    # the second pole comes down with the load, from 85 deg of margin to 62 deg
    assert margins[0] > 80
    assert margins[1] < margins[0] - 15


def test_reset_equaliser(simulate):
    needed = ["vid", "o1_low", "o1_below", "o1_half", "o1_above", "o1_high", "out_low",
              "out_high", "o1_half_low_supply"]
    found, _ = simulate("model_rst.sp", needed=needed)
    p = PARAMETERS
    current = p["gm1"] * found["vid"]
    assert found["vid"] == pytest.approx(20e-6, rel=1e-3)

    # o1p falls when vid rises; a half circuit sees ron_rst / 2
    assert found["o1_low"] == pytest.approx(-current * p["r1"], rel=1e-3)
    assert found["o1_half"] == pytest.approx(-current / (1 / p["r1"] + 1 / p["ron_rst"]), rel=1e-3)
    assert found["o1_high"] == pytest.approx(-current / (1 / p["r1"] + 2 / p["ron_rst"]), rel=1e-3)
    assert found["o1_half_low_supply"] == pytest.approx(found["o1_half"], rel=1e-3)
    assert found["out_high"] / found["out_low"] == pytest.approx(
        found["o1_high"] / found["o1_low"], rel=1e-3)

    # smooth through the threshold
    assert abs(found["o1_low"]) > abs(found["o1_below"]) > abs(found["o1_half"])
    assert abs(found["o1_half"]) > abs(found["o1_above"]) > abs(found["o1_high"])


def test_common_mode_loop(simulate):
    found, folder = simulate("model_cm.sp", needed=["cm_error", "i_vocm", "cm_error_loaded"])
    p = PARAMETERS
    data = wrdata.read_columns(folder / "cm.dat", 4, 1000)
    time, error, vocm_current = data[:, 0], data[:, 1], data[:, 3]
    assert np.max(np.abs(error[time < 49e-9])) < 1e-9
    assert np.max(np.abs(error)) > 1e-3
    assert np.max(np.abs(vocm_current)) < 1e-15
    assert abs(error[-1]) < 1e-6

    # after the kick the error decays at cc / gcm
    first, second = np.interp([70e-9, 90e-9], time, error)
    assert first * second > 0
    tau = 20e-9 / math.log(first / second)
    assert tau == pytest.approx(p["cc"] / p["gcm"], rel=0.15)

    assert abs(found["cm_error"]) < 1e-6
    assert abs(found["i_vocm"]) < 1e-15
    loop = 1 + p["gcm"] * p["r1cm"] * p["gm2"] * p["r2"]
    assert found["cm_error_loaded"] == pytest.approx(20e-6 * p["r2"] / loop, rel=0.01)


def test_input_capacitance(simulate):
    needed = ["diff_re_p", "diff_im_p", "diff_re_n", "diff_im_n", "cm_im_p", "cm_im_n",
              "single_im_p", "single_im_n"]
    found, _ = simulate("model_cin.sp", needed=needed)
    half = 2 * math.pi * 1e6 * PARAMETERS["cin"] * 0.5

    # each input sees cin to the tail, which sits at the inputs' mean
    assert found["diff_im_p"] == pytest.approx(half, rel=1e-3)
    assert found["diff_im_n"] == pytest.approx(-half, rel=1e-3)
    assert abs(found["diff_re_p"]) < 1e-3 * half
    assert abs(found["diff_re_n"]) < 1e-3 * half
    assert abs(found["cm_im_p"]) < 1e-6 * half
    assert abs(found["cm_im_n"]) < 1e-6 * half
    assert found["single_im_p"] == pytest.approx(half, rel=1e-3)
    assert found["single_im_n"] == pytest.approx(-half, rel=1e-3)
