# Comparator slice layout

import itertools
import math
import os
import re

import klayout.db as db

GDS = "build/slice/slice.gds"
NETLISTS = ["circuits/slice.spice", "circuits/comparator.spice", "circuits/latch.spice"]

# SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25)}
STACK = [METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5]

# Dimensions in um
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
MIN_FINGER = 0.3
RAIL_WIDTH = 0.4
RAIL_GAP = 0.3
RING_WIDTH = 0.5
RING_GAP = 0.4
CAP_X = 4.0

# LU.a asks for an n-well tie within 20 um of all P+ diffusion, so a PMOS strip between two ties
# is cut into parts of at most this length
LONGEST_STRIP = 38.0

# The kit's ntap1 draws nBuLay over the tie, and nBuLay of different nets needs 3.2 um (NBL.c),
# so wells of different nets stand further apart than NW.b1 alone asks.
WELL_GAP = 3.4

# Inner nets that the testbenches probe
PROBES = ["out", "ref", "xcmp/a", "xcmp/b", "xcmp/n3"]

# Track neighbours: clocks and latch nets stay off the quiet nets, and these pairs stay apart
QUIET = {"xcmp/a", "xcmp/b", "xcmp/n3", "out", "ref"}
NOISY = {"EQ", "xcmp/EQB", "CLKL", "CLKLB", "T", "TB"}
APART = [{"xcmp/a", "xcmp/b"}, {"xcmp/a", "xcmp/n3"}, {"xcmp/b", "xcmp/n3"}, {"out", "ref"},
         {"xcmp/x", "VBIAS"}, {"xcmp/s", "xcmp/x"}, {"xcmp/s", "VBIAS"}, {"xcmp/b", "xcmp/s"},
         {"VIN", "TAP"}, {"VIN", "xcmp/x"}, {"VIN", "xcmp/s"}, {"VIN", "VBIAS"}, {"TAP", "VBIAS"}, {"EQ", "xcmp/EQB"},
         {"TAP", "xcmp/s"}, {"TAP", "xcmp/x"}]
APART += [{one, other} for one in ("VIN", "TAP") for other in ("xcmp/a", "xcmp/b", "xcmp/n3")]
APART += [{one, other} for one in ("EQ", "xcmp/EQB") for other in ("xcmp/s", "xcmp/x", "VBIAS")]

# The held outputs swing after each decision, and beside the latch's own nodes they gave it
# a memory of the last decision, so no other net's track runs beside theirs.
HELD = {"T", "TB"}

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
            devices[prefix + instance] = dict(nets=nets, model=model, ng=int(params.get("ng", 1)), **size)
    return devices


subckts = read_subckts(NETLISTS)
devices = flatten(subckts, "slice")
print(f"slice: {len(devices)} devices read from {', '.join(NETLISTS)}")


# Split wide single gates into fingers of at most 2 um so that every row is 2 um tall
def fingers(device):
    return max(device["ng"], math.ceil(device["w"] / 2.0 - 1e-9))


