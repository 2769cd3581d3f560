import json

import pytest

import cells_spice
from conftest import CASES

KIT = CASES / "cells_kit.spice"
NETLIST = CASES / "cells_toggle.json"
PORTS = "clk,rst_n,mode0,mode1,q"


def run(tmp_path, netlist=NETLIST, kit=KIT, ports=PORTS):
    output = tmp_path / "toggle.spice"
    status = cells_spice.main([str(netlist), str(kit), "--top", "toggle", "--ports", ports,
                               "-o", str(output)])
    return status, output.read_text() if status == 0 else None


def edited(tmp_path, change):
    design = json.loads(NETLIST.read_text())
    change(design["modules"]["toggle"])
    path = tmp_path / "edited.json"
    path.write_text(json.dumps(design))
    return path


def test_pins_follow_the_kit_not_the_netlist(tmp_path):
    status, text = run(tmp_path)
    assert status == 0
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines == [
        ".subckt toggle vdd vss clk rst_n mode0 mode1 q",
        "X0 q vss vss vdd vdd next sky130_fd_sc_hd__inv_1",
        "X1 clk next rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1",
        ".ends toggle",
    ]


def test_kit_order_is_read_from_the_kit(tmp_path):
    # the same netlist against a kit whose flop has D and CLK swapped
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT.read_text().replace("dfrtp_1 CLK D RESET_B", "dfrtp_1 D CLK RESET_B"))
    status, text = run(tmp_path, kit=kit)
    assert status == 0
    assert "X1 next clk rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1" in text


def test_ports_in_another_order_fail(tmp_path):
    assert run(tmp_path, ports="clk,rst_n,mode1,mode0,q")[0] == 1


def test_pin_the_kit_cell_lacks_fails(tmp_path):
    def rename(module):
        flop = module["cells"]["$auto$2"]["connections"]
        flop["RESET"] = flop.pop("RESET_B")
    assert run(tmp_path, edited(tmp_path, rename))[0] == 1


def test_unconnected_pin_fails(tmp_path):
    def drop(module):
        del module["cells"]["$auto$2"]["connections"]["RESET_B"]
    assert run(tmp_path, edited(tmp_path, drop))[0] == 1


def test_connected_supply_pin_fails(tmp_path):
    def supply(module):
        module["cells"]["$abc$1"]["connections"]["VPWR"] = [3]
    assert run(tmp_path, edited(tmp_path, supply))[0] == 1


@pytest.mark.parametrize("kind", ["$_DFF_PN0_", "sky130_fd_sc_hd__buf_8", "nokit__inv_1"])
def test_unknown_or_missing_cell_fails(tmp_path, kind):
    def retype(module):
        module["cells"]["$auto$2"]["type"] = kind
    assert run(tmp_path, edited(tmp_path, retype))[0] == 1


def test_undefined_value_fails(tmp_path):
    def undefined(module):
        module["cells"]["$auto$2"]["connections"]["D"] = ["x"]
    assert run(tmp_path, edited(tmp_path, undefined))[0] == 1


def test_constant_goes_to_a_rail(tmp_path):
    def tie(module):
        module["cells"]["$auto$2"]["connections"]["RESET_B"] = ["1"]
    status, text = run(tmp_path, edited(tmp_path, tie))
    assert status == 0
    assert "X1 clk next vdd vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1" in text


def test_undriven_output_fails(tmp_path):
    def undriven(module):
        module["cells"]["$auto$2"]["connections"]["Q"] = [8]
    assert run(tmp_path, edited(tmp_path, undriven))[0] == 1


def test_garbled_or_missing_input_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(NETLIST.read_text()[:300])
    assert run(tmp_path, garbled)[0] == 1
    assert run(tmp_path, tmp_path / "absent.json")[0] == 1
    assert run(tmp_path, kit=tmp_path / "absent.spice")[0] == 1
    assert run(tmp_path, kit=CASES / "cells_toggle.json")[0] == 1


def test_port_without_bits_fails(tmp_path):
    def strip(module):
        del module["ports"]["q"]["bits"]
    assert run(tmp_path, edited(tmp_path, strip))[0] == 1
