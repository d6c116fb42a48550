# Comparator slice layout

import itertools
import math
import os
import re

import klayout.db as db

GDS = "build/slice/slice.gds"
NETLISTS = ["circuits/slice.spice", "circuits/comparator.spice", "circuits/latch.spice"]

# SG13G2 layers (layer, datatype)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25)}

# Dimensions in um
FINGER = 2.0
EDGE = 0.2
LADDER_X = 0.2
START = 6.0
TRACK_WIDTH = 0.2
TRACK_PITCH = 0.41
TRACK_SPACE = 0.21
QUARREL_SPACE = 1.0
TRACK_GAP = 0.12
GATE_REACH = 0.15
TRACK_LENGTH = 0.75
JOIN_PITCH = 0.6
JOIN_CLEARANCE = 0.4
LATCH_GAP = 0.35
TWIST = 0.5
TWIST_REACH = 1.0
WELL_MARGIN = 0.31

# The kit's ntap1 draws nBuLay over the tie, and nBuLay of different nets needs 3.2 um (NBL.c),
# so wells of different nets stand further apart than NW.b1 alone asks.
WELL_GAP = 3.4

# Inner nets that the testbenches probe
PROBES = ["out", "ref", "xcmp/a", "xcmp/b", "xcmp/n3"]

# Track neighbours: clocks and latch nets stay off the quiet nets, and these pairs stay apart
QUIET = {"xcmp/a", "xcmp/b", "xcmp/n3", "out", "ref"}
SENSITIVE = QUIET | {"xcmp/s", "xcmp/x"}
NOISY = {"EQ", "xcmp/EQB", "CLKL", "CLKLB", "T", "TB"}
APART = [{"xcmp/a", "xcmp/b"}, {"xcmp/a", "xcmp/n3"}, {"xcmp/b", "xcmp/n3"}, {"out", "ref"},
         {"xcmp/x", "VBIAS"}, {"xcmp/s", "xcmp/x"}, {"xcmp/s", "VBIAS"}, {"xcmp/b", "xcmp/s"},
         {"VIN", "TAP"}, {"VIN", "xcmp/x"}, {"TAP", "VBIAS"}, {"EQ", "xcmp/EQB"}]
APART += [{one, other} for one in ("VIN", "TAP") for other in ("xcmp/a", "xcmp/b", "xcmp/n3")]
APART += [{one, other} for one in ("EQ", "xcmp/EQB") for other in ("xcmp/s", "xcmp/x", "VBIAS")]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("slice")


def box(layer, left, bottom, right, top_):
    top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_))


# Read the schematic and flatten it to slice-level net names
def read_subckts(paths):
    subckts = {}
    for path in paths:
        for line in re.sub(r"\n\+", " ", open(path).read()).splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "items": []}
            elif words[0].lower().startswith("x"):
                nets = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                current["items"].append((words[0], nets[:-1], nets[-1], params))
    return subckts


def flatten(subckts, name, prefix="", mapping=None):
    mapping = mapping or {port: port for port in subckts[name]["ports"]}
    devices = {}
    for instance, nets, model, params in subckts[name]["items"]:
        nets = [mapping.get(net, prefix + net) for net in nets]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], nets))
            devices.update(flatten(subckts, model, f"{prefix}{instance}/", inner))
        else:
            size = {key: float(params[key].rstrip("u")) for key in ("w", "l")}
            devices[prefix + instance] = dict(nets=nets, ng=int(params.get("ng", 1)), **size)
    return devices


subckts = read_subckts(NETLISTS)
devices = flatten(subckts, "slice")
print(f"slice: {len(devices)} devices read from {', '.join(NETLISTS)}")


# Split wide single gates into fingers of at most 2 um so that every row is 2 um tall
def fingers(device):
    return max(device["ng"], math.ceil(device["w"] / FINGER - 1e-9))


