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
NWELL = (31, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25)}

# Dimensions in um
FINGER = 2.0
EDGE = 0.2
LADDER_X = 0.2
START = 6.0
TRACK_WIDTH = 0.24
TRACK_PITCH = 0.45
TRACK_SPACE = 0.21
TRACK_GAP = 0.1
GATE_REACH = 0.5
JOIN_PITCH = 0.6
JOIN_CLEARANCE = 0.4
WELL_MARGIN = 0.31

# The kit's ntap1 draws nBuLay over the tie, and nBuLay of different nets needs 3.2 um (NBL.c),
# so wells of different nets stand further apart than NW.b1 alone asks.
WELL_GAP = 3.4

# Inner nets that the testbenches probe
PROBES = ["out", "ref", "xcmp/a", "xcmp/b", "xcmp/n3"]

# Track neighbours: clocks and latch nets stay off the quiet nets, and these pairs stay apart
QUIET = {"xcmp/a", "xcmp/b", "xcmp/n3", "out", "ref"}
NOISY = {"EQ", "xcmp/EQB", "CLKL", "CLKLB", "T", "TB"}
APART = [{"xcmp/a", "xcmp/b"}, {"xcmp/a", "xcmp/n3"}, {"xcmp/x", "VBIAS"},
         {"VIN", "xcmp/a"}, {"VIN", "xcmp/b"}, {"VIN", "xcmp/n3"},
         {"TAP", "xcmp/a"}, {"TAP", "xcmp/b"}, {"TAP", "xcmp/n3"},
         {"out", "ref"}, {"xcmp/b", "xcmp/s"}, {"xcmp/b", "xcmp/n3"}]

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


# Place one row of PCells from the left
class Row:
    def __init__(self, kind, gap):
        self.kind, self.gap, self.cursor, self.items, self.wells = kind, gap, START, [], {}

    def skip(self, space):
        self.cursor += space

    def align(self, x):
        self.cursor = max(self.cursor, x)

    def strip(self, owners, pattern, inward=(), flip=False):
        """One PCell whose fingers belong to the devices named in the pattern; '-' is a dummy."""
        first = devices[owners[pattern.strip("-")[0]]]
        width = first["w"] / fingers(first)
        cell, columns, gates = pcell(self.kind, w=width * len(pattern), l=first["l"], ng=len(pattern))
        column_nets, gate_nets = [first["nets"][0 if flip else 2]], []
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
        self.add(cell, width, columns, gates, column_nets, gate_nets, first["nets"][3], inward)

    def device(self, name, flip=False):
        self.strip({"d": name}, "d" * fingers(devices[name]), flip=flip)

    def extent(self, name):
        device = devices[name]
        count = fingers(device)
        _, columns, _ = pcell(self.kind, w=device["w"], l=device["l"], ng=count)
        return columns[-1].right + 0.07 + self.gap

    def gate_centre(self, name):
        device = devices[name]
        count = fingers(device)
        _, _, gates = pcell(self.kind, w=device["w"], l=device["l"], ng=count)
        return (gates[0].center().x + gates[-1].center().x) / 2

    def mirrored(self, left, middle, right):
        """Devices on the right of the middle one are drawn mirrored, so that each latch net and
        its complement get the same stubs, tracks and neighbours."""
        for name in left + [middle]:
            self.device(name)
        for name in right:
            self.device(name, flip=fingers(devices[name]) % 2 == 1)

    def tie(self, net):
        cell, columns, _ = pcell("ntap1", w=1.0, l=1.0)
        self.add(cell, 1.0, columns, [], [net], [], net, ())

    def add(self, cell, height, columns, gates, column_nets, gate_nets, bulk, inward):
        extent = columns[-1].right + 0.07
        self.items.append(dict(cell=cell, x=self.cursor, height=height, columns=columns, gates=gates,
                               column_nets=column_nets, gate_nets=gate_nets, inward=set(inward)))
        self.wells.setdefault(bulk, []).append((self.cursor, self.cursor + extent))
        self.cursor += extent + self.gap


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


