import math

import numpy as np
import pytest

import chop_record
from conftest import CASES

RATE = 1 / 600e-9


def test_noise_fit_reads_flicker_and_floor():
    frequency = np.geomspace(1, 100e6, 161)
    density = np.sqrt(2e-11 / frequency + 4e-16)
    flicker, white = chop_record.fit_noise(frequency, density)
    assert flicker == pytest.approx(2e-11, rel=1e-6)
    assert white == pytest.approx(4e-16 + 2e-11 / 100e6, rel=1e-6)


def test_noise_fit_needs_flicker():
    frequency = np.geomspace(1, 100e6, 161)
    with pytest.raises(chop_record.RecordError):
        chop_record.fit_noise(frequency, np.full_like(frequency, 2e-8))


def test_noise_series_has_the_density_asked_for():
    step, count = 60e-9, 2 ** 16
    series = chop_record.noise_series(1e-11, 1e-15, step, count, seed=3)
    assert np.array_equal(series, chop_record.noise_series(1e-11, 1e-15, step, count, seed=3))
    assert not np.array_equal(series, chop_record.noise_series(1e-11, 1e-15, step, count, seed=4))
    # power from 10 kHz to 1 MHz: K ln(100) + W (1 MHz - 10 kHz)
    spectrum = np.fft.rfft(series)
    frequency = np.fft.rfftfreq(count, step)
    inside = (frequency >= 10e3) & (frequency <= 1e6)
    found = np.sum(2 * np.abs(spectrum[inside]) ** 2) / count ** 2
    wanted = 1e-11 * math.log(100) + 1e-15 * (1e6 - 10e3)
    assert found == pytest.approx(wanted, rel=0.05)


def test_band_rms_of_tones():
    index = np.arange(800)
    inside = 3e-6 * np.sin(2 * np.pi * 20 * index / 800)
    outside = 5e-6 * np.sin(2 * np.pi * 300 * index / 800)
    band = RATE / 20
    assert chop_record.band_rms(inside + outside + 1e-3, RATE, band) == pytest.approx(
        3e-6 / math.sqrt(2), rel=1e-6)
    assert chop_record.band_rms(outside, RATE, band) == pytest.approx(0, abs=1e-12)


def test_pair_average_cancels_an_alternating_offset():
    states = np.array([0, 1] * 50)
    samples = 1e-3 * (1 - 2 * states) + 1e-6 * np.arange(100)
    averaged = chop_record.pair_average(samples, states)
    assert averaged == pytest.approx(1e-6 * (np.arange(0, 100, 2) + 0.5), abs=1e-12)


def test_pair_average_refuses_equal_states():
    states = np.array([0, 1, 1, 1, 0, 1])
    with pytest.raises(chop_record.RecordError):
        chop_record.pair_average(np.zeros(6), states)


def trace(states, vdd=1.8, flip_in_hold=None):
    time = np.arange(0, len(states) * 600e-9 + 100e-9, 0.5e-9)
    clock = np.zeros_like(time)
    value = np.zeros_like(time)
    chop = np.zeros_like(time)
    for number, state in enumerate(states):
        start = number * 600e-9
        chop[(time >= start + 20e-9)] = state * vdd
        hold = (time >= start + 212e-9) & (time < start + 608e-9)
        clock[hold] = vdd
        value[hold] = 1e-3 * (number + 1)
    if flip_in_hold is not None:
        chop[time >= flip_in_hold] = vdd - chop[time >= flip_in_hold]
    return time, value, clock, chop


def test_held_values_and_states():
    samples, states = chop_record.held_values(*trace([0, 1, 1, 0]))
    assert samples == pytest.approx([1e-3, 2e-3, 3e-3, 4e-3])
    assert list(states) == [0, 1, 1, 0]


def test_chop_moving_in_a_hold_fails():
    with pytest.raises(chop_record.RecordError):
        chop_record.held_values(*trace([0, 1, 0, 1], flip_in_hold=1500e-9))


def test_model_card_takes_the_offset():
    card = chop_record.model_card(CASES / "record_card.spice", 1.21e-3)
    assert card.startswith(".model ota_record ota_va vos=0.00121 ")
    assert card.count("vos=") == 1
    assert "+ gcm=0.000107 ron_rst=575 idd=0.00034 rbias=94000" in card
    assert ".subckt" not in card


def test_card_without_a_model_fails(tmp_path):
    path = tmp_path / "card.spice"
    path.write_text("* nothing\n.subckt ota_model a b\n.ends\n")
    with pytest.raises(chop_record.RecordError):
        chop_record.model_card(path, 1e-3)


def test_missing_spectrum_fails(tmp_path):
    assert chop_record.main(["--card", str(CASES / "record_card.spice"),
                             "--spectrum", str(tmp_path / "absent.dat"),
                             "--out", str(tmp_path / "record")]) == 1
