#!/usr/bin/env python3
# Merge parallel gate fingers

import os
import re
import sys
from collections import defaultdict

TRANSISTOR_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
SIZES = ("w", "l", "ng", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
TERMINALS = {"source": ("as", "ps"), "drain": ("ad", "pd")}

# Diffusion columns of the kit's MOS PCell in m: Cnt.c + Cnt.a + Cnt.f at either end of
# the row, Cnt.f + Cnt.a + Cnt.f between two gates
END_LENGTH = 0.34e-6
SHARED_LENGTH = 0.38e-6
TOLERANCE = 1e-3


class MergeError(Exception):
    pass


class Line:
    def __init__(self, number, text):
        self.number = number
        self.raw = [text]
        self.text = text


class Transistor:
    def __init__(self, name, nets, model, values, others):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nets
        self.model = model
        self.values = values
        self.others = others


class Netlist:
    def __init__(self, path):
        self.path = path
        self.title = None
        self.header = []
        self.subckt = None
        self.name = None
        self.body = []
        self.ends = None
        self.trailer = []


def parse_value(text):
    """Return the value of a SPICE number such as 2u, 0.10432m or 1e15."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def format_value(value):
    return f"{value:.6g}"


def join_continuations(path, lines):
    """Join '+' lines onto the last line that is not a comment."""
    logical = []
    for number, text in enumerate(lines, start=1):
        stripped = text.strip()
        if stripped.startswith("+"):
            target = next((line for line in reversed(logical)
                           if line.text.strip() and not line.text.lstrip().startswith("*")), None)
            if target is None:
                raise MergeError(f"{path}:{number}: continuation line with nothing to continue")
            target.raw.append(text)
            target.text = f"{target.text} {stripped[1:].strip()}"
        else:
            logical.append(Line(number, text))
    return logical


def is_element(text):
    return text[:1].isalpha()


def parse_transistor(path, line):
    """Return a Transistor for a MOS line, or None for any other line."""
    fields = line.text.split()
    if not fields or fields[0][0].upper() != "X":
        return None
    positional = []
    for field in fields:
        if "=" in field:
            break
        positional.append(field)
    if len(positional) < 2 or not TRANSISTOR_MODEL.match(positional[-1]):
        return None

    where = f"{path}:{line.number}"
    nets = positional[1:-1]
    if len(nets) != 4:
        raise MergeError(f"{where}: transistor {fields[0]} has {len(nets)} nets, expected 4")

    # Split sizes from other parameters
    values = {}
    others = []
    seen = set()
    for field in fields[len(positional):]:
        key, equals, text = field.partition("=")
        key = key.lower()
        if not equals or not key or not text:
            raise MergeError(f"{where}: cannot read parameter {field!r}")
        if key in seen:
            raise MergeError(f"{where}: parameter {key} given twice")
        seen.add(key)
        if key in SIZES:
            try:
                values[key] = parse_value(text)
            except MergeError as error:
                raise MergeError(f"{where}: {key}: {error}") from None
        else:
            others.append(field)

    for key in ("w", "l"):
        if key not in values:
            raise MergeError(f"{where}: transistor {fields[0]} has no {key}")
        if values[key] <= 0:
            raise MergeError(f"{where}: {key} must be positive, got {format_value(values[key])}")
    ng = values.setdefault("ng", 1.0)
    if ng < 1 or ng != int(ng):
        raise MergeError(f"{where}: ng must be a whole number of 1 or more, got {format_value(ng)}")

    # Junction sizes are checked against the PCell, so every one must be given
    for key in SWAPPED:
        if key not in values:
            raise MergeError(f"{where}: transistor {fields[0]} has no {key}")
        if values[key] < 0:
            raise MergeError(f"{where}: {key} must not be negative, got {format_value(values[key])}")
    return Transistor(fields[0], nets, positional[-1], values, others)


def read_netlist(path):
    """Read a flat subcircuit and return its lines sorted into their places."""
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MergeError(f"cannot read {path}: {error.strerror}") from None

    netlist = Netlist(path)
    logical = join_continuations(path, lines)
    if logical and logical[0].text.lstrip().startswith("*"):
        netlist.title = logical.pop(0)

    for line in logical:
        fields = line.text.split()
        keyword = fields[0].lower() if fields else ""
        where = f"{path}:{line.number}"

        if keyword == ".subckt":
            if netlist.subckt is not None:
                raise MergeError(f"{where}: second .subckt; expected one flat subcircuit")
            if len(fields) < 2:
                raise MergeError(f"{where}: .subckt without a name")
            netlist.subckt = line
            netlist.name = fields[1]
        elif keyword == ".ends":
            if netlist.subckt is None or netlist.ends is not None:
                raise MergeError(f"{where}: .ends without a .subckt")
            if len(fields) > 1 and fields[1].lower() != netlist.name.lower():
                raise MergeError(f"{where}: .ends {fields[1]} closes .subckt {netlist.name}")
            netlist.ends = line
        elif netlist.subckt is not None and netlist.ends is None:
            netlist.body.append(parse_transistor(path, line) or line)
        elif is_element(line.text.lstrip()):
            raise MergeError(f"{where}: device {fields[0]} outside a subcircuit")
        elif netlist.subckt is None:
            netlist.header.append(line)
        else:
            netlist.trailer.append(line)

    if netlist.subckt is None:
        raise MergeError(f"{path}: no .subckt")
    if netlist.ends is None:
        raise MergeError(f"{path}: no .ends for .subckt {netlist.name}")
    return netlist


def same_value(first, second):
    try:
        return parse_value(first) == parse_value(second)
    except MergeError:
        return first == second


def same_others(first, second):
    first_map = dict(field.split("=", 1) for field in first)
    second_map = dict(field.split("=", 1) for field in second)
    if {key.lower() for key in first_map} != {key.lower() for key in second_map}:
        return False
    second_lower = {key.lower(): value for key, value in second_map.items()}
    return all(same_value(value, second_lower[key.lower()]) for key, value in first_map.items())


def column_sizes(width, fingers):
    """Return the area and perimeter of the source and the drain of one PCell drawn alone."""
    finger = width / fingers
    sizes = {"source": [0.0, 0.0], "drain": [0.0, 0.0]}
    for column in range(fingers + 1):
        length = END_LENGTH if column in (0, fingers) else SHARED_LENGTH
        side = sizes["source" if column % 2 == 0 else "drain"]
        side[0] += finger * length
        side[1] += 2 * (finger + length)
    return sizes


def shared_half(width):
    """Return the half of a column between two gates that Magic gives each of its fingers."""
    return width * SHARED_LENGTH / 2, width + SHARED_LENGTH


def close(value, expected):
    return abs(value - expected) <= TOLERANCE * expected


def terminal(device, side):
    area_key, perimeter_key = TERMINALS[side]
    net = device.source if side == "source" else device.drain
    return net, device.values[area_key], device.values[perimeter_key]


def group(device, net):
    """Key of the fingers whose shared columns on net can pair up: one PCell row."""
    finger = device.values["w"] / device.values["ng"]
    return (device.model.lower(), device.bulk, format_value(finger), format_value(device.values["l"]), net)


def own_junctions(transistors):
    """Give every empty or lumped terminal its own diffusion and return what was replaced."""
    # Where source and drain are one net, Magic keeps one side of the gate and ext2spice fills
    # the other with the net's whole area on the first such device and zero on the rest.
    # Rebuild every side that is empty or larger than the device's own PCell could draw.
    halves = defaultdict(int)
    suspects = []
    for device in transistors:
        limits = column_sizes(device.values["w"], int(device.values["ng"]))
        for side in TERMINALS:
            net, area, perimeter = terminal(device, side)
            limit_area, limit_perimeter = limits[side]
            own = (0 < area <= limit_area * (1 + TOLERANCE)
                   and 0 < perimeter <= limit_perimeter * (1 + TOLERANCE))
            if not own:
                suspects.append((device, side))
            elif device.values["ng"] == 1 and all(
                    map(close, (area, perimeter), shared_half(device.values["w"]))):
                halves[group(device, net)] += 1

    # Rebuild as an end column, unless a shared column on the net lacks its second half
    # That half goes first to a finger that reports an end column, the first finger of a row.
    def reports_end(item):
        device, side = item
        other = "drain" if side == "source" else "source"
        _, area, perimeter = terminal(device, other)
        end = column_sizes(device.values["w"], 1)[other]
        return not all(map(close, (area, perimeter), end))

    unpaired = {key: count % 2 for key, count in halves.items()}
    replaced = []
    for device, side in sorted(suspects, key=reports_end):
        net, area, perimeter = terminal(device, side)
        key = group(device, net)
        fingers = int(device.values["ng"])
        if fingers == 1 and unpaired.get(key):
            unpaired[key] -= 1
            new_area, new_perimeter = shared_half(device.values["w"])
            shape = "shared column"
        else:
            new_area, new_perimeter = column_sizes(device.values["w"], fingers)[side]
            shape = "end column" if fingers == 1 else f"PCell of {fingers} fingers"
        area_key, perimeter_key = TERMINALS[side]
        device.values[area_key] = new_area
        device.values[perimeter_key] = new_perimeter
        replaced.append(dict(device=device.name, key=area_key, net=net, shape=shape,
                             old=(area, perimeter), new=(new_area, new_perimeter)))
    replaced.sort(key=lambda item: (item["net"], item["device"], item["key"]))
    return replaced


def removed_by_net(replaced):
    removed = defaultdict(lambda: [0.0, 0.0])
    for item in replaced:
        removed[item["net"]][0] += item["old"][0] - item["new"][0]
        removed[item["net"]][1] += item["old"][1] - item["new"][1]
    return dict(sorted(removed.items()))


def merge(transistors):
    """Group parallel transistors and return one summed Transistor per group."""
    groups = {}
    for device in transistors:
        # Round l and the finger width as they will be written, so 0.5u and 500n fall in one
        # group. Fingers of different widths stay apart, because the model would treat their
        # sum as equal fingers (a 2u and a 1u dummy merged gave 9 mV more margin at slow).
        finger = device.values["w"] / device.values["ng"]
        key = (device.model, device.gate, device.bulk, format_value(device.values["l"]),
               format_value(finger), tuple(sorted((device.drain, device.source))))
        groups.setdefault(key, []).append(device)

    merged = []
    for number, members in enumerate(groups.values(), start=1):
        first = members[0]
        totals = dict.fromkeys(("w", "ng", "as", "ad", "ps", "pd"), 0.0)
        for device in members:
            if not same_others(first.others, device.others):
                raise MergeError(
                    f"{device.name} and {first.name} are parallel but differ in "
                    f"{' '.join(device.others)!r} against {' '.join(first.others)!r}")
            reversed_ends = device.drain != first.drain
            for key in totals:
                source_key = SWAPPED.get(key, key) if reversed_ends else key
                totals[key] += device.values[source_key]
        totals["l"] = first.values["l"]
        merged.append(Transistor(
            f"XM{number}", (first.drain, first.gate, first.source, first.bulk),
            first.model, totals, first.others))
    return merged


def write_netlist(netlist, merged, path):
    """Write the title, the merged transistors, then every other line in order."""
    taken = {device.name.upper() for device in merged}
    kept = [line for line in netlist.body if isinstance(line, Line)]
    for line in kept:
        fields = line.text.split()
        if fields and fields[0].upper() in taken:
            raise MergeError(f"{netlist.path}:{line.number}: {fields[0]} clashes with a merged device name")

    output = []
    if netlist.title is not None:
        output.extend(netlist.title.raw)
    output.append(f"* fingers merged by scripts/merge_fingers.py from {os.path.basename(netlist.path)}")
    for line in netlist.header:
        output.extend(line.raw)
    output.extend(netlist.subckt.raw)

    # Write merged transistors first
    for device in merged:
        sizes = " ".join(f"{key}={format_value(device.values[key])}"
                         for key in ("w", "l", "ng", "as", "ad", "ps", "pd"))
        fields = [device.name, device.drain, device.gate, device.source, device.bulk,
                  device.model, sizes, *device.others]
        output.append(" ".join(fields))

    for line in kept:
        output.extend(line.raw)
    output.extend(netlist.ends.raw)
    for line in netlist.trailer:
        output.extend(line.raw)

    try:
        with open(path, "w", encoding="ascii") as handle:
            handle.write("\n".join(output) + "\n")
    except OSError as error:
        raise MergeError(f"cannot write {path}: {error.strerror}") from None


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(args) != 2:
            raise MergeError("usage: merge_fingers.py IN.spice OUT.spice")
        source, target = args
        netlist = read_netlist(source)
        transistors = [line for line in netlist.body if isinstance(line, Transistor)]
        replaced = own_junctions(transistors)
        merged = merge(transistors)
        write_netlist(netlist, merged, target)
    except MergeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Report each rebuilt terminal, then the junction taken off each net
    for item in replaced:
        old_area, old_perimeter = item["old"]
        new_area, new_perimeter = item["new"]
        print(f"merge_fingers: {item['device']} {item['key']} on {item['net']}: "
              f"{old_area * 1e12:.6g} um2 {old_perimeter * 1e6:.6g} um replaced by "
              f"{new_area * 1e12:.6g} um2 {new_perimeter * 1e6:.6g} um ({item['shape']})")
    print(f"merge_fingers: {netlist.name}: {len(replaced)} terminals given their own diffusion")
    for net, (area, perimeter) in removed_by_net(replaced).items():
        print(f"removed_area_um2.{net} = {area * 1e12:.6g}")
        print(f"removed_perimeter_um.{net} = {perimeter * 1e6:.6g}")
    print(f"merge_fingers: {netlist.name}: {len(transistors)} devices merged into {len(merged)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
