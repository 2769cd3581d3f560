import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

BENCH = ROOT / "logic" / "bench.sh"
BASH = shutil.which("bash")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_bench(tmp_path, rtl=None, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    if path is not None:
        env["PATH"] = path
    command = [BASH, str(BENCH)] + ([str(rtl)] if rtl else [])
    return subprocess.run(command, capture_output=True, text=True, env=env, timeout=300)


def figures(done):
    return {name: int(value) for name, value in FIGURE.findall(done.stdout)}


def test_design_passes(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done)
    assert set(result) == {"failures", "checks", "unknowns"}
    assert result["failures"] == 0
    assert result["unknowns"] == 0
    assert result["checks"] > 10000


def test_planted_fault_fails(tmp_path):
    copy = tmp_path / "tree"
    (copy / "logic").mkdir(parents=True)
    shutil.copy(ROOT / "logic" / "chop_control.sv", copy / "logic")
    patch = ROOT / "tests" / "faults" / "fault_chop_in_hold.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True,
                   capture_output=True)

    done = run_bench(tmp_path, copy / "logic" / "chop_control.sv")
    assert done.returncode == 0, done.stderr
    assert figures(done)["failures"] > 100
    assert "chop moved outside the first slot of phi1" in done.stdout


@pytest.mark.parametrize("case", ["logic_garbled.sv", "logic_early_finish.sv", "logic_crash.sv"])
def test_broken_run_fails_without_figures(tmp_path, case):
    done = run_bench(tmp_path, CASES / case)
    assert done.returncode != 0
    assert not FIGURE.search(done.stdout)


def test_missing_icarus_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("dirname", "mkdir", "cat", "grep", "tail", "timeout"):
        (tools / name).symlink_to(shutil.which(name))
    done = run_bench(tmp_path, path=str(tools))
    assert done.returncode != 0
    assert "iverilog is not on PATH" in done.stderr
    assert not FIGURE.search(done.stdout)
