import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck text with ngspice in a folder of its own; returns that folder."""
    binary = shutil.which("ngspice")
    if binary is None:
        pytest.fail("ngspice is not on PATH")

    def run(text, name="deck.sp"):
        deck = tmp_path / name
        deck.write_text(text)
        done = subprocess.run([binary, "-b", name], cwd=tmp_path, capture_output=True,
                              text=True, timeout=300)
        (tmp_path / "ngspice.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            pytest.fail(f"ngspice failed on {name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        return tmp_path

    return run


def kit_header(corner="tt", vdd=1.8, temp=27):
    """Model includes for the kit's combined SKY130 models at one process corner."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not pdk.is_dir():
        pytest.fail(f"no SKY130 models under {pdk}")
    resistance = {"tt": "nom"}.get(corner, corner)
    rescap = {"tt": "res_typical__cap_typical"}[corner]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    names = [f"continuous/parameters_fet_{corner}.spice",
             f"continuous/parameters_res_{resistance}.spice",
             f"continuous/parameters_cap_{resistance}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{corner}.spice", f"corners/{corner}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {pdk / name}" for name in names]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"