def pcell(name, **params):
    params = {key: str(value) if isinstance(value, int) else f"{value:g}u" for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", params)

    def boxes(layer):
        return sorted({shape.dbbox() for shape in cell.shapes(layout.layer(*layer)).each()}, key=lambda b: b.left)
    return cell, boxes(METAL1), boxes(GATPOLY)


def strip(kind, owners, pattern, start=None):
    """One PCell whose fingers belong to the devices named in the pattern; '-' is a dummy."""
    first = devices[owners[pattern.strip("-")[0]]]
    width = first["w"] / fingers(first)
    for symbol in set(pattern) - {"-"}:
        device = devices[owners[symbol]]
        assert device["l"] == first["l"] and math.isclose(pattern.count(symbol) * width, device["w"]), \
            f"{owners[symbol]} does not fit a strip of {width:g} um fingers"
    cell, columns, gates = pcell(kind, w=width * len(pattern), l=first["l"], ng=len(pattern))
    column_nets, gate_nets = [start or first["nets"][2]], []
    for symbol in pattern:
        here = column_nets[-1]
        if symbol == "-":
            gate_nets.append(None)
            column_nets.append(here)
            continue
        drain, gate, source, _ = devices[owners[symbol]]["nets"]
        assert here in (drain, source), f"{owners[symbol]} cannot follow net {here}"
        gate_nets.append(gate)
        column_nets.append(source if here == drain else drain)
    return dict(cell=cell, height=width, columns=columns, gates=gates, column_nets=column_nets,
                gate_nets=gate_nets, bulk=first["nets"][3], extent=columns[-1].right + 0.07)


# Place one row of PCells from the left
class Row:
    def __init__(self, kind, gap):
        self.kind, self.gap, self.cursor, self.items, self.wells = kind, gap, START, [], []
        self.inward_side = 1 if kind == "nmos" else -1

    def skip(self, space):
        self.cursor += space

    def align(self, x):
        self.cursor = max(self.cursor, x)

    def strip(self, owners, pattern, inward=(), outward=()):
        self.add(strip(self.kind, owners, pattern), inward, outward)

    def device(self, name, inward=(), outward=()):
        self.strip({"d": name}, "d" * fingers(devices[name]), inward, outward)

    def tie(self, net):
        cell, columns, _ = pcell("ntap1", w=1.0, l=1.0)
        self.add(dict(cell=cell, height=1.0, columns=columns, gates=[], column_nets=[net], gate_nets=[],
                      bulk=net, extent=columns[-1].right + 0.07))

    def add(self, item, inward=(), outward=(), x=None):
        """Place an item; gates named in outward, and then its dummies, are contacted on the outer side."""
        x = self.cursor if x is None else x
        sides = [-self.inward_side if net in outward or (net is None and outward) else self.inward_side
                 for net in item["gate_nets"]]
        self.items.append(dict(item, x=x, inward=set(inward), gate_sides=sides))
        if self.wells and self.wells[-1][0] == item["bulk"]:
            bulk, left, right = self.wells.pop()
            self.wells.append((bulk, min(left, x), max(right, x + item["extent"])))
        else:
            self.wells.append((item["bulk"], x, x + item["extent"]))
        self.cursor = max(self.cursor, x + item["extent"] + self.gap)


def interleave(counts):
    """Finger pattern of devices that share one strip, mirrored where the counts allow, dummies at the ends."""
    pairs = {symbol: count // 2 for symbol, count in counts.items()}
    mirror = all(count % 2 == 0 for count in pairs.values())
    share = {symbol: count // 2 if mirror else count for symbol, count in pairs.items()}
    total, order = sum(share.values()), []
    for step in range(total):
        order.append(max(share, key=lambda symbol: share[symbol] * (step + 1) / total - order.count(symbol)))
    if mirror:
        order += order[::-1]
    odd = "".join(symbol for symbol, count in counts.items() if count % 2)
    return "-" + "".join(symbol * 2 for symbol in order) + odd + "-"


comparator = {"A": "xcmp/xm1", "B": "xcmp/xm2", "C": "xcmp/xmc", "P": "xcmp/xm5", "Q": "xcmp/xm7",
              "L": "xcmp/xm3", "M": "xcmp/xm4", "G": "xcmp/xm6"}


def counts(symbols):
    return {symbol: devices[comparator[symbol]]["ng"] for symbol in symbols}


# Latch nets drawn as mirror images of each other, and the inputs of its two halves
MIRROR = {"xlat/dn": "xlat/dp", "xlat/op": "xlat/on", "xlat/opb": "xlat/onb", "xlat/n1": "xlat/n2", "T": "TB"}
MIRROR.update({value: key for key, value in MIRROR.items()})
INPUTS = {"out": "ref", "ref": "out"}


def mirror_net(net):
    return MIRROR.get(net, INPUTS.get(net, net))


def mirror_device(name):
    nets = [mirror_net(net) for net in devices[name]["nets"]]
    return next(other for other in devices if other.startswith("xlat/") and devices[other]["nets"] == nets)


# Latch strips left of the axis, outer end first, and the strip on the axis
# Each half holds one output's drains and the other output's gates. The first stage sits at
# the axis, where out and ref drop onto it.
LATCH = {
    "pmos": ([("xs6 xs5 xb4", "VDD"), ("xmr1", "VDD")], ("xmpa xmt2 xmt2 xmpb", "xlat/op")),
    "nmos": ([("xs7 xs8", "TB"), ("xb3", "xlat/onb"), ("xmna", "VSS"), ("xmxa", "xlat/op"),
              ("xmi1 xmi1", "xlat/t1")], ("xmt1", "xlat/t1")),
}


# Draw the latch strips of one row, the right half as the mirror image of the left
def latch_strips(kind):
    left, middle = LATCH[kind]

    def draw(names, start):
        names = ["xlat/" + name for name in names.split()]
        owners = {chr(ord("a") + index): name for index, name in enumerate(dict.fromkeys(names))}
        symbols = {name: symbol for symbol, name in owners.items()}
        return strip(kind, owners, "".join(symbols[name] for name in names), start)

    def image(names, start):
        mirrored = " ".join(mirror_device("xlat/" + name).removeprefix("xlat/") for name in names.split()[::-1])
        return draw(mirrored, mirror_net(draw(names, start)["column_nets"][-1]))
    return [draw(*part) for part in left], draw(*middle), [image(*part) for part in left]


# Place the latch strips of one row about the axis
def place_latch(row, axis):
    left, middle, right = latch_strips(row.kind)
    x = axis - middle["extent"] / 2
    row.add(middle, x=x)
    for item, image in zip(left[::-1], right[::-1]):
        x -= LATCH_GAP + item["extent"]
        row.add(item, x=x)
        row.add(image, x=2 * axis - x - item["extent"])


def latch_reach(row):
    left, middle, _ = latch_strips(row.kind)
    return sum(item["extent"] + LATCH_GAP for item in left) + middle["extent"] / 2


# Lay out the PMOS row: tail, input pair, cascode, followers, local EQB inverter, latch
# The latch follows the followers so that out and ref stay short, and the tail takes the far
# end. VBIAS and TAP are contacted on the outer side, so that they run behind the PMOS row
# with s and x. The inverter comes after the gates of a and b, so that EQ and EQB reach it
# across no track of theirs.
upper = Row("pmos", 0.75)
lower = Row("nmos", 0.6)
upper.tie("VDD")
upper.strip(comparator, interleave(counts("PQ")), outward={"VBIAS"})
upper.tie("VDD")
upper.skip(WELL_GAP)
upper.tie("xcmp/s")
pair_x = upper.cursor
upper.strip(comparator, interleave(counts("AB")), inward={"xcmp/a", "xcmp/n3"}, outward={"TAP"})
upper.tie("xcmp/s")
upper.skip(WELL_GAP)
upper.strip(comparator, interleave(counts("C")), inward={"xcmp/b"}, outward={"TAP"})
upper.tie("xcmp/x")
upper.skip(WELL_GAP)
upper.tie("VDD")
upper.device("xcmp/xm9", inward={"out"})
upper.device("xcmp/xm8", inward={"out"}, outward={"VBIAS"})
upper.device("xcmp/xm8r", inward={"ref"}, outward={"VBIAS"})
upper.device("xcmp/xm9r", inward={"ref"})
inverter_x = upper.cursor
upper.device("xcmp/xmqp")

# Lay out the NMOS row: loads under the pair, reset switches, EQB inverter, latch
# The switches are contacted on the outer side, so EQ and EQB stay below the row and a, n3
# and b reach the switches on their own tracks.
lower.align(pair_x)
lower.strip(comparator, interleave(counts("LMG")), inward={"xcmp/a", "xcmp/n3", "xcmp/b"})
for name in ["xmd2", "xmd1", "xmd4", "xmd3", "xme1", "xme2"]:
    lower.device("xcmp/" + name, inward={"xcmp/a", "xcmp/n3", "xcmp/b"}, outward={"EQ", "xcmp/EQB"})
lower.align(inverter_x)
lower.device("xcmp/xmqn")

# Centre both latch rows on one axis through the two tail switches
axis = max(row.cursor + latch_reach(row) for row in (upper, lower))
place_latch(upper, axis)
place_latch(lower, axis)
upper.tie("VDD")
width = round(max(upper.cursor, lower.cursor) + 1.0, 2)

# Give every terminal a channel: gates inward and sources and drains outward, unless listed
CHANNELS = ["vss", "bottom", "lower", "upper", "top", "vdd"]
LEVEL = {"vss": 0, "bottom": 1, "nmos": 1.5, "lower": 2, "upper": 3, "pmos": 3.5, "top": 4, "vdd": 5}
terminals = []
for row, outward, rail, inward in [(lower, "bottom", "VSS", "lower"), (upper, "top", "VDD", "upper")]:
    for item in row.items:
        for column, net in zip(item["columns"], item["column_nets"]):
            channel = rail.lower() if net == rail else inward if net in item["inward"] else outward
            terminals.append(dict(row=row, item=item, x=item["x"] + column.center().x, net=net,
                                  channel=channel, column=column))
        for gate, net, side in zip(item["gates"], item["gate_nets"], item["gate_sides"]):
            if net:
                channel = inward if side == row.inward_side else outward
                terminals.append(dict(row=row, item=item, x=item["x"] + gate.center().x, net=net,
                                      channel=channel, gate=gate, side=side))

# A net inside one shared diffusion needs no wire
alone = {net for net in {terminal["net"] for terminal in terminals}
         if sum(terminal["net"] == net for terminal in terminals) == 1}
terminals = [terminal for terminal in terminals if terminal["net"] not in alone]

spans = {}
for terminal in terminals:
    spans.setdefault(terminal["net"], {}).setdefault(terminal["channel"], []).append(terminal["x"])
    levels = (LEVEL[terminal["row"].kind], LEVEL[terminal["channel"]])
    terminal["levels"] = (min(levels), max(levels))
spans["TAP"]["top"].append(LADDER_X + devices["xr1"]["w"] / 2)


# The held outputs swing after each decision, and beside the latch's own nodes they gave it
# a memory of the last decision, so no other net's track runs beside theirs.
HELD = {"T", "TB"}


def kind(net):
    if net in QUIET:
        return "quiet"
    return "noisy" if net in NOISY or net.startswith("xlat/") else "plain"


def quarrel(one, other):
    return {kind(one), kind(other)} == {"quiet", "noisy"} or {one, other} in APART \
        or bool({one, other} & HELD)


# Carry out and ref over the latch on Metal4, from a riser at their followers to a drop over
# the drain column of the latch's input pair
# On Metal2 they ran beside the left half of the latch only, which unbalanced its nets.
bridges = {}
for net in ["out", "ref"]:
    pair = next(item for item in lower.items if net in item["gate_nets"])
    drop = pair["x"] + pair["columns"][len(pair["columns"]) // 2].center().x
    bridges[net] = (max(spans[net]["upper"]), drop)
    spans[net]["lower"].append(drop)

# Join each net that spans channels with one Metal3 line, away from other nets' stubs
# A latch net and its complement join at mirror images of each other, and CLKL on the axis.
# T and TB join last, as far from the other joins as the slice allows, because T beside the
# join of on alone gave the held outputs a differential hold on the decision.
joins = {"CLKL": axis}
for net, channels in sorted(spans.items(), key=lambda item: (item[0] in HELD, -len(item[1]))):
    image = MIRROR.get(net)
    if net in joins:
        for values in channels.values():
            values.append(joins[net])
    if len(channels) < 2 or net in joins or net in bridges:
        continue
    xs = sorted(x for values in channels.values() for x in values)
    low, high = min(LEVEL[name] for name in channels), max(LEVEL[name] for name in channels)
    crossed = [terminal for terminal in terminals
               if terminal["net"] != net and terminal["levels"][0] < high and low < terminal["levels"][1]]

    # A noisy net grows its tracks where no quiet net or tail node runs
    def growth(x):
        total = 0
        for channel, values in channels.items():
            left, right = min(values + [x]), max(values + [x])
            crowd = sum(other in SENSITIVE and min(places.get(channel, [right])) < right
                        and left < max(places.get(channel, [left])) for other, places in spans.items())
            total += (right - left - max(values) + min(values)) * (1 + 3 * crowd * (kind(net) == "noisy"))
        return total

    # A noisy join may pass over other noisy stubs, which couple little to Metal3, but stays
    # clear of the quiet nets
    def score(x):
        near = [terminal["net"] for terminal in crossed if abs(x - terminal["x"]) < JOIN_CLEARANCE]
        if kind(net) == "noisy":
            over = sum(abs(x - terminal["x"]) < 0.2 for terminal in crossed)
            beside = sum(kind(other) == "quiet" for other in near)
            spread = -min(abs(x - other) for other in joins.values()) if net in HELD else 0
            return beside, spread, growth(x), over, len(near), abs(x - xs[len(xs) // 2])
        return len(near), growth(x), abs(x - xs[len(xs) // 2])

    # Joins of quarrelling nets keep a wider gap, because two joins side by side couple along
    # their whole height (T beside dn took 1.2 fF)
    def spacing(one, other):
        return QUARREL_SPACE if quarrel(one, other) else JOIN_PITCH

    def allowed(x):
        places = [(x, net), (round(2 * axis - x, 3), image)] if image else [(x, net)]
        taken = list(joins.items()) + [(other, place) for other, pair in bridges.items() for place in pair]
        return START < x < width - EDGE - 0.3 and START < places[-1][0] < width - EDGE - 0.3 \
            and abs(x - axis) >= TWIST_REACH \
            and all(abs(place - spot) >= spacing(mine, other) for place, mine in places for other, spot in taken)

    candidates = [round(xs[0] - 5 + step * 0.05, 3) for step in range(int((xs[-1] - xs[0] + 10) / 0.05) + 1)]
    joins[net] = min(filter(allowed, candidates), key=score)
    for values in channels.values():
        values.append(joins[net])
    if image:
        joins[image] = round(2 * axis - joins[net], 3)


# Pack the tracks of a channel from the edge nearest its row
def pack(intervals, twist, farthest=()):
    placed, slots = {}, {}
    given = {net: (left, right, net) for left, right, net in intervals}

    # Quarrelling nets also keep a wider gap end to end on one track
    def free(slot, left, right, net):
        return not any(start < right + gap and left < end + gap for start, end, other in placed.get(slot, [])
                       for gap in [QUARREL_SPACE if quarrel(net, other) else TRACK_SPACE]) \
            and not any(quarrel(net, other) and start < right and left < end
                        for side in (slot - 1, slot + 1) for start, end, other in placed.get(side, []))

    # Give a latch net and its mirror the same track where their spans allow, else neighbouring ones
    # Neighbouring tracks swap over at the axis, so that each net of the pair has the same
    # neighbours as its mirror. The middle channels keep them straight, because CLKL joins on
    # the axis there.
    for interval in intervals:
        if interval[2] in slots or interval[2] in farthest:
            continue
        group = [interval] + [given[net] for net in [MIRROR.get(interval[2])] if net in given]
        crossing = len(group) == 2 and group[0][0] < group[1][1] + TRACK_SPACE and group[1][0] < group[0][1] + TRACK_SPACE
        if crossing and twist and min(right for _, right, _ in group) > axis + TWIST_REACH:
            (left, inner, first), (outer, right, second) = sorted(group)
            pieces = [[(left, axis, first), (axis, right, second)], [(outer, axis, second), (axis, inner, first)]]
            slot = 0
            while not (free(slot, left, right, first) and free(slot + 1, outer, inner, first)):
                slot += 1
            for level, parts in enumerate(pieces):
                placed.setdefault(slot + level, []).extend(parts)
            slots[first] = (slot, left, inner, slot + 1)
            slots[second] = (slot + 1, outer, right, slot)
            continue
        slot = 0
        while not all(free(slot + (crossing and index), *member) for index, member in enumerate(group)):
            slot += 1
        for index, (left, right, net) in enumerate(group):
            placed.setdefault(slot + (crossing and index), []).append((left, right, net))
            slots[net] = (slot + (crossing and index), left, right, slot + (crossing and index))

    # Put the nets kept far from the row one track in from the outermost, off the rail
    for left, right, net in intervals:
        if net in farthest:
            slot = max([0] + list(placed)) - 1
            while slot > 0 and not free(slot, left, right, net):
                slot -= 1
            while not free(slot, left, right, net):
                slot += 1
            placed.setdefault(slot, []).append((left, right, net))
            slots[net] = (slot, left, right, slot)
    return slots


# Stretch short tracks evenly to the least Metal2 area (M2.d), and keep their ends on the 5 nm grid
def stretch(values):
    return max(TRACK_LENGTH - (max(values) - min(values) + 0.4), 0) / 2


def grid(x, up):
    return (math.ceil if up else math.floor)(round(x / 0.005, 6)) * 0.005


# Try every order of the quiet nets and keep the fewest tracks, then the packing that puts
# the quiet nets nearest their row in this order
# VIN comes first below the pair, so that its stubs cross no track of a, n3 or b. Coupling
# of the input step into them cost the down step 0.1 ns in the delay bench at slow. EQB takes
# an outer track below the NMOS row, away from EQ and from every node of the comparator.
PRIORITY = ["xcmp/b", "out", "ref", "xcmp/n3", "xcmp/a"]
NEAREST = {"upper": ["VIN"]}
FARTHEST = {"bottom": ["xcmp/EQB"]}
tracks, count = {}, {}
for channel in CHANNELS[1:-1]:
    intervals = [(grid(min(values) - 0.2 - stretch(values), False), grid(max(values) + 0.2 + stretch(values), True),
                  net) for net, channels in spans.items() for name, values in channels.items() if name == channel]
    first = [interval for interval in intervals if interval[2] in NEAREST.get(channel, ())]
    quiet = sorted(interval for interval in intervals if kind(interval[2]) == "quiet")
    rest = sorted((interval for interval in intervals if kind(interval[2]) != "quiet" and interval not in first),
                  key=lambda interval: (interval[2] in HELD, interval))
    best = min((pack(first + list(order) + rest, channel in ("bottom", "top"), FARTHEST.get(channel, ()))
                for order in itertools.permutations(quiet)),
               key=lambda slots: (max([max(slot, other) for slot, _, _, other in slots.values()], default=-1),
                                  [slots[net][0] if net in slots else 0 for net in PRIORITY]))
    tracks.update({(channel, net): value for net, value in best.items()})
    count[channel] = 1 + max([max(slot, other) for slot, _, _, other in best.values()], default=-1)

# The outer tracks of the two middle channels face each other across a narrow gap, so leave an
# empty track between them where they would quarrel
facing = {channel: [(net, left, right) for (name, net), (slot, left, right, _) in tracks.items()
                    if name == channel and slot == count[channel] - 1] for channel in ("lower", "upper")}
if any(quarrel(net, other) and left < end and start < right
       for net, left, right in facing["lower"] for other, start, end in facing["upper"]):
    count["lower"] += 1
print("slice: tracks per channel " + ", ".join(f"{name} {number}" for name, number in count.items()))

# Stack rails, channels and rows from the bottom edge
tallest = {row.kind: max(item["height"] for item in row.items) for row in (lower, upper)}
base = {"bottom": EDGE + 0.78 + TRACK_GAP}
lower_top = base["bottom"] + count["bottom"] * TRACK_PITCH + TRACK_GAP + tallest["nmos"]
base["lower"] = lower_top + GATE_REACH + TRACK_GAP
base["upper"] = base["lower"] + count["lower"] * TRACK_PITCH + TRACK_GAP
upper_bottom = base["upper"] + count["upper"] * TRACK_PITCH + TRACK_GAP + GATE_REACH
base["top"] = upper_bottom + tallest["pmos"] + TRACK_GAP
base["vdd"] = base["top"] + count["top"] * TRACK_PITCH + TRACK_GAP
height = round(base["vdd"] + 0.6 + EDGE, 2)

# The channels below the PMOS row and below the NMOS row fill from their upper edge
DOWNWARD = {"upper", "bottom"}


def track_y(channel, net, x=None):
    if channel == "vss":
        return EDGE + 0.39
    if channel == "vdd":
        return base["vdd"] + 0.3
    slot = tracks[channel, net][3 if x is not None and x > axis else 0]
    if channel in DOWNWARD:
        slot = count[channel] - 1 - slot
    return base[channel] + TRACK_PITCH / 2 + slot * TRACK_PITCH


def via(cut, x, y, vertical, horizontal):
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(vertical, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(horizontal, x - 0.145, y - TRACK_WIDTH / 2, x + 0.145, y + TRACK_WIDTH / 2)


def gate_contact(item, gate, side):
    """Poly pad and contact beyond the gate's end on the given side; returns the contact's centre."""
    x = item["x"] + gate.center().x
    edge = item["y"] + (gate.top - 0.18 if side > 0 else gate.bottom + 0.18)
    contact = edge + 0.33 * side
    pad = max(gate.width(), 0.3) / 2
    ends = sorted([edge + 0.1 * side, contact + 0.15 * side])
    box(GATPOLY, x - pad, ends[0], x + pad, ends[1])
    box(CONT, x - 0.08, contact - 0.08, x + 0.08, contact + 0.08)
    return x, contact, edge


# Place the devices
for row, y in [(lower, lower_top), (upper, upper_bottom)]:
    for item in row.items:
        item["y"] = y - item["height"] if row is lower else y
        top.insert(db.DCellInstArray(item["cell"].cell_index(), db.DTrans(db.DVector(item["x"], item["y"]))))

# Draw one n-well over each run of devices on one bulk net
for net, left, right in upper.wells:
    box(NWELL, left - WELL_MARGIN, upper_bottom - WELL_MARGIN, right + WELL_MARGIN,
        upper_bottom + tallest["pmos"] + WELL_MARGIN)

# Draw the rails, the substrate tie under VSS and the tracks
tie_strip, _, _ = pcell("ptap1", w=width - START - EDGE, l=0.78)
top.insert(db.DCellInstArray(tie_strip.cell_index(), db.DTrans(db.DVector(START, EDGE))))
box(METAL1, START, EDGE + 0.09, width - EDGE, EDGE + 0.69)
box(METAL1, START, base["vdd"], width - EDGE, base["vdd"] + 0.6)
for (channel, net), (slot, left, right, other) in tracks.items():
    y, far = track_y(channel, net), track_y(channel, net, right)
    if slot == other:
        box(METAL2, left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

    # Swap a crossing pair over at the axis, one net by a step in Metal2 and the other over it in Metal3
    elif slot > other:
        box(METAL2, left, y - TRACK_WIDTH / 2, axis + TRACK_WIDTH / 2, y + TRACK_WIDTH / 2)
        box(METAL2, axis - TRACK_WIDTH / 2, min(y, far) - TRACK_WIDTH / 2,
            axis + TRACK_WIDTH / 2, max(y, far) + TRACK_WIDTH / 2)
        box(METAL2, axis - TRACK_WIDTH / 2, far - TRACK_WIDTH / 2, right, far + TRACK_WIDTH / 2)
    else:
        box(METAL2, left, y - TRACK_WIDTH / 2, axis - TWIST, y + TRACK_WIDTH / 2)
        box(METAL2, axis + TWIST, far - TRACK_WIDTH / 2, right, far + TRACK_WIDTH / 2)
        via(VIA2, axis - TWIST, y, METAL3, METAL2)
        via(VIA2, axis + TWIST, far, METAL3, METAL2)
        box(METAL3, axis - TWIST - 0.11, min(y, far) - 0.15, axis - TWIST + 0.11, max(y, far) + 0.15)
        box(METAL3, axis - TWIST - 0.11, far - 0.11, axis + TWIST + 0.15, far + 0.11)

# Run a Metal1 stub from every terminal to its track
for terminal in terminals:
    item, x, y = terminal["item"], terminal["x"], track_y(terminal["channel"], terminal["net"], terminal["x"])
    if "column" in terminal:
        column = terminal["column"].moved(0, item["y"])
        end = column.bottom + 0.1 if y < column.bottom else column.top - 0.1
    else:
        side = terminal["side"]
        x, contact, _ = gate_contact(item, terminal["gate"], side)
        end = contact - 0.13 if y > contact else contact + 0.13

        # A gate contact beside its own track leaves too little Metal1 (M1.d), so pad it out
        # away from the device, where no other stub runs close
        if abs(y - contact) < 0.3:
            reach = sorted([contact - 0.13 * side, contact + 0.32 * side, y + 0.15 * side])
            box(METAL1, x - 0.105, reach[0], x + 0.105, reach[-1])
    box(METAL1, x - 0.08, min(end, y), x + 0.08, max(end, y))
    if terminal["channel"] not in ("vss", "vdd"):
        via(VIA1, x, y, METAL1, METAL2)

# Tie each dummy gate to the outer column beside it
for row in (lower, upper):
    for item in row.items:
        for index, net in enumerate(item["gate_nets"]):
            if net is None:
                x, contact, edge = gate_contact(item, item["gates"][index], item["gate_sides"][index])
                outer = item["x"] + item["columns"][index if index == 0 else index + 1].center().x
                box(METAL1, min(x, outer) - 0.08, contact - 0.13, max(x, outer) + 0.08, contact + 0.13)
                box(METAL1, outer - 0.08, min(edge, contact), outer + 0.08, max(edge, contact))

# Run each join up through its channels
for net, x in joins.items():
    levels = [channel for channel in CHANNELS if channel in spans[net]]
    ys = [track_y(channel, net, x) for channel in levels]
    box(METAL3, x - 0.11, min(ys) - 0.15, x + 0.11, max(ys) + 0.15)
    for channel, y in zip(levels, ys):
        if channel in ("vss", "vdd"):
            via(VIA1, x, y, METAL1, METAL2)
            box(METAL2, x - 0.37, y - TRACK_WIDTH / 2, x + 0.37, y + TRACK_WIDTH / 2)
        via(VIA2, x, y, METAL3, METAL2)

# Bridge out and ref, one Metal4 line above the other
for index, (net, (rise, drop)) in enumerate(bridges.items()):
    y = base["upper"] - TRACK_GAP / 2 + index * 2 * TRACK_PITCH
    for x, track in [(rise, track_y("upper", net)), (drop, track_y("lower", net))]:
        box(METAL3, x - 0.11, min(y, track) - 0.15, x + 0.11, max(y, track) + 0.15)
        via(VIA2, x, track, METAL3, METAL2)
        via(VIA3, x, y, METAL3, METAL4)
    box(METAL4, min(rise, drop) - 0.15, y - TRACK_WIDTH / 2, max(rise, drop) + 0.15, y + TRACK_WIDTH / 2)

# Draw the ladder segment on the left edge, TAPLO strap to the bottom edge and TAP strap to the top
resistor = devices["xr1"]
segment, heads, _ = pcell("rppd", w=resistor["w"], l=resistor["l"], b=0)
body = base["bottom"]
top.insert(db.DCellInstArray(segment.cell_index(), db.DTrans(db.DVector(LADDER_X, body))))
low_head, high_head = sorted(body + head.center().y for head in heads)
box(METAL2, LADDER_X, 0, LADDER_X + resistor["w"], low_head + 0.15)
box(METAL2, LADDER_X, high_head - 0.15, LADDER_X + resistor["w"], height)


def via_row(y):
    number = int((resistor["w"] - 0.33) / 0.41) + 1
    for index in range(number):
        x = LADDER_X + resistor["w"] / 2 + (index - (number - 1) / 2) * 0.41
        box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


via_row(low_head)
via_row(high_head)

# Label the ports and the probed nets on their metal
texts = layout.layer(*LABEL[METAL1]), layout.layer(*LABEL[METAL2])
for net in subckts["slice"]["ports"] + PROBES:
    place = {"VDD": (0, START + 0.5, base["vdd"] + 0.3), "VSS": (0, START + 0.5, EDGE + 0.39),
             "TAPLO": (1, LADDER_X + 2, 0.5), "TAP": (1, LADDER_X + 2, height - 0.5)}.get(net)
    if place is None:
        channel = next(name for name in CHANNELS if (name, net) in tracks)
        place = (1, tracks[channel, net][1] + 0.2, track_y(channel, net, tracks[channel, net][1] + 0.2))
    top.shapes(texts[place[0]]).insert(db.DText(net, db.DTrans(db.DVector(place[1], place[2]))))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"slice: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um written to {GDS}")
