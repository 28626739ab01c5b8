# Mysbend core layout

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import HEAD, Drawing, mim, mos_array, snap  # noqa: E402

OUTPUT = "build/layout/mysbend_core.gds"
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds")
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# Resistor groups: start net, end net, segments, body length (um)
RESISTORS = {
    "ra": ("tap", "A", 14, 22.85),
    "rap": ("tap", "B", 14, 22.85),
    "r1": ("B", "E2", 2, 22.1),
    "rnla": ("A", "E3", 6, 20.95),
    "rnlb": ("B", "E3", 6, 20.95),
    "rb": ("base", "VSS", 2, 15.5),
    "r7": ("VO", "tap", 1, 23.67),
    "r8": ("tap", "VSS", 28, 45.6),
    "rf": ("VO", "VREF", 10, 43.0),
}

# PNP units: role and emitter net, bottom row first
PNP_UNITS = [
    [("dummy", "VSS")] * 7,
    [("dummy", "VSS")] * 2 + [("q2", "E2"), ("q2", "E2"), ("q2", "E2")] + [("dummy", "VSS")] * 2,
    [("dummy", "VSS"), ("q3", "E3"), ("q2", "E2"), ("q1", "A"), ("q2", "E2"), ("q3", "E3"), ("dummy", "VSS")],
    [("dummy", "VSS")] * 2 + [("q2", "E2"), ("q2", "E2"), ("q2", "E2")] + [("dummy", "VSS")] * 2,
    [("dummy", "VSS")] * 7,
]
BASE_EXIT = (4, 3)

# Input pair rows: gate nets, then source and drain nets, bottom row first
PAIR_ROWS = [
    ("TAIL B A A TAIL", "TAIL DN TAIL DP TAIL TAIL"),
    ("TAIL A B B TAIL", "TAIL DP TAIL DN TAIL TAIL"),
    ("TAIL B B A TAIL", "TAIL TAIL DN TAIL DP TAIL"),
    ("TAIL A A B TAIL", "TAIL TAIL DP TAIL DN TAIL"),
]

BUS_LABELS = ["tap", "A", "B", "E2", "base"]

# Met2 buses in the channel between the resistor rows, top first, and the pair's met3 risers
BUS_ORDER = ["E3", "A", "E2", "B", "base", "VO", "VSS", "tap", "VREF"]
RISER_ORDER = ["A", "TAIL", "B", "DP", "DN"]

MIM_SIZE = 100.0
COLUMN_X = 103.28
RES_WIDTH = 1.41
RES_PITCH = 1.91
PNP_PITCH = 6.44
STRAP_OFFSET = 0.5
PAIR_PITCH = 23.3

# Port pads along the top edge, clear of the MIM plate, and the jog that spreads the pair's risers
PAD_Y = 101.0
JOG_Y = 98.0
PAD_OFFSET = {"TAIL": -4.0, "DP": 0.0, "DN": 4.0}

d = Drawing("mysbend_core")
bus_taps = {net: [] for net in BUS_ORDER}
BUS_Y = {}
RISER_X = {}


def riser(net, x, y_from):
    """Met3 from a via2 at y_from up or down to the net's bus."""
    d.via2(x, y_from)
    d.via2(x, BUS_Y[net])
    d.vwire("met3", x, y_from, BUS_Y[net], 0.4)
    bus_taps[net].append(x)


# Resistor segments

def chain(group, reverse=False):
    """Segments of one group in placement order, as (length, near net, far net)."""
    start, end, count, length = RESISTORS[group]
    nets = [start] + [f"{group}_{k}" for k in range(1, count)] + [end]
    if reverse:
        nets.reverse()
    segments = []
    for k in range(count):
        near, far = (nets[k], nets[k + 1]) if k % 2 == 0 else (nets[k + 1], nets[k])
        segments.append((length, near, far))
    return segments


def interleave(first, second):
    """ABBA order of two equal groups, so that they share one centroid."""
    a, b = chain(first), chain(second)
    order = []
    for k in range(0, len(a), 2):
        order += [a[k], b[k], b[k + 1], a[k + 1]]
    return order


def dummy(group):
    """A segment as long as the group's, both ends on VSS."""
    return (RESISTORS[group][3], "VSS", "VSS")


