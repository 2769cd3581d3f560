import re
import shutil
import subprocess

import pytest

import gradient
from conftest import CASES, kit_header

SLOPE = 0.5
GATES = ["inp", "inn", "vg"]
PITCH_UM = 2.0

# drawn order of the eight pair fingers and the eight load fingers, 2 um apart
ROWS = {
    "row_abba": ("ABBAABBA", "ABBAABBA"),
    "row_aabb_pair": ("AABBAABB", "ABBAABBA"),
    "row_aabb_load": ("ABBAABBA", "AABBAABB"),
}


EXT_HEADER = """timestamp 0
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
port "inp" 1 0 600 0 600 m1
port "inn" 2 0 -600 0 -600 m1
port "o1p" 3 0 300 0 300 m2
port "o1n" 4 0 -300 0 -300 m2
port "vg" 5 0 -1500 0 -1500 m1
port "vss" 6 0 -2500 0 -2500 m2
substrate "VSUBS" 0 0 -1073741817 -1073741817 space 0 0 0 0
"""

# each row: model, gate's lower-left x of finger 0, y, l, w, body, source, gates and drains of A and B
PAIR = ("sky130_fd_pr__pfet_01v8_lvt", -100, -400, 200, 800, "a_0_0#", "a_0_0#",
        {"A": ("inp", "o1p"), "B": ("inn", "o1n")})
LOAD = ("sky130_fd_pr__nfet_01v8", -200, -2200, 400, 400, "VSUBS", "vss",
        {"A": ("vg", "o1p"), "B": ("vg", "o1n")})


def row_lines(row, order):
    """Device lines of one row, 2 um apart, drains and sources alternating as in an abutted row."""
    model, x, y, length, width, body, source, nets = row
    lines = []
    for i, side in enumerate(order):
        gate, drain = nets[side]
        left, right = (drain, source) if i % 2 == 0 else (source, drain)
        left_area = "23200,916" if i == 0 else "11600,458"
        right_area = "23200,916" if i == len(order) - 1 else "11600,458"
        x0 = x + 400 * i
        lines.append(f'device msubckt {model} {x0} {y} {x0 + 1} {y + 1} l={length} w={width} '
                     f'"{body}" "{gate}" {2 * length} 0 '
                     f'"{left}" {width} {left_area} "{right}" {width} {right_area}')
    return lines


def ext_text(case):
    """A hand-built flattened .ext of the test row, for the orders in ROWS."""
    pair_order, load_order = ROWS[case]
    return EXT_HEADER + "\n".join(row_lines(PAIR, pair_order) + row_lines(LOAD, load_order)) + "\n"


def ext_file(folder, case):
    path = folder / f"{case}.ext"
    path.write_text(ext_text(case))
    return path


def figures(text):
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M)}


def centroid_gap_um(order):
    """Centroid of the A fingers less that of the B fingers."""
    a = [i * PITCH_UM for i, side in enumerate(order) if side == "A"]
    b = [i * PITCH_UM for i, side in enumerate(order) if side == "B"]
    return sum(a) / len(a) - sum(b) / len(b)


