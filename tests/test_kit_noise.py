import math
import re

import pytest

from conftest import CASES, kit_header

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    import shutil
    import subprocess
    folder = tmp_path_factory.mktemp("noise")
    deck = (CASES / "noise_one_device.sp").read_text().replace("* KIT", kit_header())
    (folder / "deck.sp").write_text(deck)
    binary = shutil.which("ngspice")
    if binary is None:
        pytest.fail("ngspice is not on PATH")
    done = subprocess.run([binary, "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    found = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)\s*$", done.stdout, re.M)}
    needed = {"gm", "gmp", "rdc", "vn_10", "vn_100k", "vnp_10", "vnp_100k", "vr_100k"}
    if done.returncode != 0 or not needed <= found.keys():
        pytest.fail(f"noise deck failed or printed too little:\n{done.stdout[-3000:]}")
    return found


def test_poly_resistor_is_thermal(figures):
    expected = math.sqrt(4 * BOLTZMANN * KELVIN * figures["rdc"])
    assert figures["rdc"] == pytest.approx(100e3, rel=0.3)
    assert figures["vr_100k"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("gm,low,high", [("gm", "vn_10", "vn_100k"), ("gmp", "vnp_10", "vnp_100k")])
def test_transistor_has_thermal_and_flicker_noise(figures, gm, low, high):
    floor = math.sqrt(4 * BOLTZMANN * KELVIN * (2 / 3) / figures[gm])
    assert floor < figures[high] < 30 * floor
    assert figures[low] > 10 * figures[high]