def resistor_row(segments, x0, y_near, direction):
    """Vertical segments side by side; the near ends face the bus channel."""

    def y(local):
        return y_near + direction * local

    def head(position, far):
        length = segments[position][0]
        return (length, length + HEAD) if far else (-HEAD, 0.0)

    def centre(position):
        return x0 + position * RES_PITCH + RES_WIDTH / 2

    for position, (length, near, far) in enumerate(segments):
        left = x0 + position * RES_PITCH
        d.box("poly", left, y(-HEAD), left + RES_WIDTH, y(length + HEAD))
        d.box("polyres", left, y(0), left + RES_WIDTH, y(length))
        for is_far in (False, True):
            start, stop = head(position, is_far)
            d.box("li", left, y(start - 0.08 * is_far), left + RES_WIDTH, y(stop + 0.08 * (not is_far)))
            slot = (start, stop - 0.08) if is_far else (start + 0.08, stop)
            for offset in (0.255, 0.965):
                d.box("licon", left + offset, y(slot[0]), left + offset + 0.19, y(slot[1]))
        if near == far == "VSS":
            d.mcon(centre(position), y(-HEAD / 2))
            d.mcon(centre(position), y(length + HEAD / 2))
            d.vwire("met1", centre(position), y(-HEAD / 2), y(length + HEAD / 2), 0.3)

    # Join equal nets at each end: li1 between neighbours, met1 over the heads in between
    for is_far in (False, True):
        nets = {}
        for position, (_, near, far) in enumerate(segments):
            nets.setdefault(far if is_far else near, []).append(position)
        for net, positions in nets.items():
            start, stop = head(positions[0], is_far)
            middle = y((start + stop) / 2)
            runs = [[positions[0]]]
            for position in positions[1:]:
                if position == runs[-1][-1] + 1:
                    runs[-1].append(position)
                else:
                    runs.append([position])
            for run in runs:
                if len(run) > 1:
                    d.box("li", x0 + run[0] * RES_PITCH, y(start), x0 + run[-1] * RES_PITCH + RES_WIDTH, y(stop))
            if net in BUS_Y:
                for run in runs:
                    if not is_far:
                        d.mcon(centre(run[0]), middle)
                        d.vwire("met1", centre(run[0]), middle, BUS_Y[net], 0.3)
                        d.via1(centre(run[0]), BUS_Y[net])
                        bus_taps[net].append(centre(run[0]))
                    elif not any(segments[position][1] == segments[position][2] for position in run):
                        # A far end with no dummy beside it gets a strap of its own, drawn off the
                        # segment's centre line to clear the near head's contact and wire
                        assert segments[run[0]][1] in BUS_Y, net
                        x = centre(run[0]) + STRAP_OFFSET
                        d.mcon(x, middle)
                        d.vwire("met1", x, middle, BUS_Y[net], 0.3)
                        d.via1(x, BUS_Y[net])
                        bus_taps[net].append(x)
            else:
                for before, after in zip(runs, runs[1:]):
                    d.mcon(centre(before[-1]), middle)
                    d.mcon(centre(after[0]), middle)
                    d.hwire("met1", middle, centre(before[-1]) - 0.145, centre(after[0]) + 0.145, 0.29)

    # Implants as one box over the row
    far_end = max(length for length, _, _ in segments) + HEAD
    x1, x2 = x0, x0 + (len(segments) - 1) * RES_PITCH + RES_WIDTH
    for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        d.box(layer, x1 - margin, y(-HEAD - margin), x2 + margin, y(far_end + margin))


# PNP array

