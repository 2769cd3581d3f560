#!/usr/bin/env python3
"""Linear threshold gradient on the fingers of a drawn cell, placed from Magic's extraction."""
import argparse
import re
import shlex
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass

DIRECTIONS = {"+x": (1.0, 0.0), "-x": (-1.0, 0.0), "+y": (0.0, 1.0), "-y": (0.0, -1.0)}

# The kit's extract style ("lambda 1E6", "units microns") writes the length scale as a million
# times its value in centimicrons, so one unit is lscale * 1e-8 um (0.005 um for sky130A). The
# sizes of every matched finger are checked against the netlist, which catches another style.
LENGTH_UNIT_UM = 1e-8
SIZE_TOLERANCE = 0.01

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class GradientError(Exception):
    pass


@dataclass
class Finger:
    model: str
    gate: str
    diffusions: tuple
    body: str
    width: float
    length: float
    x: float = 0.0
    y: float = 0.0
    name: str = ""
    where: str = ""

    @property
    def polarity(self):
        if "pfet" in self.model:
            return "pfet"
        if "nfet" in self.model:
            return "nfet"
        raise GradientError(f"{self.where}: {self.model} is neither an nfet nor a pfet")

    def key(self, nets=None):
        def net(name):
            return nets.get(name, name) if nets is not None else name
        return (self.model, net(self.gate), tuple(sorted(net(n) for n in self.diffusions)),
                net(self.body))


def is_fet(model):
    return re.search(r"[np]fet", model) is not None


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.lower())
    if match is None:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# Magic's .ext