# Lay out the PMOS row: input pair, cascode, inverter, followers, tail, latch
# The tail sits before the latch so that s and x never run past the latch and its clocks.
upper = Row("pmos", 0.75)
upper.tie("xcmp/s")
upper.strip(comparator, interleave(counts("AB")), inward={"xcmp/a", "xcmp/n3"})
upper.tie("xcmp/s")
upper.skip(WELL_GAP)
upper.strip(comparator, interleave(counts("C")), inward={"xcmp/b"})
upper.tie("xcmp/x")
upper.skip(WELL_GAP)
upper.tie("VDD")
inverter_x = upper.cursor
for name in ["xmqp", "xm9", "xm8", "xm8r", "xm9r"]:
    upper.device("xcmp/" + name)
upper.tie("VDD")
upper.strip(comparator, interleave(counts("PQ")), inward={"xcmp/s", "xcmp/x"})
upper.tie("VDD")
latch_x = upper.cursor

# Centre both latch rows on one axis through the two tail switches
# Each half holds one output's drains and the other output's gates, so op and on
# share no stretch of track away from the axis.
latch = {
    "pmos": (["xs6", "xs5", "xb4", "xmr1", "xmpa"], "xmt2", ["xmpb", "xmr2", "xb2", "xs1", "xs2"]),
    "nmos": (["xs8", "xs7", "xb3", "xmi1", "xmxa", "xmna"], "xmt1", ["xmnb", "xmxb", "xmi2", "xb1", "xs3", "xs4"]),
}
latch = {kind: tuple([["xlat/" + name for name in part] if isinstance(part, list) else "xlat/" + part
                      for part in parts]) for kind, parts in latch.items()}


def latch_offset(row):
    left, middle, _ = latch[row.kind]
    return sum(row.extent(name) for name in left) + row.gate_centre(middle)


lower = Row("nmos", 0.6)
axis = latch_x + max(latch_offset(upper), latch_offset(lower))
upper.align(axis - latch_offset(upper))
upper.mirrored(*latch["pmos"])
upper.tie("VDD")

# Lay out the NMOS row: loads under the pair, reset switches ending under the inverter, latch
# The switches sit next to the inverter so that EQ and EQB stay short and off nodes a and b.
lower.strip(comparator, interleave(counts("LMG")), inward={"xcmp/a", "xcmp/n3", "xcmp/b"})
switches = ["xcmp/" + name for name in ["xmd2", "xmd1", "xmd4", "xmd3", "xme1", "xme2"]]
lower.align(inverter_x - sum(fingers(devices[name]) * (devices[name]["l"] + 0.38) + 0.3 + lower.gap
                             for name in switches))
for name in switches + ["xcmp/xmqn"]:
    lower.device(name)
assert lower.cursor <= axis - latch_offset(lower), "the switches run into the latch"
lower.align(axis - latch_offset(lower))
lower.mirrored(*latch["nmos"])
width = round(max(upper.cursor, lower.cursor) + 1.0, 2)

# Give every terminal a channel: gates inward, sources and drains outward unless listed
CHANNELS = ["vss", "bottom", "lower", "upper", "top", "vdd"]
LEVEL = {"vss": 0, "bottom": 1, "nmos": 1.5, "lower": 2, "upper": 3, "pmos": 3.5, "top": 4, "vdd": 5}
terminals = []
for row, outward, rail, inward in [(lower, "bottom", "VSS", "lower"), (upper, "top", "VDD", "upper")]:
    for item in row.items:
        for column, net in zip(item["columns"], item["column_nets"]):
            channel = rail.lower() if net == rail else inward if net in item["inward"] else outward
            terminals.append(dict(row=row, item=item, x=item["x"] + column.center().x, net=net,
                                  channel=channel, column=column))
        for gate, net in zip(item["gates"], item["gate_nets"]):
            if net:
                terminals.append(dict(row=row, item=item, x=item["x"] + gate.center().x, net=net,
                                      channel=inward, gate=gate))
spans = {}
for terminal in terminals:
    spans.setdefault(terminal["net"], {}).setdefault(terminal["channel"], []).append(terminal["x"])
    levels = (LEVEL[terminal["row"].kind], LEVEL[terminal["channel"]])
    terminal["levels"] = (min(levels), max(levels))
spans["TAP"]["upper"].append(LADDER_X + devices["xr1"]["w"] / 2)


