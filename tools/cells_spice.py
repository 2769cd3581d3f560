#!/usr/bin/env python3
"""Transistor-level subcircuit of a synthesised netlist, from yosys JSON and the kit's cell .subckt lines."""
import argparse
import json
import re
import sys

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}


class NetlistError(Exception):
    pass


def read_kit(path, prefix):
    """Pin order of every .subckt in the kit's SPICE library whose name starts with prefix."""
    cells = {}
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].startswith(prefix):
            pins = [field for field in fields[2:] if "=" not in field]
            if len(set(pins)) != len(pins):
                raise NetlistError(f"{path}: {fields[1]} names a pin twice")
            cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt of a {prefix}* cell")
    return cells


def read_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
        module = design["modules"][top]
        ports, cells = module["ports"], module["cells"]
        names = module.get("netnames", {})
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: not JSON ({error})")
    except (KeyError, TypeError):
        raise NetlistError(f"{path}: no module {top} with ports and cells")
    return ports, cells, names


def flat_ports(ports):
    """(name, bit, direction) of each port bit, a vector's bits as name0, name1, ... from its lowest index."""
    flat = []
    for name, port in ports.items():
        bits, direction = port["bits"], port["direction"]
        if len(bits) == 1:
            flat.append((re.sub(r"[\[\]]", "", name), bits[0], direction))
        else:
            offset = port.get("offset", 0)
            flat.extend((f"{name}{offset + index}", bit, direction)
                        for index, bit in enumerate(bits))
    return flat


def net_names(flat, names):
    """A SPICE name for each bit: the port's, else the first public net name, else n<bit>."""
    found = {}
    for name, bit, _ in flat:
        if isinstance(bit, int):
            found.setdefault(bit, name)
    for name, net in sorted(names.items()):
        if net.get("hide_name", 1):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in found:
                suffix = f"_{index + net.get('offset', 0)}" if len(net["bits"]) > 1 else ""
                found[bit] = re.sub(r"\W", "_", re.sub(r"\[(\d+)\]$", r"_\1", name)) + suffix
    return found


def net(bit, found, where):
    if isinstance(bit, str):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        raise NetlistError(f"{where} is driven by '{bit}', an undefined value")
    return found.get(bit, f"n{bit}")


def write_subckt(json_path, kit_path, top, expected, prefix="sky130_fd_sc_hd__"):
    kit = read_kit(kit_path, prefix)
    ports, cells, names = read_module(json_path, top)
    flat = flat_ports(ports)
    pins = [name for name, _, _ in flat]
    if expected is not None and pins != expected:
        raise NetlistError(f"{top} has ports {' '.join(pins)}, expected {' '.join(expected)}")
    for name, bit, _ in flat:
        if not isinstance(bit, int):
            raise NetlistError(f"port {name} is tied to '{bit}'")
    found = net_names(flat, names)

    lines = [f".subckt {top} vdd vss {' '.join(pins)}"]
    driven = set()
    for number, (instance, cell) in enumerate(cells.items()):
        kind = cell.get("type", "")
        if not kind.startswith(prefix):
            raise NetlistError(f"{instance}: {kind} is not a {prefix}* cell")
        if kind not in kit:
            raise NetlistError(f"{instance}: the kit has no {kind}")
        connections = cell.get("connections", {})
        order = kit[kind]
        stray = sorted(set(connections) - set(order))
        if stray:
            raise NetlistError(f"{instance} ({kind}): pin {', '.join(stray)} is not on the kit's cell")
        row = []
        for pin in order:
            if pin in POWER:
                if pin in connections:
                    raise NetlistError(f"{instance} ({kind}): supply pin {pin} is connected")
                row.append(POWER[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"{instance} ({kind}): pin {pin} is not connected")
            if len(bits) != 1:
                raise NetlistError(f"{instance} ({kind}): pin {pin} has {len(bits)} bits")
            row.append(net(bits[0], found, f"{instance} pin {pin}"))
            if cell.get("port_directions", {}).get(pin) == "output":
                driven.add(bits[0])
        lines.append(f"X{number} {' '.join(row)} {kind}")
    lines.append(f".ends {top}")

    for name, bit, direction in flat:
        if direction == "output" and bit not in driven:
            raise NetlistError(f"output {name} is driven by no cell")
    used = sorted({cell["type"] for cell in cells.values()})
    return "\n".join(lines) + "\n", used


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="yosys write_json netlist, mapped to the kit's cells")
    parser.add_argument("kit", help="the kit's standard-cell SPICE library")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--ports", help="expected ports after vdd and vss, comma-separated")
    parser.add_argument("-o", "--output", required=True, help="subcircuit file to write")
    args = parser.parse_args(argv)
    expected = args.ports.split(",") if args.ports else None
    try:
        text, used = write_subckt(args.json, args.kit, args.top, expected)
    except (OSError, ValueError, KeyError, TypeError, NetlistError) as error:
        print(f"cells_spice: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    count = text.count("\nX")
    header = f"* {args.top} on {count} standard cells: " + " ".join(
        name.split("__", 1)[1] for name in used)
    with open(args.output, "w") as handle:
        handle.write(header + "\n" + text)
    print(f"{args.top}: {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