def sources(text):
    """Each gradient source as instance name: (gate net, value in mV)."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("vgrad_"):
            assert words[1] == "grad_" + words[0][6:]
            found[words[0][6:]] = (words[2], 1e3 * float(words[4]))
    return found


def write(tmp_path, case, direction):
    text, table, centre = gradient.gradient_netlist(
        ext_file(tmp_path, case), CASES / "row.spice", "row", GATES, SLOPE, direction)
    (tmp_path / "row_grad.spice").write_text(text)
    return text, table, centre


@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    """Simulated offset of each test row in each direction, and of the row as written."""
    binary = shutil.which("ngspice")
    if binary is None:
        pytest.fail("ngspice is not on PATH")
    deck = (CASES / "row_offset.sp").read_text().replace("* KIT", kit_header())
    found = {}
    runs = [(None, None)] + [(case, d) for case in ROWS for d in gradient.DIRECTIONS]
    for case, direction in runs:
        folder = tmp_path_factory.mktemp("row")
        if case is None:
            shutil.copy(CASES / "row.spice", folder / "row_grad.spice")
        else:
            write(folder, case, direction)
        (folder / "deck.sp").write_text(deck)
        done = subprocess.run([binary, "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=120)
        values = figures(done.stdout)
        if done.returncode != 0 or not {"offset_mv", "gmp", "gmn"} <= values.keys():
            pytest.fail(f"row deck failed for {case} {direction}:\n{done.stdout[-2000:]}"
                        f"{done.stderr[-2000:]}")
        found[case, direction] = values
    return found


# positions and sources

def test_positions_from_the_ext(tmp_path):
    _, table, (x0, y0) = write(tmp_path, "row_abba", "+x")
    pair = sorted(x for x, y, _, polarity in table.values() if polarity == "pfet")
    load = sorted(x for x, y, _, polarity in table.values() if polarity == "nfet")
    assert pair == pytest.approx([i * PITCH_UM for i in range(8)], abs=1e-9)
    assert load == pytest.approx([i * PITCH_UM for i in range(8)], abs=1e-9)
    assert {round(y, 6) for _, y, _, p in table.values() if p == "pfet"} == {0.0}
    assert {round(y, 6) for _, y, _, p in table.values() if p == "nfet"} == {-10.0}
    assert x0 == pytest.approx(7.0) and y0 == pytest.approx(-5.0)


@pytest.mark.parametrize("direction,sign", [("+x", 1), ("-x", -1)])
def test_source_of_each_finger(tmp_path, direction, sign):
    text, table, (x0, _) = write(tmp_path, "row_aabb_pair", direction)
    found = sources(text)
    assert set(found) == {name.lower() for name in table}
    for name, (x, _, dvt, polarity) in table.items():
        gate, value_mv = found[name.lower()]
        expected = sign * SLOPE * (x - x0)
        assert 1e3 * dvt == pytest.approx(expected, abs=1e-6)
        # V(internal gate) - V(gate net): +dVt on a pfet, -dVt on an nfet
        assert value_mv == pytest.approx(expected if polarity == "pfet" else -expected, abs=1e-6)
    pfet_end = min((x, name) for name, (x, _, _, p) in table.items() if p == "pfet")[1]
    nfet_end = min((x, name) for name, (x, _, _, p) in table.items() if p == "nfet")[1]
    assert found[pfet_end.lower()][1] == pytest.approx(-sign * SLOPE * 7.0, abs=1e-6)
    assert found[nfet_end.lower()][1] == pytest.approx(sign * SLOPE * 7.0, abs=1e-6)


def test_gates_move_behind_the_sources(tmp_path):
    text, _, _ = write(tmp_path, "row_abba", "+y")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}
    assert lines["XP1"][:5] == ["XP1", "tail", "grad_xp1", "o1p", "tail"]
    assert lines["XN1"][:5] == ["XN1", "vss", "grad_xn1", "o1p", "vss"]
    assert lines["XP7"][:5] == ["XP7", "tail", "grad_xp7", "o1n", "tail"]
    assert lines["Vgrad_xp7"][2] == "inn"
    assert lines["Cw0"] == ["Cw0", "inp", "inn", "1f"]
    assert len([w for w in lines if w.startswith("Vgrad_")]) == 16


def test_groups_share_their_positions(tmp_path):
    """Within a group of parallel fingers only the set of positions matters."""
    _, table, _ = write(tmp_path, "row_aabb_pair", "+x")
    a = sorted(x for name, (x, _, _, p) in table.items() if p == "pfet" and name in
               {"XP1", "XP2", "XP3", "XP4"})
    assert a == pytest.approx([0, 2, 8, 10])


# simulated offsets

@pytest.mark.parametrize("direction", list(gradient.DIRECTIONS))
def test_abba_has_no_shift(offsets, direction):
    shift = offsets["row_abba", direction]["offset_mv"] - offsets[None, None]["offset_mv"]
    assert abs(shift) < 0.01


@pytest.mark.parametrize("direction,sign", [("+x", 1), ("-x", -1)])
def test_grouped_pair_shifts_by_the_centroid_gap(offsets, direction, sign):
    # a pfet pair's offset is mean dVt(A) - mean dVt(B)
    expected = sign * SLOPE * centroid_gap_um(ROWS["row_aabb_pair"][0])
    assert expected == pytest.approx(sign * -2.0)
    shift = offsets["row_aabb_pair", direction]["offset_mv"] - offsets[None, None]["offset_mv"]
    assert shift == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("direction,sign", [("+x", 1), ("-x", -1)])
def test_grouped_loads_shift_through_their_gm(offsets, direction, sign):
    # a load's dVt reaches the input as -gm(load) / gm(pair) times itself
    base = offsets[None, None]
    expected = -sign * SLOPE * centroid_gap_um(ROWS["row_aabb_load"][1]) * base["gmn"] / base["gmp"]
    shift = offsets["row_aabb_load", direction]["offset_mv"] - base["offset_mv"]
    assert shift == pytest.approx(expected, rel=0.03)
    assert shift * sign > 0


@pytest.mark.parametrize("case", ["row_aabb_pair", "row_aabb_load"])
def test_rows_along_y_shift_nothing(offsets, case):
    for direction in ("+y", "-y"):
        shift = offsets[case, direction]["offset_mv"] - offsets[None, None]["offset_mv"]
        assert abs(shift) < 0.01


# the worst direction

@pytest.mark.parametrize("order", [0, 1])
def test_worst_direction_in_both_orders(order):
    values = [0.30, -0.15, 0.02, 0.09]
    if order:
        values = values[::-1]
    offsets = dict(zip(["+x", "-x", "+y", "-y"], values))
    moved, worst = gradient.worst_shift(0.05, offsets)
    assert moved == pytest.approx({d: v - 0.05 for d, v in offsets.items()})
    assert worst == pytest.approx(0.25)


def test_worst_direction_needs_a_run():
    with pytest.raises(gradient.GradientError):
        gradient.worst_shift(0.0, {})


# inputs that must fail

def run_main(tmp_path, ext, netlist, cell="row"):
    return gradient.main([str(ext), str(netlist), str(tmp_path / "out.spice"), "--cell", cell,
                          "--gates", ",".join(GATES), "--slope", str(SLOPE),
                          "--direction", "+x"])


def test_main_writes_the_copy(tmp_path):
    assert run_main(tmp_path, ext_file(tmp_path, "row_aabb_pair"), CASES / "row.spice") == 0
    assert len(sources((tmp_path / "out.spice").read_text())) == 16


def edited(tmp_path, name, source, change):
    text = ext_text("row_abba") if source == "row_abba.ext" else (CASES / source).read_text()
    path = tmp_path / name
    path.write_text(change(text))
    return path


def first_pfet_to_b(text):
    return text.replace('"inp" 400 0 "o1p" 800 23200,916', '"inn" 400 0 "o1n" 800 23200,916', 1)


@pytest.mark.parametrize("ext,netlist,message", [
    ("missing.ext", "row.spice", "cannot read"),
    ("row_abba.ext", "missing.spice", "cannot read"),
    ("row_garbled.ext", "row.spice", "expected a substrate"),
    ("row_noscale.ext", "row.spice", "no scale line"),
    ("row_abba.ext", "row_garbled.spice", "no .ends"),
    ("row_count.ext", "row.spice", "groups differ"),
    ("row_size.ext", "row.spice", "drawn"),
])
def test_bad_inputs_fail(tmp_path, capsys, ext, netlist, message):
    cases = {
        "row_garbled.ext": ("row_abba.ext", lambda t: t.replace(' "vss" 400 11600,458\n', "\n", 1)),
        "row_noscale.ext": ("row_abba.ext", lambda t: t.replace("scale 1000 1 500000\n", "")),
        "row_garbled.spice": ("row.spice", lambda t: t.replace(".ends row", "")),
        "row_count.ext": ("row_abba.ext", first_pfet_to_b),
        "row_size.ext": ("row_abba.ext", lambda t: t.replace("l=400 w=400", "l=400 w=800", 1)),
    }
    paths = []
    for name in (ext, netlist):
        if name in cases:
            paths.append(edited(tmp_path, name, *cases[name]))
        elif name == "row_abba.ext":
            paths.append(ext_file(tmp_path, "row_abba"))
        else:
            paths.append(CASES / name)
    assert run_main(tmp_path, *paths) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_count_mismatch_names_the_groups(tmp_path, capsys):
    ext = edited(tmp_path, "row_count.ext", "row_abba.ext", first_pfet_to_b)
    assert run_main(tmp_path, ext, CASES / "row.spice") == 1
    error = capsys.readouterr().err
    assert "gate inp diffusions o1p/tail body tail: 3 in the layout, 4 in the netlist" in error
    assert "gate inn diffusions o1n/tail body tail: 5 in the layout, 4 in the netlist" in error


def test_unknown_cell_and_gate_fail(tmp_path, capsys):
    assert run_main(tmp_path, ext_file(tmp_path, "row_abba"), CASES / "row.spice", cell="nocell") == 1
    assert "no subcircuit nocell" in capsys.readouterr().err
    with pytest.raises(gradient.GradientError, match="no finger has its gate on vcmfb"):
        gradient.gradient_netlist(ext_file(tmp_path, "row_abba"), CASES / "row.spice", "row",
                                  ["inp", "inn", "vcmfb"], SLOPE, "+x")


def test_unmatched_layout_net_fails(tmp_path, capsys):
    # the gate can be inferred from the other loads, but not which side the drain is on
    ext = edited(tmp_path, "row_net.ext", "row_abba.ext", lambda t: t.replace(
        '"vg" 800 0 "o1p" 400 23200,916', '"a_5_5#" 800 0 "a_6_6#" 400 23200,916', 1))
    assert run_main(tmp_path, ext, CASES / "row.spice") == 1
    assert "layout nets not found in the netlist: a_6_6#" in capsys.readouterr().err


# the grad bench's own refusals

@pytest.fixture
def bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("grad", CASES.parent.parent / "benches" / "grad.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_needs_signoff(bench, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_bench_needs_every_block(bench, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES.parent.parent / "cells" / "ota_core.spice"))
    assert bench.main(["--ext", str(ext_file(tmp_path, "row_abba"))]) == 1
    assert "does not define ota_bias, ota_stage2, ota_cmfb" in capsys.readouterr().err