# The held outputs swing after each decision, and beside the latch's own nodes they gave it
# a memory of the last decision, so no other net's track runs beside theirs.
HELD = {"T", "TB"}

# Latch nets drawn as mirror images of each other
MIRROR = {"xlat/dn": "xlat/dp", "xlat/op": "xlat/on", "xlat/opb": "xlat/onb", "xlat/n1": "xlat/n2", "T": "TB"}
MIRROR.update({value: key for key, value in MIRROR.items()})


def kind(net):
    if net in QUIET:
        return "quiet"
    return "noisy" if net in NOISY or net.startswith("xlat/") else "plain"


def quarrel(one, other):
    return {kind(one), kind(other)} == {"quiet", "noisy"} or {one, other} in APART \
        or bool({one, other} & HELD)


# Join each net that spans channels with one Metal3 line, away from other nets' stubs
joins = {}
for net, channels in sorted(spans.items(), key=lambda item: -len(item[1])):
    if len(channels) < 2:
        continue
    xs = sorted(x for values in channels.values() for x in values)
    low, high = min(LEVEL[name] for name in channels), max(LEVEL[name] for name in channels)
    crossed = [terminal["x"] for terminal in terminals
               if terminal["net"] != net and terminal["levels"][0] < high and low < terminal["levels"][1]]

    def score(x):
        growth = sum(max(min(values) - x, 0, x - max(values)) for values in channels.values())
        return sum(abs(x - other) < JOIN_CLEARANCE for other in crossed), growth, abs(x - xs[len(xs) // 2])

    candidates = [round(xs[0] - 5 + step * 0.05, 3) for step in range(int((xs[-1] - xs[0] + 10) / 0.05) + 1)]
    joins[net] = min((x for x in candidates
                      if x > START and all(abs(x - other) >= JOIN_PITCH for other in joins.values())), key=score)
    for values in channels.values():
        values.append(joins[net])


# Pack the tracks of a channel from the left
def pack(intervals):
    placed, slots = {}, {}
    given = {net: (left, right, net) for left, right, net in intervals}

    def free(slot, left, right, net):
        return not any(start < right + TRACK_SPACE and left < end + TRACK_SPACE
                       for start, end, _ in placed.get(slot, [])) \
            and not any(quarrel(net, other) and start < right and left < end
                        for side in (slot - 1, slot + 1) for start, end, other in placed.get(side, []))

    # Give a latch net and its mirror the same track where their spans allow, else neighbouring ones
    for interval in intervals:
        if interval[2] in slots:
            continue
        group = [interval] + [given[net] for net in [MIRROR.get(interval[2])] if net in given]
        crossing = len(group) == 2 and group[0][0] < group[1][1] + TRACK_SPACE and group[1][0] < group[0][1] + TRACK_SPACE
        slot = 0
        while not all(free(slot + (crossing and index), *member) for index, member in enumerate(group)):
            slot += 1
        for index, (left, right, net) in enumerate(group):
            placed.setdefault(slot + (crossing and index), []).append((left, right, net))
            slots[net] = (slot + (crossing and index), left, right)
    return slots


# Try every order of the quiet nets and keep the fewest tracks
tracks, count = {}, {}
for channel in CHANNELS[1:-1]:
    intervals = [(min(values) - 0.2, max(max(values) + 0.2, min(values) + 0.5), net)
                 for net, channels in spans.items() for name, values in channels.items() if name == channel]
    quiet = sorted(interval for interval in intervals if kind(interval[2]) == "quiet")
    rest = sorted(interval for interval in intervals if kind(interval[2]) != "quiet")
    best = min((pack(list(order) + rest) for order in itertools.permutations(quiet)),
               key=lambda slots: max(slot for slot, _, _ in slots.values()))
    tracks.update({(channel, net): value for net, value in best.items()})
    count[channel] = 1 + max(slot for slot, _, _ in best.values())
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


def track_y(channel, net):
    if channel == "vss":
        return EDGE + 0.39
    if channel == "vdd":
        return base["vdd"] + 0.3
    return base[channel] + TRACK_PITCH / 2 + tracks[channel, net][0] * TRACK_PITCH


def via(cut, x, y, vertical, horizontal):
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(vertical, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(horizontal, x - 0.145, y - 0.105, x + 0.145, y + 0.105)


def gate_contact(item, gate, inward):
    """Poly pad and contact beyond the gate's inner end; returns the contact's centre."""
    x = item["x"] + gate.center().x
    edge = item["y"] + (gate.top - 0.18 if inward > 0 else gate.bottom + 0.18)
    contact = edge + 0.33 * inward
    pad = max(gate.width(), 0.3) / 2
    ends = sorted([edge + 0.1 * inward, contact + 0.15 * inward])
    box(GATPOLY, x - pad, ends[0], x + pad, ends[1])
    box(CONT, x - 0.08, contact - 0.08, x + 0.08, contact + 0.08)
    return x, contact, edge


# Place the devices
for row, y in [(lower, lower_top), (upper, upper_bottom)]:
    for item in row.items:
        item["y"] = y - item["height"] if row is lower else y
        top.insert(db.DCellInstArray(item["cell"].cell_index(), db.DTrans(db.DVector(item["x"], item["y"]))))

# Draw one n-well per bulk net
for net, extents in upper.wells.items():
    box(NWELL, min(left for left, _ in extents) - WELL_MARGIN, upper_bottom - WELL_MARGIN,
        max(right for _, right in extents) + WELL_MARGIN, upper_bottom + tallest["pmos"] + WELL_MARGIN)

# Draw the rails, the substrate tie under VSS and the tracks
tie_strip, _, _ = pcell("ptap1", w=width - START - EDGE, l=0.78)
top.insert(db.DCellInstArray(tie_strip.cell_index(), db.DTrans(db.DVector(START, EDGE))))
box(METAL1, START, EDGE + 0.09, width - EDGE, EDGE + 0.69)
box(METAL1, START, base["vdd"], width - EDGE, base["vdd"] + 0.6)
for (channel, net), (slot, left, right) in tracks.items():
    y = track_y(channel, net)
    box(METAL2, left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

# Run a Metal1 stub from every terminal to its track
for terminal in terminals:
    item, x, y = terminal["item"], terminal["x"], track_y(terminal["channel"], terminal["net"])
    if "column" in terminal:
        column = terminal["column"].moved(0, item["y"])
        end = column.bottom + 0.1 if y < column.bottom else column.top - 0.1
    else:
        x, contact, _ = gate_contact(item, terminal["gate"], 1 if terminal["row"] is lower else -1)
        end = contact - 0.13 if y > contact else contact + 0.13
    box(METAL1, x - 0.08, min(end, y), x + 0.08, max(end, y))
    if terminal["channel"] not in ("vss", "vdd"):
        via(VIA1, x, y, METAL1, METAL2)

# Tie each dummy gate to the outer column beside it
for row, inward in [(lower, 1), (upper, -1)]:
    for item in row.items:
        for index, net in enumerate(item["gate_nets"]):
            if net is None:
                x, contact, edge = gate_contact(item, item["gates"][index], inward)
                outer = item["x"] + item["columns"][index if index == 0 else index + 1].center().x
                box(METAL1, min(x, outer) - 0.08, contact - 0.13, max(x, outer) + 0.08, contact + 0.13)
                box(METAL1, outer - 0.08, min(edge, contact), outer + 0.08, max(edge, contact))

# Run each join up through its channels
for net, x in joins.items():
    levels = [channel for channel in CHANNELS if channel in spans[net]]
    ys = [track_y(channel, net) for channel in levels]
    box(METAL3, x - 0.11, min(ys) - 0.15, x + 0.11, max(ys) + 0.15)
    for channel, y in zip(levels, ys):
        if channel in ("vss", "vdd"):
            via(VIA1, x, y, METAL1, METAL2)
            box(METAL2, x - 0.3, y - TRACK_WIDTH / 2, x + 0.3, y + TRACK_WIDTH / 2)
        via(VIA2, x, y, METAL3, METAL2)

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
        place = (1, tracks[channel, net][1] + 0.2, track_y(channel, net))
    top.shapes(texts[place[0]]).insert(db.DText(net, db.DTrans(db.DVector(place[1], place[2]))))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"slice: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um written to {GDS}")
