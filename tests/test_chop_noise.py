import math

import numpy as np
import pytest

import chop_noise
from conftest import CASES

RATE = 1 / 604e-9
BAND = RATE / 20
CHOP = RATE / 2
ZETA3 = 1.2020569031595942


def sweep(density):
    frequency = np.geomspace(1, 100e6, 20 * 8 + 1)
    return frequency, density(frequency)


def write(path, frequency, density):
    with open(path, "w") as handle:
        for f, v in zip(frequency, density):
            handle.write(f" {f:.10e} {v:.10e}\n")


def figures(capsys):
    out = capsys.readouterr().out
    return {k: float(v) for k, v in (line.split(" = ") for line in out.splitlines()
                                     if " = " in line and not line.startswith("#"))}


def test_white_stays_white(tmp_path, capsys):
    frequency, density = sweep(lambda f: np.full_like(f, 10e-9))
    spectrum = chop_noise.Spectrum(frequency, density)
    grid = np.geomspace(1, BAND, 50)
    assert chop_noise.chopped_density(spectrum, grid, CHOP) == pytest.approx(1e-16, rel=1e-6)

    write(tmp_path / "noise.dat", frequency, density)
    assert chop_noise.main([str(tmp_path / "noise.dat")]) == 0
    found = figures(capsys)
    plain = 10e-9 * math.sqrt(BAND - 1) * 1e6
    # the pair average's cos^2 over the band, 1/2 + sin(pi/10) / (4 pi / 20)
    pair = 0.5 + math.sin(math.pi / 10) / (4 * math.pi / 20)
    assert found["vn_band_uv"] == pytest.approx(plain, rel=1e-3)
    assert found["vn_band_chopped_uv"] == pytest.approx(plain * math.sqrt(pair), rel=1e-3)


def test_flicker_moves_out_of_the_band(tmp_path, capsys):
    # S = K / f with 1 uV/rtHz at 1 Hz
    k = 1e-12
    frequency, density = sweep(lambda f: np.sqrt(k / f))
    spectrum = chop_noise.Spectrum(frequency, density)
    assert spectrum.top == pytest.approx(100e6)

    # near DC the odd harmonics give sum 2 (4 / pi^2 k^2) K / (k f_chop) = 7 zeta(3) K / (pi^2 f_chop)
    near_dc = chop_noise.chopped_density(spectrum, np.array([1.0]), CHOP)[0]
    assert near_dc == pytest.approx(7 * ZETA3 * k / (math.pi ** 2 * CHOP), rel=2e-3)

    # the band's power: K ln(B) plain, and sum 4 K / (pi^2 k^2) ln((k fc + B) / (k fc - B)) chopped
    harmonics = np.arange(1, 200001, 2)
    chopped = np.sum(4 * k / (math.pi ** 2 * harmonics ** 2)
                     * np.log((harmonics * CHOP + BAND) / (harmonics * CHOP - BAND)))
    plain, found, _ = chop_noise.band_noise(frequency, density, RATE, pair=False)
    assert plain == pytest.approx(math.sqrt(k * math.log(BAND)), rel=2e-3)
    assert found == pytest.approx(math.sqrt(chopped), rel=2e-3)
    assert found < plain / 10

    write(tmp_path / "noise.dat", frequency, density)
    assert chop_noise.main([str(tmp_path / "noise.dat")]) == 0
    printed = figures(capsys)
    assert printed["vn_band_uv"] == pytest.approx(plain * 1e6, rel=1e-3)
    assert printed["vn_band_chopped_uv"] < found * 1e6


def test_floor_is_held_above_the_minimum():
    # flicker and white, then a rise above 10 MHz as the input-referred gain falls
    base = lambda f: np.sqrt(1e-12 / f + 1e-16)
    rising = lambda f: np.sqrt(1e-12 / f + 1e-16 * (1 + (f / 10e6) ** 4))
    frequency, density = sweep(rising)
    # the minimum of K/f + W (f/10 MHz)^4 lies at f^5 = K (10 MHz)^4 / 4W, about 2 MHz
    assert chop_noise.Spectrum(frequency, density).top == pytest.approx(2e6, rel=0.1)
    _, held, _ = chop_noise.band_noise(frequency, density, RATE, pair=False)
    _, wanted, _ = chop_noise.band_noise(frequency, base(frequency), RATE, pair=False)
    _, raw, _ = chop_noise.band_noise(frequency, density, RATE, pair=False, top=100e6)
    assert held == pytest.approx(wanted, rel=0.01)
    assert raw > 3 * wanted


def test_swapped_columns_fail(tmp_path):
    frequency, density = sweep(lambda f: np.sqrt(1e-12 / f))
    write(tmp_path / "noise.dat", density, frequency)
    assert chop_noise.main([str(tmp_path / "noise.dat")]) == 1


def test_frequency_going_back_fails(tmp_path):
    frequency, density = sweep(lambda f: np.sqrt(1e-12 / f))
    frequency[40], frequency[41] = frequency[41], frequency[40]
    write(tmp_path / "noise.dat", frequency, density)
    assert chop_noise.main([str(tmp_path / "noise.dat")]) == 1


def test_narrow_sweep_fails(tmp_path):
    frequency = np.geomspace(1e3, 1e6, 61)
    write(tmp_path / "noise.dat", frequency, np.full_like(frequency, 10e-9))
    assert chop_noise.main([str(tmp_path / "noise.dat")]) == 1


def test_garbled_or_missing_spectrum_fails(tmp_path):
    assert chop_noise.main([str(CASES / "noise_garbled.dat")]) == 1
    assert chop_noise.main([str(tmp_path / "absent.dat")]) == 1
    frequency, density = sweep(lambda f: np.full_like(f, 10e-9))
    density[5] = 0
    write(tmp_path / "zero.dat", frequency, density)
    assert chop_noise.main([str(tmp_path / "zero.dat")]) == 1


def test_band_from_a_later_start():
    frequency, density = sweep(lambda f: np.sqrt(1e-12 / f))
    plain, _, _ = chop_noise.band_noise(frequency, density, RATE, start=4e3)
    assert plain == pytest.approx(math.sqrt(1e-12 * math.log(BAND / 4e3)), rel=2e-3)
    with pytest.raises(chop_noise.NoiseError):
        chop_noise.band_noise(frequency, density, RATE, start=BAND * 2)