def pcell(name, **params):
    params = {key: str(value) if isinstance(value, int) else f"{value:g}u" for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", params)

    def boxes(layer):
        return sorted({shape.dbbox() for shape in cell.shapes(layout.layer(*layer)).each()}, key=lambda b: b.left)
    return cell, boxes(METAL1), boxes(GATPOLY)


def strip(kind, owners, pattern, start=None, split=1, part=None):
    """One PCell whose fingers belong to the devices named in the pattern; '-' is a dummy.

    A device split in parts has the given share of its width in this strip. A part, given as
    its first finger and the finger after its last, draws only those fingers of the pattern."""
    symbol = pattern.strip("-")[0]
    first = devices[owners[symbol]]
    width = first["w"] / pattern.count(symbol) / split
    for symbol in set(pattern) - {"-"}:
        device = devices[owners[symbol]]
        assert device["l"] == first["l"] and math.isclose(pattern.count(symbol) * width * split, device["w"]), \
            f"{owners[symbol]} does not fit a strip of {width:g} um fingers"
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
    begin, end = part or (0, len(pattern))
    column_nets, gate_nets = column_nets[begin:end + 1], gate_nets[begin:end]
    cell, columns, gates = pcell(kind, w=width * len(gate_nets), l=first["l"], ng=len(gate_nets))
    return dict(cell=cell, height=width, length=first["l"], columns=columns, gates=gates, column_nets=column_nets,
                gate_nets=gate_nets, bulk=first["nets"][3], extent=columns[-1].right + 0.07,
                active=cell.dbbox_per_layer(layout.layer(*ACTIV)))


def tie(net):
    cell, columns, _ = pcell("ntap1", w=1.0, l=1.0)
    return dict(cell=cell, height=1.0, columns=columns, gates=[], column_nets=[net], gate_nets=[],
                bulk=net, extent=columns[-1].right + 0.07)


# Place one row of PCells from the left
# Each row sends its terminals to the channel beside it (inward) or to the far one (outward).
# The latch's PMOS row sends both to channels below it, so its gates are all contacted below.
class Row:
    def __init__(self, kind, level, gap, inward_side, inward, outward, rail, rail_channel, outer_gates=True):
        self.kind, self.level, self.gap, self.inward_side = kind, level, gap, inward_side
        self.inward, self.outward, self.rail, self.rail_channel = inward, outward, rail, rail_channel
        self.outer_gates, self.cursor, self.items, self.wells = outer_gates, START, [], []

    def skip(self, space):
        self.cursor += space

    def align(self, x):
        self.cursor = max(self.cursor, x)

    def strip(self, owners, pattern, inward=(), outward=()):
        """Place a strip, in equal parts with a tie of its well between them where it is too long."""
        whole = strip(self.kind, owners, pattern)
        parts = math.ceil(whole["extent"] / LONGEST_STRIP) if self.kind == "pmos" else 1
        if parts > 1:
            layout.delete_cell(whole["cell"].cell_index())
        bounds = [math.floor(index * len(pattern) / parts + 0.5) for index in range(parts + 1)]
        for begin, end in zip(bounds, bounds[1:]):
            if begin:
                self.add(tie(whole["bulk"]))
            self.add(whole if parts == 1 else strip(self.kind, owners, pattern, part=(begin, end)), inward, outward)

    def add(self, item, inward=(), outward=(), x=None):
        """Place an item; gates named in outward, and then its dummies, are contacted on the outer side."""
        x = self.cursor if x is None else round(x, 3)
        sides = [-self.inward_side if self.outer_gates and (net in outward or (net is None and outward))
                 else self.inward_side for net in item["gate_nets"]]
        self.items.append(dict(item, x=x, inward=set(inward), outward=set(outward), gate_sides=sides))
        if self.wells and self.wells[-1][0] == item["bulk"]:
            bulk, left, right = self.wells.pop()
            self.wells.append((bulk, min(left, x), max(right, x + item["extent"])))
        else:
            self.wells.append((item["bulk"], x, x + item["extent"]))
        self.cursor = max(self.cursor, x + item["extent"] + self.gap)

    def mirrored(self, axis, pairs, center=(), gap=0.0):
        """Place items about the axis, each left item's image at its mirror position, inner pairs first."""
        half = (sum(item["extent"] for item, _ in center) + gap * max(len(center) - 1, 0)) / 2
        x = axis - half
        for item, sets in center:
            self.add(item, *sets, x=x)
            x += item["extent"] + gap
        x = axis - half
        for (item, sets), (image, image_sets) in pairs:
            x -= gap + item["extent"]
            self.add(item, *sets, x=x)
            self.add(image, *image_sets, x=2 * axis - x - item["extent"])

    def reach(self, pairs, center=(), gap=0.0):
        return sum(item["extent"] + gap for (item, _), _ in pairs) + \
            (sum(item["extent"] for item, _ in center) + gap * max(len(center) - 1, 0)) / 2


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


# Latch stacks left of the axis, inner first: an NMOS device and the PMOS device above it, each
# with the net of its outer column, and the devices on the axis
# Each half holds one output's drains, its inverter and the NAND that drives the held output,
# so only the cross-coupled gates and the held outputs cross the axis. A stack whose devices
# share a drain or a gate is drawn with them in line and joined straight across the channel,
# by Metal1 for a drain and by poly for a gate. The precharge pair xmr1 and xmr2 shares VDD on
# the axis, where its gates meet the gate of xmt1 in poly, and the tail switch xmt2 gives one
# finger to each half.
LATCH = [(("xmi1", "xlat/t1"), ("xmt2", "xlat/t2")), (("xmna", "xlat/op"), ("xmpa", "xlat/op")),
         (("xmxa", "VSS"), None), (("xb1", "xlat/opb"), ("xb2", "xlat/opb")),
         (("xs3", "T"), ("xs1", "T")), (("xs4", "VSS"), ("xs2", "VDD"))]
AXIS = {"nmos": ("xmt1", "xlat/t1"), "pmos": ("xmr1", "xlat/dn")}


def latch_device(kind, name, start, count=None, split=1):
    name = "xlat/" + name
    return strip(kind, {"d": name}, "d" * (count or fingers(devices[name])), start, split)


# Terminals of the latch: everything inward, except that the inputs of the first stage are
# contacted below the NMOS row, where out and ref drop onto it
def latch_sets(item):
    return set(item["column_nets"]) | set(item["gate_nets"]), {"out", "ref"}


def latch_layout():
    """Items of both latch rows at offsets from the axis, and the stacks to join across the channel.

    A device that is its own mirror image gets two fingers where each can be MIN_FINGER wide:
    on the axis both in one strip, elsewhere one in each half."""
    placed, stacks, cursor = [], [], {}
    for kind, (name, start) in AXIS.items():
        device, image = "xlat/" + name, mirror_device("xlat/" + name)
        if image != device:
            pair = [devices[device], devices[image]]
            items = [strip(kind, {"a": device, "b": image}, "ab", start)] if pair[0]["w"] == pair[1]["w"] else \
                [latch_device(kind, name, start), latch_device(kind, image.removeprefix("xlat/"), None)]
        else:
            items = [latch_device(kind, name, start, 2 if devices[device]["w"] / 2 >= MIN_FINGER else 1)]
        x = cursor[kind] = -(sum(item["extent"] for item in items) + LATCH_GAP * (len(items) - 1)) / 2
        for item in items:
            placed.append((kind, item, x))
            x += item["extent"] + LATCH_GAP
    stacks.append(tuple([entry for entry in placed if entry[0] == kind] for kind in ("nmos", "pmos")))
    for lower_spec, upper_spec in LATCH:
        pair = {}
        for kind, spec in (("nmos", lower_spec), ("pmos", upper_spec)):
            if spec:
                device = "xlat/" + spec[0]
                split = 2 if mirror_device(device) == device and devices[device]["w"] / 2 >= MIN_FINGER else 1
                item = latch_device(kind, *spec, split=split)
                image = latch_device(kind, mirror_device(device).removeprefix("xlat/"),
                                     mirror_net(item["column_nets"][-1]), split=split)
                pair[kind] = (item, image if split == 2 or mirror_device(device) != device else None)

        # Put the stack's first shared drain in line, else its first shared gate
        lower_item, upper_item = pair["nmos"][0], pair.get("pmos", (None,))[0]
        common = [one.center().x - other.center().x for kind_ in ("columns", "gates")
                  for one, net in zip(lower_item[kind_], lower_item[kind_[:-1] + "_nets"])
                  for other, name in zip(upper_item[kind_], upper_item[kind_[:-1] + "_nets"])
                  if net == name and net not in ("VSS", "VDD")] if upper_item else []
        offsets = {"nmos": 0.0, "pmos": common[0] if common else 0.0}
        if common:
            x = min(cursor[kind] - LATCH_GAP - item["extent"] - offsets[kind] for kind, (item, _) in pair.items())
            xs = {kind: x + offsets[kind] for kind in pair}
        else:
            xs = {kind: cursor[kind] - LATCH_GAP - item["extent"] for kind, (item, _) in pair.items()}
        entries = {}
        for kind, (item, image) in pair.items():
            entries[kind] = [(kind, item, xs[kind])] + ([(kind, image, -xs[kind] - item["extent"])] if image else [])
            placed += entries[kind]
            cursor[kind] = min(cursor[kind], xs[kind])
        if common:
            stacks += [([lower], [upper]) for lower, upper in zip(entries["nmos"], entries["pmos"])]
    return placed, stacks


# Follower pairs beside the axis, inner first: b and a on their gates, out and ref down
# Their well's tie sits on the axis, inside the nBuLay that the kit's deck derives for the
# merged well, because a tie at the well's edge leaves an nBuLay notch (NBL.b).
FOLLOWERS = [("xcmp/xm9", "VSS", "xcmp/xm9r"), ("xcmp/xm8", "VDD", "xcmp/xm8r")]


def followers():
    pairs = []
    for name, start, other in FOLLOWERS:
        pair = []
        for device in (name, other):
            item = strip("pmos", {"d": device}, "d" * fingers(devices[device]), start)
            net = item["column_nets"][1]
            pair.append((dict(item, strap=start == "VDD"), ({net}, set(item["gate_nets"]))))
        pairs.append(pair)
    return pairs


# Lay out the PMOS row: tail, input pair, cascode, then the followers over the latch
# VIN, TAP and VBIAS are contacted on the outer side, so that both inputs of the pair sit alike
# among the source stubs and run above the row with s and x.
upper = Row("pmos", 3.5, 0.75, -1, "upper", "top", "VDD", "vdd")
lower = Row("nmos", 1.5, 0.6, 1, "lower", "bottom", "VSS", "vss")
middle = Row("pmos", 2.6, 0.6, -1, "latch", "bottom", "VDD", "vddlocal", outer_gates=False)
upper.add(tie("VDD"))
upper.strip(comparator, interleave(counts("PQ")), outward={"VBIAS"})
upper.add(tie("VDD"))
upper.skip(WELL_GAP)
upper.add(tie("xcmp/s"))
pair_x = upper.cursor
upper.strip(comparator, interleave(counts("AB")), inward={"xcmp/a", "xcmp/n3"}, outward={"TAP", "VIN"})
upper.add(tie("xcmp/s"))
upper.skip(WELL_GAP)
upper.strip(comparator, interleave(counts("C")), inward={"xcmp/b"}, outward={"TAP"})
upper.add(tie("xcmp/x"))
x_well = upper.cursor - upper.gap
upper.skip(WELL_GAP)

# Lay out the NMOS row: loads in a substrate tie ring under the pair, then the reset switches
# The switches are contacted on the outer side, so EQ and EQB stay below the row and a, n3
# and b reach the switches on their own tracks.
lower.align(pair_x - RING_GAP - RING_WIDTH)
ring = [lower.cursor]
lower.skip(RING_WIDTH + RING_GAP)
lower.strip(comparator, interleave(counts("LMG")), inward={"xcmp/a", "xcmp/n3", "xcmp/b"})
ring.append(lower.cursor - lower.gap + RING_GAP)
lower.skip(2 * RING_GAP + RING_WIDTH - lower.gap)

# The local EQB inverter stands as a stack, its PMOS in the latch's PMOS row over its NMOS, so
# that EQ and EQB cross the channel in poly and Metal1 and pass no track of a, n3 or b. Its
# well keeps NW.b1 from the cascode's well, and the switches move up against it to keep EQ
# and EQB short.
inverter = [strip(kind, {"d": "xcmp/" + name}, "d" * fingers(devices["xcmp/" + name]), rail)
            for kind, name, rail in [("nmos", "xmqn", "VSS"), ("pmos", "xmqp", "VDD")]]
switches = [strip("nmos", {"d": "xcmp/" + name}, "d" * fingers(devices["xcmp/" + name]))
            for name in ["xmd2", "xmd1", "xmd4", "xmd3", "xme1", "xme2"]]
span = sum(item["extent"] + LATCH_GAP for item in switches) - LATCH_GAP + lower.gap

# Keep the latch cell's edges on the 1 nm grid of the placed items, because the rail, the links
# and the VSS drops pick the cell's items by comparing their places with these edges
inverter_x = round(max(lower.cursor + span, x_well + 2 * WELL_MARGIN + 1.8), 3)
x = inverter_x - span
for item in switches:
    lower.add(item, inward={"xcmp/a", "xcmp/n3", "xcmp/b"}, outward={"EQ", "xcmp/EQB"}, x=x)
    x += item["extent"] + LATCH_GAP
for row, item in zip((lower, middle), inverter):
    row.add(item, outward={"EQ", "xcmp/EQB"}, x=inverter_x)
    item["placed"] = row.items[-1]
latch_left = round(inverter_x + max(item["extent"] for item in inverter) + LATCH_GAP, 3)

# Centre the latch rows and the followers on one axis
placed, stacks = latch_layout()
stacks.append(([("nmos", inverter[0], 0)], [("pmos", inverter[1], 0)]))
follower_pairs = followers()
axis = max(latch_left - min(x for _, _, x in placed),
           upper.cursor + upper.reach(follower_pairs, [(tie("VDD"), ((), ()))], gap=upper.gap))
axis = round(axis / 0.005) * 0.005
rows = {"nmos": lower, "pmos": middle}
for kind, item, x in placed:
    rows[kind].add(item, *latch_sets(item), x=axis + x)
    item["placed"] = rows[kind].items[-1]
upper.mirrored(axis, follower_pairs, [(tie("VDD"), ((), ()))], gap=upper.gap)

# Find what each stack joins across the channel: gates of one net by a poly bridge under the PMOS
# gates and poly straps from the NMOS gates, and drains of one net in line by Metal1 straps
bridges, straps = [], []
for lowers, uppers in stacks:
    lowers, uppers = [entry[1]["placed"] for entry in lowers], [entry[1]["placed"] for entry in uppers]
    gates = [{net for item in items for net in item["gate_nets"]} for items in (lowers, uppers)]
    for net in (gates[0] & gates[1]) - {None}:
        bridges.append((net, lowers, uppers))
        for item in uppers:
            item.setdefault("joined", set()).add(net)
    for index, (column, net) in enumerate(zip(lowers[0]["columns"], lowers[0]["column_nets"])):
        for other, (column_, name) in enumerate(zip(uppers[0]["columns"], uppers[0]["column_nets"])):
            if net == name and net not in ("VSS", "VDD") and \
                    abs(lowers[0]["x"] + column.center().x - uppers[0]["x"] - column_.center().x) < 1e-6:
                straps.append((lowers[0], uppers[0], index))
                uppers[0].setdefault("joined", set()).add(other)
width = round(max(item["x"] + item["extent"] for row in (lower, middle, upper) for item in row.items) + 1.0, 2)

# Give every terminal a channel: gates inward and sources and drains outward, unless listed
CHANNELS = ["vss", "bottom", "lower", "latch", "vddlocal", "upper", "top", "vdd"]
LEVEL = {"vss": 0, "bottom": 1, "lower": 2, "latch": 2.3, "vddlocal": 2.8, "upper": 3, "top": 4, "vdd": 5}
RAILS = {"vss", "vddlocal", "vdd"}
terminals = []
for row in (lower, middle, upper):
    for item in row.items:
        for index, (column, net) in enumerate(zip(item["columns"], item["column_nets"])):
            if index in item.get("joined", ()):
                continue
            channel = row.rail_channel if net == row.rail else row.inward if net in item["inward"] else row.outward
            terminals.append(dict(row=row, item=item, x=item["x"] + column.center().x, net=net,
                                  channel=channel, column=column))
            if item.get("strap") and net == "VDD":
                terminals.append(dict(terminals[-1], channel="vddlocal"))
        for gate, net, side in zip(item["gates"], item["gate_nets"], item["gate_sides"]):
            if net and net not in item.get("joined", ()):
                channel = row.outward if net in item["outward"] else row.inward
                terminals.append(dict(row=row, item=item, x=item["x"] + gate.center().x, net=net,
                                      channel=channel, gate=gate, side=side))

# Link neighbouring latch columns of a net that leaves its row with Metal1 across the gap
# between their devices, a column joined across the channel included
rows_of = {}
for terminal in terminals:
    rows_of.setdefault(terminal["net"], set()).add(id(terminal["row"]))
stubbed = {(id(terminal["item"]), round(terminal["x"], 4)): terminal for terminal in terminals if "column" in terminal}
links = []
for row in (lower, middle):
    columns = sorted((round(item["x"] + column.center().x, 4), net, id(item), column.moved(item["x"], 0))
                     for item in row.items if item["x"] >= inverter_x
                     for column, net in zip(item["columns"], item["column_nets"]))
    for one, other in zip(columns, columns[1:]):
        ends = [(end[2], end[0]) for end in (other, one) if (end[2], end[0]) in stubbed]
        if one[1] == other[1] and one[2] != other[2] and other[0] - one[0] < 0.9 and one[1] not in ("VSS", "VDD") \
                and len(rows_of.get(one[1], ())) > 1 and ends:
            links.append((row, one[3], other[3]))
            stubbed[ends[0]]["linked"] = True
terminals = [terminal for terminal in terminals if not terminal.get("linked")]

# A net inside one shared diffusion needs no wire, and a latch net that joins only columns of
# one row gets a Metal2 bar over the row instead of a track. A port with one terminal keeps
# only its contact, where its label goes.
alone = {net for net in {terminal["net"] for terminal in terminals}
         if sum(terminal["net"] == net for terminal in terminals) == 1}
for terminal in terminals:
    if terminal["net"] in alone and terminal["net"] in subckts["slice"]["ports"]:
        terminal["channel"] = None
alone -= set(subckts["slice"]["ports"])
bars = {}
for terminal in terminals:
    bars.setdefault(terminal["net"], []).append(terminal)
bars = {net: members for net, members in bars.items() if net.startswith("xlat/") and net not in alone
        and all("column" in member and member["row"] is members[0]["row"] for member in members)}
bare = [terminal for terminal in terminals if terminal["net"] in alone or terminal["net"] in bars]
terminals = [terminal for terminal in terminals if terminal["net"] not in alone and terminal["net"] not in bars]

# Contact each gate straight beyond its end, or, on short gates where a stub beside the contact
# would break M1.b, over a free column beside it or just beyond the strip's end
# An inner column takes the contact only between two gates of one net, because the poly pad
# reaches over the column to the next gate. A contact beyond the end would drag the pad along
# every gate between, so only the outer gates may go there.
SIDES = {"nmos": {"lower": 1, "bottom": -1, "vss": -1}, "pmos": {"latch": -1, "bottom": -1, "vddlocal": 1},
         "upper": {"upper": -1, "top": 1, "vdd": 1, "vddlocal": -1}}
occupied = {}
for terminal in terminals:
    if "column" in terminal and terminal["channel"]:
        sides = SIDES["upper" if terminal["row"] is upper else terminal["row"].kind]
        occupied.setdefault((id(terminal["item"]), round(terminal["x"], 4)), set()).add(sides[terminal["channel"]])
for lower_item, upper_item, index in straps:
    x = round(lower_item["x"] + lower_item["columns"][index].center().x, 4)
    occupied.setdefault((id(lower_item), x), set()).add(1)
    occupied.setdefault((id(upper_item), x), set()).add(-1)
for terminal in terminals:
    if "gate" in terminal and terminal["item"]["length"] < 0.3:
        item, side = terminal["item"], terminal["side"]
        columns = [item["x"] + column.center().x for column in item["columns"]]
        index = min(range(len(columns) - 1), key=lambda number: abs(columns[number] + columns[number + 1]
                                                                      - 2 * terminal["x"]))
        free = [side not in occupied.get((id(item), round(x, 4)), ()) for x in columns]
        hosts = [number for number, beyond in ((index, index - 1), (index + 1, index + 1)) if free[number]
                 and (number in (0, len(columns) - 1) or item["gate_nets"][beyond] == terminal["net"])]
        if not (free[index] and free[index + 1]):
            assert hosts or index in (0, len(columns) - 2), \
                f"gate {index} of {terminal['net']} has no free column to take its contact"
            terminal["x"] = columns[hosts[0]] if hosts else columns[0] - 0.42 if index == 0 else columns[-1] + 0.42

# A PMOS terminal of a net that the NMOS row also reaches runs straight down to the NMOS row's
# channel where no NMOS stub stands within reach of its own
reaching = [terminal["x"] for terminal in terminals if terminal["row"] is lower and terminal["channel"] == "lower"]
mixed = {terminal["net"] for terminal in terminals if terminal["row"] is lower}
for terminal in terminals:
    if terminal["row"] is middle and terminal["channel"] == "latch" and terminal["net"] in mixed \
            and all(abs(terminal["x"] - x) >= 0.4 for x in reaching):
        terminal["channel"] = "lower"

spans = {}
for terminal in terminals:
    if terminal["channel"] is None:
        continue
    levels = (terminal["row"].level, LEVEL[terminal["channel"]])
    terminal["levels"] = (min(levels), max(levels))
    if terminal["channel"] not in RAILS or terminal["net"] == "VSS":
        spans.setdefault(terminal["net"], {}).setdefault(terminal["channel"], []).append(terminal["x"])
spans["TAP"]["top"].append(LADDER_X + devices["xr1"]["w"] / 2)


def kind(net):
    if net in QUIET:
        return "quiet"
    return "noisy" if net in NOISY or net.startswith("xlat/") else "plain"


def quarrel(one, other):
    return {kind(one), kind(other)} == {"quiet", "noisy"} or {one, other} in APART \
        or bool({one, other} & HELD)


# Drop out and ref from the followers onto the middle columns of the latch's input pair, at
# least TWIST_REACH from the axis, where crossing tracks swap over in Metal3
joins = {}
for net in ["out", "ref"]:
    pair = next(item for item in lower.items if net in item["gate_nets"])
    x = pair["x"] + pair["columns"][len(pair["columns"]) // 2].center().x
    joins[net] = [round(min(x, axis - TWIST_REACH) if x < axis else max(x, axis + TWIST_REACH), 3)]

# Drop VSS from the followers on Metal4 just beyond the latch on both sides
reach = max(axis - item["x"] for row in (lower, middle, upper) for item in row.items if item["x"] >= latch_left)
drops = [round(axis - reach - 0.6, 3), round(axis + reach + 0.6, 3)]
spans["VSS"]["top"] += drops


# Join each net that spans channels with Metal3 lines, away from other nets' stubs
# The comparator's nets join left of the latch. A latch net that still needs a join, as other
# device sizes may ask, joins at the mirror image of its mirror's join, and a net that is its
# own mirror joins at both images.
def spacing(one, other):
    return QUARREL_SPACE if quarrel(one, other) else JOIN_PITCH


for net, channels in sorted(spans.items(), key=lambda item: -len(item[1])):
    if net in joins:
        for values in channels.values():
            values.extend(joins[net])
    if len(channels) < 2 or net in joins or net == "VSS":
        continue
    image = mirror_net(net)
    inside = net.startswith("xlat/") or net in ("CLKL", "CLKLB", "T", "TB")
    xs = sorted(x for values in channels.values() for x in values)
    low, high = min(LEVEL[name] for name in channels), max(LEVEL[name] for name in channels)
    crossed = [terminal for terminal in terminals if terminal["net"] != net and terminal["channel"]
               and terminal["levels"][0] < high and low < terminal["levels"][1]]

    # A join grows its net's tracks least above the PMOS row, where VBIAS and the tail nodes run
    def score(x):
        near = [terminal for terminal in crossed if abs(x - terminal["x"]) < JOIN_CLEARANCE]
        growth = sum((max(values + [x]) - min(values + [x]) - max(values) + min(values)) * (3 if name == "top" else 1)
                     for name, values in channels.items())
        return len(near), growth, abs(x - xs[len(xs) // 2])

    def allowed(x):
        places = [(x, net), (round(2 * axis - x, 3), image)] if inside else [(x, net)]
        return (latch_left < x and abs(x - axis) >= max(TWIST_REACH, spacing(net, image) / 2) if inside
                else START < x < inverter_x - JOIN_CLEARANCE) \
            and all(abs(place - spot) >= spacing(mine, other) for place, mine in places
                    for other, spots in joins.items() for spot in spots)

    candidates = [round(xs[0] - 5 + step * 0.05, 3) for step in range(int((xs[-1] - xs[0] + 10) / 0.05) + 1)]
    joins[net] = [min(filter(allowed, candidates), key=score)]
    if inside:
        joins.setdefault(image, []).append(round(2 * axis - joins[net][0], 3))
    for values in channels.values():
        values.extend(joins[net])


# Pack the tracks of a channel from the edge nearest its row
def pack(intervals, twist):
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
    # neighbours as its mirror.
    for interval in intervals:
        if interval[2] in slots:
            continue
        group_ = [interval] + [given[net] for net in [MIRROR.get(interval[2])] if net in given]
        crossing = len(group_) == 2 and group_[0][0] < group_[1][1] + TRACK_SPACE \
            and group_[1][0] < group_[0][1] + TRACK_SPACE
        if crossing and twist and min(right for _, right, _ in group_) > axis + TWIST_REACH:
            (left, inner, first), (outer, right, second) = sorted(group_)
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
        while not all(free(slot + (crossing and index), *member) for index, member in enumerate(group_)):
            slot += 1
        for index, (left, right, net) in enumerate(group_):
            placed.setdefault(slot + (crossing and index), []).append((left, right, net))
            slots[net] = (slot + (crossing and index), left, right, slot + (crossing and index))
    return slots


# Stretch short tracks evenly to the least Metal2 area (M2.d), and keep their ends on the 5 nm grid
def stretch(values):
    return max(TRACK_LENGTH - (max(values) - min(values) + 0.4), 0) / 2


def grid(x, up):
    return (math.ceil if up else math.floor)(round(x / 0.005, 6)) * 0.005


# Try every order of the quiet nets, and of the others where they are few, and keep the fewest
# tracks, then the packing that puts the quiet nets nearest their row in this order
# VIN comes first above the pair, so that its stubs cross no other track.
PRIORITY = ["xcmp/b", "out", "ref", "xcmp/n3", "xcmp/a"]
NEAREST = {"top": ["VIN"]}
tracks, count = {}, {}
for channel in ["bottom", "lower", "latch", "upper", "top"]:
    intervals = [(grid(min(values) - 0.2 - stretch(values), False), grid(max(values) + 0.2 + stretch(values), True),
                  net) for net, channels in spans.items() for name, values in channels.items() if name == channel]
    first = [interval for interval in intervals if interval[2] in NEAREST.get(channel, ())]
    quiet = sorted(interval for interval in intervals if kind(interval[2]) == "quiet")
    rest = sorted((interval for interval in intervals if kind(interval[2]) != "quiet" and interval not in first),
                  key=lambda interval: (interval[2] in HELD, interval))
    orders = list(itertools.permutations(rest)) if len(rest) <= 6 else [rest]
    best = min((pack(first + list(order) + list(others), channel in ("lower", "latch"))
                for order in itertools.permutations(quiet) for others in orders),
               key=lambda slots: (max([max(slot, other) for slot, _, _, other in slots.values()], default=-1),
                                  [slots[net][0] if net in slots else 0 for net in PRIORITY]))
    tracks.update({(channel, net): value for net, value in best.items()})
    count[channel] = 1 + max([max(slot, other) for slot, _, _, other in best.values()], default=-1)

# The outer tracks of neighbouring channels face each other across a narrow gap, so leave an
# empty track between them where they would quarrel
for below, above in [("lower", "upper"), ("lower", "latch")]:
    facing = {channel: [(net, left, right) for (name, net), (slot, left, right, _) in tracks.items()
                        if name == channel and slot == (count[channel] - 1 if channel == "lower" else 0)]
              for channel in (below, above)}
    if any(quarrel(net, other) and left < end and start < right
           for net, left, right in facing[below] for other, start, end in facing[above]):
        count["lower"] += 1
        break
print("slice: tracks per channel " + ", ".join(f"{name} {number}" for name, number in count.items()))

# Stack rails, channels and rows from the bottom edge
# The latch's PMOS row and its VDD rail sit between the lower channel and the followers, whose
# out and ref tracks take the upper channel's tracks nearest the PMOS row.
tallest = {row.level: max(item["height"] for item in row.items) for row in (lower, middle, upper)}
base = {"bottom": EDGE + 0.78 + TRACK_GAP}
lower_top = base["bottom"] + count["bottom"] * TRACK_PITCH + TRACK_GAP + tallest[lower.level]
base["lower"] = lower_top + GATE_REACH + TRACK_GAP
base["latch"] = base["lower"] + count["lower"] * TRACK_PITCH + TRACK_GAP
middle_bottom = base["latch"] + count["latch"] * TRACK_PITCH + TRACK_GAP + GATE_REACH
rail_y = middle_bottom + tallest[middle.level] + RAIL_GAP + RAIL_WIDTH / 2
over_latch = 1 + max([slot for (channel, net), (slot, left, right, _) in tracks.items()
                      if channel == "upper" and right > inverter_x], default=-1)
upper_bottom = max(base["lower"] + (count["lower"] + count["upper"]) * TRACK_PITCH + 2 * TRACK_GAP + GATE_REACH,
                   rail_y + RAIL_WIDTH / 2 + RAIL_GAP + over_latch * TRACK_PITCH + TRACK_GAP + GATE_REACH)
base["upper"] = upper_bottom - GATE_REACH - TRACK_GAP - count["upper"] * TRACK_PITCH
base["top"] = upper_bottom + tallest[upper.level] + TRACK_GAP
base["vdd"] = base["top"] + count["top"] * TRACK_PITCH + TRACK_GAP
height = round(base["vdd"] + 0.6 + EDGE, 2)

# The channels below the PMOS row and below the NMOS row fill from their upper edge
DOWNWARD = {"upper", "bottom", "latch"}


def track_y(channel, net, x=None):
    if channel == "vss":
        return EDGE + 0.39
    if channel == "vdd":
        return base["vdd"] + 0.3
    if channel == "vddlocal":
        return rail_y
    slot = tracks[channel, net][3 if x is not None and x > axis else 0]
    if channel in DOWNWARD:
        slot = count[channel] - 1 - slot
    return base[channel] + TRACK_PITCH / 2 + slot * TRACK_PITCH


def via(cut, x, y, vertical, horizontal):
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(vertical, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box(horizontal, x - 0.145, y - TRACK_WIDTH / 2, x + 0.145, y + TRACK_WIDTH / 2)


def stack(x, y, lowest, highest, pad=0.2):
    """Cuts and square pads from one metal up to another, centred on a point."""
    for layer in STACK[STACK.index(lowest):STACK.index(highest) + 1]:
        size = 0.095 if layer in (VIA1, VIA2, VIA3, VIA4) else pad
        box(layer, x - size, y - size, x + size, y + size)


def gate_contact(item, gate, side, x=None):
    """Poly pad and contact beyond the gate's end on the given side; returns the contact's centre.

    The pad keeps its distance from the whole diffusion, which on fingers narrower than a contact
    widens round the contacts beyond the channel."""
    middle_ = item["x"] + gate.center().x
    x = middle_ if x is None else x
    edge = item["y"] + (item["active"].top if side > 0 else item["active"].bottom)
    contact = edge + 0.33 * side
    pad = max(gate.width(), 0.3) / 2
    ends = sorted([edge + 0.1 * side, contact + 0.15 * side])
    box(GATPOLY, min(x - 0.15, middle_ - pad), ends[0], max(x + 0.15, middle_ + pad), ends[1])
    box(CONT, x - 0.08, contact - 0.08, x + 0.08, contact + 0.08)
    return x, contact


# Place the devices, the NMOS row hanging from its top edge and the PMOS rows standing on their bottom
for row, y in [(lower, lower_top), (middle, middle_bottom), (upper, upper_bottom)]:
    for item in row.items:
        item["y"] = y - item["height"] if row is lower else y
        top.insert(db.DCellInstArray(item["cell"].cell_index(), db.DTrans(db.DVector(item["x"], item["y"]))))

# Cover the latch's PMOS row with one pSD, so that devices of different widths leave no notch (pSD.b)
box(PSD, min(item["x"] for item in middle.items) - 0.18, middle_bottom - 0.3,
    max(item["x"] + item["extent"] for item in middle.items) + 0.18, middle_bottom + tallest[middle.level] + 0.3)

# Draw one n-well over each run of devices on one bulk net, and one over the latch's PMOS row,
# its rail and the followers
wells = {}
for row, bottom in [(middle, middle_bottom), (upper, upper_bottom)]:
    for net, left, right in row.wells:
        well = db.DBox(left - WELL_MARGIN, bottom - WELL_MARGIN, right + WELL_MARGIN,
                       bottom + tallest[row.level] + WELL_MARGIN)
        if row is upper and left > x_well:
            well += db.DBox(left - WELL_MARGIN, middle_bottom, right + WELL_MARGIN, upper_bottom)
        wells.setdefault(net, db.Region()).insert(well.to_itype(layout.dbu))
for net, region in wells.items():
    top.shapes(layout.layer(*NWELL)).insert(region.merged())

# Draw the rails, the substrate tie under VSS and the tracks
tie_strip, _, _ = pcell("ptap1", w=width - START - EDGE, l=0.78)
top.insert(db.DCellInstArray(tie_strip.cell_index(), db.DTrans(db.DVector(START, EDGE))))
box(METAL1, START, EDGE + 0.09, width - EDGE, EDGE + 0.69)
box(METAL1, START, base["vdd"], width - EDGE, base["vdd"] + 0.6)
rail_ends = [x for row in (middle, upper) for item in row.items if item["x"] >= inverter_x
             for x in (item["x"], item["x"] + item["extent"])]
box(METAL1, min(rail_ends), rail_y - RAIL_WIDTH / 2, max(rail_ends), rail_y + RAIL_WIDTH / 2)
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
labels = {}
for terminal in terminals:
    if terminal["channel"] is None:
        x, contact = gate_contact(terminal["item"], terminal["gate"], terminal["side"], terminal["x"])
        box(METAL1, x - 0.13, contact - 0.13 * terminal["side"], x + 0.13, contact + 0.23 * terminal["side"])
        labels[terminal["net"]] = (0, x, contact)
        continue
    item, x, y = terminal["item"], terminal["x"], track_y(terminal["channel"], terminal["net"], terminal["x"])
    if "column" in terminal:
        column = terminal["column"].moved(0, item["y"])
        end = column.bottom + 0.1 if y < column.bottom else column.top - 0.1
    else:
        side = terminal["side"]
        x, contact = gate_contact(item, terminal["gate"], side, terminal["x"])
        end = contact - 0.13 if y > contact else contact + 0.13

        # A gate contact beside its own track leaves too little Metal1 (M1.d), so pad it out
        # away from the device, where no other stub runs close
        if abs(y - contact) < 0.3:
            reach = sorted([contact - 0.13 * side, contact + 0.32 * side, y + 0.15 * side])
            box(METAL1, x - 0.105, reach[0], x + 0.105, reach[-1])
    box(METAL1, x - 0.08, min(end, y), x + 0.08, max(end, y))
    if terminal["channel"] not in RAILS:
        via(VIA1, x, y, METAL1, METAL2)

# Join the columns of each bar net with Metal2 across the row, at the middle of its shortest column
for net, members in bars.items():
    column_boxes = [member["column"].moved(member["item"]["x"], member["item"]["y"]) for member in members]
    y = max(column.center().y for column in column_boxes) if members[0]["row"] is lower \
        else min(column.center().y for column in column_boxes)
    for column in column_boxes:
        via(VIA1, column.center().x, y, METAL1, METAL2)
    box(METAL2, min(column.center().x for column in column_boxes) - 0.145, y - TRACK_WIDTH / 2,
        max(column.center().x for column in column_boxes) + 0.145, y + TRACK_WIDTH / 2)

# Widen the columns of narrow devices that carry no stub, which would break the least Metal1
# area (M1.d)
for terminal in bare:
    if "column" in terminal and terminal["item"]["height"] < 0.6:
        column = terminal["column"].moved(terminal["item"]["x"], terminal["item"]["y"])
        box(METAL1, column.center().x - 0.15, column.bottom, column.center().x + 0.15, column.top)

# Link neighbouring columns over the height they share
for row, one, other in links:
    shared_ = min(one.height(), other.height())
    low = middle_bottom if row is middle else lower_top - shared_
    box(METAL1, one.center().x, low, other.center().x, low + shared_)

# Join the stacks across the channel
for net, lowers, uppers in bridges:
    tops = [(item["x"] + gate.center().x, gate.width()) for item in uppers + lowers
            for gate, name in zip(item["gates"], item["gate_nets"]) if name == net]
    box(GATPOLY, min(x - width_ / 2 for x, width_ in tops), middle_bottom - 0.3,
        max(x + width_ / 2 for x, width_ in tops), middle_bottom - 0.1)
    for item in lowers:
        for gate, name in zip(item["gates"], item["gate_nets"]):
            if name == net:
                x = item["x"] + gate.center().x
                box(GATPOLY, x - gate.width() / 2, lower_top + 0.1, x + gate.width() / 2, middle_bottom - 0.2)
for lower_item, upper_item, index in straps:
    x = lower_item["x"] + lower_item["columns"][index].center().x
    box(METAL1, x - 0.08, lower_top - 0.1, x + 0.08, middle_bottom + 0.1)

# Tie each dummy gate to the outer column beside it, a short one by a contact over that column
# for the same M1.b reason as the short gates above
for row in (lower, upper):
    for item in row.items:
        for index, net in enumerate(item["gate_nets"]):
            if net is None:
                column = item["columns"][index if index == 0 else index + 1]
                outer = item["x"] + column.center().x
                x, contact = gate_contact(item, item["gates"][index], item["gate_sides"][index],
                                          outer if item["length"] < 0.3 else None)
                end = item["y"] + (column.top if contact > item["y"] + column.top else column.bottom)
                box(METAL1, min(x, outer) - 0.08, contact - 0.13, max(x, outer) + 0.08, contact + 0.13)
                box(METAL1, outer - 0.08, min(end, contact), outer + 0.08, max(end, contact))

# Run each join up through its channels, and the VSS drops from the top channel to the rail
for net, spots in joins.items():
    levels = [channel for channel in CHANNELS if channel in spans[net]]
    for x in spots:
        ys = [track_y(channel, net, x) for channel in levels]
        box(METAL3, x - 0.11, min(ys) - 0.15, x + 0.11, max(ys) + 0.15)
        for channel, y in zip(levels, ys):
            via(VIA2, x, y, METAL3, METAL2)
for x in drops:
    stack(x, track_y("top", "VSS"), VIA2, METAL4)
    stack(x, track_y("vss", "VSS"), METAL1, METAL4)
    box(METAL4, x - 0.2, track_y("vss", "VSS"), x + 0.2, track_y("top", "VSS"))

# Close the substrate tie ring round the loads: a tie on each side, and a bar of P+ above the
# gate contacts that the stubs cross in Metal1, so it carries no contacts of its own
bar = lower_top + 0.6
for x in ring:
    box(ACTIV, x, EDGE, x + RING_WIDTH, bar + 0.3)
    box(PSD, x - 0.03, EDGE, x + RING_WIDTH + 0.03, bar + 0.33)
    box(METAL1, x + 0.09, EDGE + 0.09, x + RING_WIDTH - 0.09, bar + 0.21)
    for index in range(int((bar - 1.4) / 0.36) + 1):
        y = 1.4 + index * 0.36
        box(CONT, x + RING_WIDTH / 2 - 0.08, y - 0.08, x + RING_WIDTH / 2 + 0.08, y + 0.08)
box(ACTIV, ring[0], bar, ring[1] + RING_WIDTH, bar + 0.3)
box(PSD, ring[0] - 0.03, bar - 0.03, ring[1] + RING_WIDTH + 0.03, bar + 0.33)

# Contact the bar over the loads' VSS columns, whose stubs run down, so that no part of it lies
# more than 6 um from a contact (LU.d1)
loads = next(item for item in lower.items if "xcmp/a" in item["gate_nets"])
for column, net in list(zip(loads["columns"], loads["column_nets"]))[1:-1]:
    if net == "VSS":
        x = loads["x"] + column.center().x
        box(CONT, x - 0.08, bar + 0.07, x + 0.08, bar + 0.23)
        box(METAL1, x - 0.18, bar + 0.02, x + 0.18, bar + 0.28)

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

# Lay the tap's MIM cap over the slice, its VSS plate on Metal5 under the TAP plate on TopMetal1
# The Metal5 plate shields the slice's wiring from the TAP plate. It reaches both edges, so the
# plates of neighbouring slices merge, and it meets the VSS rail through via stacks.
cap = next(device for device in devices.values() if device["model"] == "cap_cmim")
assert cap["l"] + 1.2 <= height, f"a cmim {cap['l']:g} um tall does not fit a slice {height:g} um tall"
mim, _, _ = pcell("cmim", w=cap["w"], l=cap["l"])
top.insert(db.DCellInstArray(mim.cell_index(), db.DTrans(db.DVector(CAP_X, (height - cap["l"]) / 2))))
box(METAL5, CAP_X - 0.6, 0, CAP_X + cap["w"] + 0.6, height)
for index in range(5):
    stack(CAP_X + 3.0 + index * (cap["w"] - 4.0) / 4, track_y("vss", "VSS"), METAL1, METAL5)

# Bring TAP up from the ladder's strap to the top plate through a Metal5 island
tap_x, tap_y = LADDER_X + resistor["w"] / 2 - 0.4, height / 2
stack(tap_x, tap_y, METAL2, METAL5)
box(METAL5, tap_x - 0.5, tap_y - 0.5, tap_x + 0.5, tap_y + 0.5)
box(TOPVIA1, tap_x - 0.21, tap_y - 0.21, tap_x + 0.21, tap_y + 0.21)
box(TOPMETAL1, tap_x - 0.82, (height - cap["l"]) / 2 + 0.33, CAP_X + 1.0, (height + cap["l"]) / 2 - 0.33)

# Label the ports and the probed nets on their metal
texts = layout.layer(*LABEL[METAL1]), layout.layer(*LABEL[METAL2])
for net in subckts["slice"]["ports"] + PROBES:
    place = {"VDD": (0, START + 0.5, base["vdd"] + 0.3), "VSS": (0, START + 0.5, EDGE + 0.39),
             "TAPLO": (1, LADDER_X + 2, 0.5), "TAP": (1, LADDER_X + 2, height - 0.5)}.get(net)
    place = place or labels.get(net)
    if place is None:
        channel = next(name for name in CHANNELS if (name, net) in tracks)
        place = (1, tracks[channel, net][1] + 0.2, track_y(channel, net, tracks[channel, net][1] + 0.2))
    top.shapes(texts[place[0]]).insert(db.DText(net, db.DTrans(db.DVector(place[1], place[2]))))

# Report the drawn n-wells, whose junction to the substrate neither the schematic nor the extraction holds
for net, region in sorted(wells.items()):
    for polygon in region.merged().each():
        area, perimeter = polygon.area() * layout.dbu ** 2, polygon.perimeter() * layout.dbu
        print(f"slice: n-well on {net} {area:.1f} um2, perimeter {perimeter:.1f} um")

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"slice: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um written to {GDS}")