def read_ext(path):
    """Every MOS device of a flattened .ext, with its gate centre in um."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise GradientError(f"cannot read {path}: {error.strerror}")
    unit = None
    fingers = []
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words:
            continue
        if words[0] == "scale":
            try:
                unit = float(words[3]) * LENGTH_UNIT_UM
            except (IndexError, ValueError):
                raise GradientError(f"{where}: unreadable scale line")
            if len(words) != 4 or unit <= 0:
                raise GradientError(f"{where}: unreadable scale line")
        elif words[0] == "fet":
            raise GradientError(f"{where}: old-style fet record, extract with a current Magic")
        elif words[0] == "device":
            finger = ext_device(line, where)
            if finger is not None:
                fingers.append(finger)
    if unit is None:
        raise GradientError(f"{path}: no scale line")
    if not fingers:
        raise GradientError(f"{path}: no MOS device")
    for finger in fingers:
        finger.x *= unit
        finger.y *= unit
        finger.width *= unit
        finger.length *= unit
    return fingers


def ext_device(line, where):
    """One device line: kind, model, a box at the gate's lower-left corner, parameters,
    the substrate, then name, length and attributes of the gate and of each diffusion."""
    try:
        words = shlex.split(line)
    except ValueError:
        raise GradientError(f"{where}: unbalanced quotes")
    if len(words) < 3:
        raise GradientError(f"{where}: short device line")
    model = words[2].lower()
    if not is_fet(model):
        return None
    try:
        left, bottom = int(words[3]), int(words[4])
        int(words[5]), int(words[6])
    except (IndexError, ValueError):
        raise GradientError(f"{where}: no device box")
    rest = words[7:]
    parameters = {}
    while rest and re.fullmatch(r"[A-Za-z_]\w*=\S+", rest[0]):
        name, value = rest.pop(0).split("=", 1)
        parameters[name.lower()] = value
    if len(rest) != 10:
        raise GradientError(f"{where}: expected a substrate and three terminals, "
                            f"found {len(rest)} fields")
    try:
        length = float(parameters["l"])
        width = float(parameters["w"])
        for field in rest[2::3] + rest[3::3]:
            [int(value) for value in field.split(",")]
    except (KeyError, ValueError):
        raise GradientError(f"{where}: no l and w, or unreadable terminal fields")
    if length <= 0 or width <= 0:
        raise GradientError(f"{where}: zero-sized gate")
    body, gate, source, drain = (rest[i].lower() for i in (0, 1, 4, 7))
    # The generators draw gate poly vertical, so the length runs along x.
    return Finger(model, gate, (source, drain), body, width, length,
                  x=left + length / 2, y=bottom + width / 2, where=where)


# the extracted netlist

def logical_lines(text):
    """Lines of a SPICE file with continuations joined: (first, last, text) by line index."""
    joined = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and joined:
            first, _, previous = joined[-1]
            joined[-1] = (first, index, previous + " " + line[1:])
        else:
            joined.append((index, index, line))
    return joined


def subckt_span(joined, cell, path):
    start = end = None
    for position, (_, _, line) in enumerate(joined):
        words = line.lower().split()
        if len(words) >= 2 and words[0] == ".subckt" and words[1] == cell:
            if start is not None:
                raise GradientError(f"{path}: {cell} is defined twice")
            start = position
        elif start is not None and end is None and words and words[0] == ".ends":
            end = position
    if start is None:
        raise GradientError(f"{path}: no subcircuit {cell}")
    if end is None:
        raise GradientError(f"{path}: {cell} has no .ends")
    return start, end


def netlist_device(line, where):
    words = line.split("$")[0].split()
    nodes = []
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            name, value = word.split("=", 1)
            parameters[name.lower()] = value
        elif parameters:
            raise GradientError(f"{where}: node after the parameters")
        else:
            nodes.append(word.lower())
    if len(nodes) < 2:
        raise GradientError(f"{where}: instance without a subcircuit")
    model = nodes.pop()
    if not is_fet(model):
        return None
    if len(nodes) != 4:
        raise GradientError(f"{where}: {model} with {len(nodes)} nodes, not 4")
    try:
        width = spice_number(parameters["w"])
        length = spice_number(parameters["l"])
    except (KeyError, ValueError):
        raise GradientError(f"{where}: no readable w and l")
    drain, gate, source, body = nodes
    return Finger(model, gate, (drain, source), body, width, length, name=words[0], where=where)


def read_netlist(path, cell):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise GradientError(f"cannot read {path}: {error.strerror}")
    joined = logical_lines(text)
    start, end = subckt_span(joined, cell.lower(), path)
    fingers = []
    for first, _, line in joined[start + 1:end]:
        if line[:1].lower() == "x":
            finger = netlist_device(line, f"{path}:{first + 1}")
            if finger is not None:
                fingers.append(finger)
    if not fingers:
        raise GradientError(f"{path}: no MOS device in {cell}")
    names = Counter(finger.name.lower() for finger in fingers)
    twice = [name for name, count in names.items() if count > 1]
    if twice:
        raise GradientError(f"{path}: instance names used twice: {', '.join(twice)}")
    return text, fingers


# matching the two

def net_map(layout, netlist):
    """Names of the layout's nets in the netlist. A net that the layout leaves unlabelled
    (a_123_45#) is named from devices whose other nets are known, when all agree."""
    known = {net for finger in netlist for net in (finger.gate, finger.body, *finger.diffusions)}
    nets = {}
    unknown = set()
    for finger in layout:
        for net in (finger.gate, finger.body, *finger.diffusions):
            if net in known:
                nets[net] = net
            else:
                unknown.add(net)
    candidates = defaultdict(list)
    for finger in netlist:
        candidates[finger.model].append(finger)

    for _ in range(len(unknown) + 1):
        found = {}
        for finger in layout:
            if not any(net in unknown and net not in nets
                       for net in (finger.gate, finger.body, *finger.diffusions)):
                continue
            proposals = None
            for other in candidates[finger.model]:
                guess = pairing(finger, other, nets)
                if guess is None:
                    continue
                proposals = guess if proposals is None else \
                    {net: name for net, name in proposals.items() if guess.get(net) == name}
            for net, name in (proposals or {}).items():
                if found.setdefault(net, name) != name:
                    raise GradientError(f"layout net {net} is both {found[net]} and {name}")
        if not found:
            break
        nets.update(found)
    missing = sorted(unknown - nets.keys())
    if missing:
        raise GradientError(f"layout nets not found in the netlist: {', '.join(missing)}")
    return nets


def pairing(finger, other, nets):
    """The names that would make the layout finger equal the netlist one, or None."""
    def bind(guess, net, name):
        if net in nets:
            return nets[net] == name
        return guess.setdefault(net, name) == name

    base = {}
    if not (bind(base, finger.gate, other.gate) and bind(base, finger.body, other.body)):
        return None
    fits = []
    for order in (other.diffusions, other.diffusions[::-1]):
        guess = dict(base)
        if all(bind(guess, net, name) for net, name in zip(finger.diffusions, order)):
            fits.append(guess)
    if not fits:
        return None
    return {net: name for net, name in fits[0].items() if fits[-1].get(net) == name}


def place(layout, netlist):
    """Give every netlist finger a layout position, group by group."""
    nets = net_map(layout, netlist)
    drawn = defaultdict(list)
    for finger in layout:
        drawn[finger.key(nets)].append(finger)
    written = defaultdict(list)
    for finger in netlist:
        written[finger.key()].append(finger)

    problems = []
    for key in sorted(set(drawn) | set(written)):
        if len(drawn[key]) != len(written[key]):
            model, gate, diffusions, body = key
            problems.append(f"{model} gate {gate} diffusions {'/'.join(diffusions)} body {body}: "
                            f"{len(drawn[key])} in the layout, {len(written[key])} in the netlist")
    if problems:
        raise GradientError("device groups differ:\n  " + "\n  ".join(problems))

    for key, group in written.items():
        spots = sorted(drawn[key], key=lambda finger: (finger.x, finger.y))
        for finger, source in zip(group, spots):
            for size, drawn_size in ((finger.width, source.width), (finger.length, source.length)):
                if abs(drawn_size - size) > SIZE_TOLERANCE * size:
                    raise GradientError(f"{finger.where}: {finger.name} is {finger.width}/"
                                        f"{finger.length} um, drawn {source.width:.4g}/"
                                        f"{source.length:.4g} um at {source.where}")
            finger.x, finger.y = source.x, source.y
    return netlist


# the gradient

def select(fingers, gates):
    chosen = [finger for finger in fingers if finger.gate in gates]
    for gate in gates:
        if not any(finger.gate == gate for finger in chosen):
            raise GradientError(f"no finger has its gate on {gate}")
    return chosen


def shifts(fingers, slope_mv_um, direction):
    """dVt in volts for each finger, raising |Vt| where positive, about the fingers' centroid."""
    ux, uy = DIRECTIONS[direction]
    x0 = sum(finger.x for finger in fingers) / len(fingers)
    y0 = sum(finger.y for finger in fingers) / len(fingers)
    return {finger.name: 1e-3 * slope_mv_um * (ux * (finger.x - x0) + uy * (finger.y - y0))
            for finger in fingers}, (x0, y0)


def source_value(finger, dvt):
    """V(internal gate) - V(gate net): a pfet's internal gate sits dVt above its gate net and
    an nfet's dVt below, so a positive dVt lowers the drive of either type."""
    return dvt if finger.polarity == "pfet" else -dvt


def rewrite(text, cell, fingers, dvts):
    """The netlist text with each finger's gate behind its own source, inside cell alone."""
    lines = text.splitlines()
    joined = logical_lines(text)
    start, end = subckt_span(joined, cell.lower(), "netlist")
    by_name = {finger.name.lower(): finger for finger in fingers if finger.name in dvts}
    out = []
    for position, (first, last, line) in enumerate(joined):
        words = line.split()
        finger = by_name.get(words[0].lower()) if words and start < position < end else None
        if finger is None:
            out.extend(lines[first:last + 1])
            continue
        inner = f"grad_{finger.name.lower()}"
        tokens = line.split("$")[0].split()
        comment = line[len(line.split("$")[0]):]
        tokens[2] = inner
        out.append(" ".join(tokens) + (" " + comment if comment else ""))
        out.append(f"Vgrad_{finger.name.lower()} {inner} {finger.gate} "
                   f"dc {source_value(finger, dvts[finger.name]):.9e}")
        del by_name[finger.name.lower()]
    if by_name:
        raise GradientError(f"fingers not rewritten: {', '.join(sorted(by_name))}")
    return "\n".join(out) + "\n"


def worst_shift(baseline, offsets):
    """Offset shift of each direction against the run without a gradient, and the worst."""
    if not offsets:
        raise GradientError("no direction was run")
    moved = {direction: offset - baseline for direction, offset in offsets.items()}
    return moved, max(abs(shift) for shift in moved.values())


def gradient_netlist(ext, netlist, cell, gates, slope_mv_um, direction):
    """Text of the netlist under the gradient, and each chosen finger's (x, y, dVt)."""
    if direction not in DIRECTIONS:
        raise GradientError(f"direction {direction} is not one of {', '.join(DIRECTIONS)}")
    layout = read_ext(ext)
    text, fingers = read_netlist(netlist, cell)
    place(layout, fingers)
    chosen = select(fingers, {gate.lower() for gate in gates})
    dvts, centre = shifts(chosen, slope_mv_um, direction)
    table = {finger.name: (finger.x, finger.y, dvts[finger.name], finger.polarity)
             for finger in chosen}
    return rewrite(text, cell, chosen, dvts), table, centre


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ext", help="flattened Magic extraction of the cell, with its net names")
    parser.add_argument("netlist", help="SPICE file that defines the cell")
    parser.add_argument("out", help="copy of the netlist to write")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gates", required=True,
                        help="comma-separated gate nets of the fingers that get the gradient")
    parser.add_argument("--slope", type=float, required=True, help="gradient in mV/um")
    parser.add_argument("--direction", required=True, choices=sorted(DIRECTIONS))
    args = parser.parse_args(argv)
    try:
        text, table, (x0, y0) = gradient_netlist(args.ext, args.netlist, args.cell,
                                                 args.gates.split(","), args.slope,
                                                 args.direction)
        with open(args.out, "w") as handle:
            handle.write(text)
    except (OSError, GradientError) as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1
    print(f"centroid {x0:.3f} {y0:.3f} um")
    for name, (x, y, dvt, polarity) in sorted(table.items()):
        print(f"{name} {polarity} {x:.3f} {y:.3f} um dvt {1e3 * dvt:+.4f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