def pnp_array(x0, y0):
    kit = db.Layout()
    kit.read(KIT_GDS)
    unit = d.layout.create_cell(PNP_CELL)
    unit.copy_tree(kit.cell(PNP_CELL))

    def at(i, j, x, y):
        return x0 + i * PNP_PITCH + x, y0 + j * PNP_PITCH + y

    active = set()
    for j, row in enumerate(PNP_UNITS):
        for i, (role, emitter) in enumerate(row):
            d.top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(*at(i, j, 0, 0))))
            for x, y in ((3.35, 1.125), (3.35, 5.575), (1.125, 3.35), (5.575, 3.35)):
                d.square("mcon", *at(i, j, x, y), 0.17)
            if role == "dummy":
                # Emitter, base and collector all join the met1 plate
                d.box("met1", *at(i, j, 0.945, 0.945), *at(i, j, 5.755, 5.755))
                d.mcon(*at(i, j, 2.485, 0.375))
                d.box("met1", *at(i, j, 2.34, 0.23), *at(i, j, 2.63, 1.0))
                continue
            active.add((i, j))
            for x1, y1, x2, y2 in ((0.945, 0.945, 5.755, 1.305), (0.945, 5.395, 5.755, 5.755),
                                   (0.945, 0.945, 1.305, 5.755), (5.395, 0.945, 5.755, 5.755)):
                d.box("met1", *at(i, j, x1, y1), *at(i, j, x2, y2))
            d.via1(*at(i, j, 3.35, 3.35))
            if emitter == "E2":
                # Spoke down to the comb tooth of this row
                d.vwire("met2", at(i, j, 3.35, 0)[0], at(i, j, 0, 1.45)[1], at(i, j, 0, 3.51)[1], 0.32)
            else:
                riser(emitter, *at(i, j, 3.35, 3.35))

    # Base straps between neighbouring active units
    for i, j in active:
        if (i + 1, j) in active:
            d.box("met1", *at(i, j, 5.395, 3.0), *at(i, j, PNP_PITCH + 1.305, 3.7))
        if (i, j + 1) in active:
            d.box("met1", *at(i, j, 3.0, 5.395), *at(i, j, 3.7, PNP_PITCH + 1.305))

    # E2 comb: a spine in the first E2 column and a tooth through each row that holds E2 units
    columns = [i for row in PNP_UNITS for i, (_, net) in enumerate(row) if net == "E2"]
    spine_x = at(min(columns), 0, 1.6, 0)[0]
    rows = sorted({j for j, row in enumerate(PNP_UNITS) for _, net in row if net == "E2"})
    for j in rows:
        ends = [at(i, j, 3.35, 0)[0] for i, (_, net) in enumerate(PNP_UNITS[j]) if net == "E2"]
        d.hwire("met2", at(0, j, 0, 1.6)[1], spine_x - 0.16, max(ends) + 0.16, 0.32)
    top_row = len(PNP_UNITS) - 1
    spine_top = at(0, top_row, 0, 3.35)[1]
    d.vwire("met2", spine_x, at(0, rows[0], 0, 1.45)[1], spine_top, 0.32)
    riser("E2", spine_x, spine_top)

    # Base and VSS exits
    d.via1(*at(*BASE_EXIT, 3.35, 5.575))
    riser("base", *at(*BASE_EXIT, 3.35, 5.575))
    d.via1(*at(0, top_row, 3.35, 3.35))
    riser("VSS", *at(0, top_row, 3.35, 3.35))


# Input pair

def input_pair(x0, y0):
    line_y = {"DN": 1.25, "DP": 2.25, "B": 16.85, "TAIL": 17.85, "A": 18.85}
    lines = {net: [] for net in line_y}
    pair = mos_array(d, x0, y0, "p", 20.0, 20.0, PAIR_ROWS, side=0.8, below=0.8, above=1.0)
    right = pair.ring[2] - 1.3

    for row in pair.rows:
        for net, offset in line_y.items():
            d.hwire("met2", row.base + offset, RISER_X[net] - 0.25, right, 0.5)
            lines[net].append(row.base + offset)

        # Gates down to their lines, sources and drains onto theirs
        for x, net in row.gates:
            for offset in (-5.0, 0.0, 5.0):
                d.via1(x + offset, row.base + line_y[net])
                d.vwire("met1", x + offset, row.base + line_y[net], row.top + 0.9, 0.32)
        for r, (x, net) in enumerate(row.columns):
            d.via1(x, row.base + line_y[net])
            if r in (0, len(row.columns) - 1):
                # Outer columns also join the tap strips above and below
                d.vwire("met1", x, row.base - 1.05, row.top + 2.25, 0.29)

    # Risers out to the left, and those of the ports on up to their pads
    for net, ys in lines.items():
        for y in ys:
            d.via2(RISER_X[net], y)
        if net in BUS_Y:
            ys = ys + [BUS_Y[net]]
            d.vwire("met3", RISER_X[net], min(ys) - 0.2, max(ys) + 0.2, 0.5)
            d.via2(RISER_X[net], BUS_Y[net])
            bus_taps[net].append(RISER_X[net])
        else:
            x = RISER_X[net] + PAD_OFFSET[net]
            d.vwire("met3", RISER_X[net], min(ys) - 0.2, JOG_Y + 0.25, 0.5)
            d.hwire("met3", JOG_Y, min(x, RISER_X[net]) - 0.25, max(x, RISER_X[net]) + 0.25, 0.5)
            d.vwire("met3", x, JOG_Y - 0.25, PAD_Y, 0.5)
            d.pad(net, x, PAD_Y)


