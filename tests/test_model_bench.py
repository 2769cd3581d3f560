import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import model  # noqa: E402
from spicerun import BenchError  # noqa: E402
from fit import worse_error  # noqa: E402


def test_settle_errors_are_relative_to_the_transistors():
    errors = model.settle_errors({0.8: 110.0, -0.8: 96.0}, {0.8: 100.0, -0.8: 120.0})
    assert errors[0.8] == pytest.approx(10.0)
    assert errors[-0.8] == pytest.approx(20.0)


@pytest.mark.parametrize("slow", [0.8, -0.8])
def test_worse_sign_is_picked_in_both_orders(slow):
    fast = -slow
    transistor = {slow: 100.0, fast: 100.0}
    fitted = {slow: 130.0, fast: 95.0}
    errors = model.settle_errors(fitted, transistor)
    assert worse_error(list(errors.values())) == pytest.approx(30.0)


def test_a_missing_step_fails():
    with pytest.raises(BenchError):
        model.settle_errors({0.8: 100.0}, {0.8: 100.0, -0.8: 100.0})


def test_a_zero_transistor_time_fails():
    with pytest.raises(BenchError):
        model.settle_errors({0.8: 100.0, -0.8: 100.0}, {0.8: 0.0, -0.8: 100.0})


def test_the_bench_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/model.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_the_bench_fails_without_the_compiled_model(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {block} a b\n.ends {block}\n" for block in
                               ["ota_bias", "ota_core", "ota_stage2", "ota_cmfb"]))
    for name, value in [("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_CORNER", "tt")]:
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(model, "OSDI", tmp_path / "nothing.osdi")
    assert model.main() == 1
    assert "make model" in capsys.readouterr().err


def test_a_failed_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    with pytest.raises(BenchError):
        model.run_sh(tmp_path, "broken", "a deck without its OTA", header, "", "missing_ota")