def bus_pad(net, x, width=2.0):
    """Port pad joined to its channel bus by a met3 riser over the upper resistor row."""
    wire = 1.0 if width > 2.0 else 0.5
    for offset in ((-0.2, 0.2) if width > 2.0 else (0.0,)):
        d.via2(x + offset, BUS_Y[net])
    d.vwire("met3", x, BUS_Y[net] - 0.2, PAD_Y, wire)
    bus_taps[net].append(x)
    d.pad(net, x, PAD_Y, width)


# Filter capacitor

def filter_capacitor(x0, y0, size):
    _, (_, plate_y1, plate_x2, _) = mim(d, x0, y0, size, size)

    # Bottom plate to VSS, top plate to VREF, both at the channel
    d.hwire("met3", BUS_Y["VSS"], x0 + size + 0.18, COLUMN_X - 1.3, 0.5)
    d.via2(COLUMN_X - 1.5, BUS_Y["VSS"])
    bus_taps["VSS"].append(COLUMN_X - 1.5)
    d.hwire("met4", BUS_Y["VREF"], plate_x2 - 0.065, COLUMN_X - 0.3, 0.5)
    d.via3(COLUMN_X - 0.5, BUS_Y["VREF"])
    d.via2(COLUMN_X - 0.5, BUS_Y["VREF"])
    bus_taps["VREF"].append(COLUMN_X - 0.5)


upper = [dummy("ra")] + interleave("rap", "ra") + chain("r1") + interleave("rnla", "rnlb") + chain("rb") + [dummy("rb")]
lower = [dummy("rf")] + chain("rf", reverse=True) + chain("r7") + chain("r8") + [dummy("r7")]

# Place the rows round the channel, the PNP array below its right end, the pair beyond
lower_near = 2.74 + HEAD + max(length for length, _, _ in lower)
for k, net in enumerate(reversed(BUS_ORDER)):
    BUS_Y[net] = lower_near + HEAD + 1.5 + k
upper_near = BUS_Y[BUS_ORDER[0]] + 3.0 + HEAD
pnp_origin = (snap(COLUMN_X + max(len(upper), len(lower)) * RES_PITCH + 2.23), BUS_Y["VREF"] - 34.0)
for k, net in enumerate(RISER_ORDER):
    RISER_X[net] = pnp_origin[0] + len(PNP_UNITS[0]) * PNP_PITCH + 2.55 + k
pair_origin = (RISER_X["A"] + 6.88, BUS_Y["B"] - 2 * PAIR_PITCH - 9.4)

print("drawing resistor rows")
resistor_row(upper, COLUMN_X, upper_near, +1)
resistor_row(lower, COLUMN_X, lower_near, -1)

print("drawing PNP array")
pnp_array(*pnp_origin)

print("drawing input pair")
input_pair(*pair_origin)

print("drawing filter capacitor")
filter_capacitor(0.0, 0.0, MIM_SIZE)

print("drawing port pads")
for k, net in enumerate(("VREF", "VO", "E3")):
    bus_pad(net, COLUMN_X + (2 + 3 * k) * RES_PITCH + 1.66)
bus_pad("VSS", COLUMN_X + 12 * RES_PITCH + 1.66, 6.0)

# Channel buses and port labels
for net, xs in bus_taps.items():
    d.hwire("met2", BUS_Y[net], min(xs) - 0.3, max(xs) + 0.3, 0.5)
for net in BUS_LABELS:
    d.label("met2", net, min(bus_taps[net]), BUS_Y[net])

d.write(OUTPUT)
