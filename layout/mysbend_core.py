# Mysbend core layout

import os

import klayout.db as db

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

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20),
}
LABELS = {"met2": (69, 5), "met3": (70, 5)}
BUS_LABELS = ["VO", "VSS", "VREF", "E3", "tap", "A", "B", "E2", "base"]

# Met2 buses in the channel between the resistor rows, top first, and the pair's met3 risers
BUS_ORDER = ["E3", "A", "E2", "B", "base", "VO", "VSS", "tap", "VREF"]
RISER_ORDER = ["A", "TAIL", "B", "DP", "DN"]

MIM_SIZE = 100.0
COLUMN_X = 103.28
RES_WIDTH = 1.41
RES_PITCH = 1.91
HEAD = 2.08
PNP_PITCH = 6.44
STRAP_OFFSET = 0.5
PAIR_PITCH = 23.3

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("mysbend_core")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
drawn = set()
bus_taps = {net: [] for net in BUS_ORDER}
BUS_Y = {}
RISER_X = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    # Skip exact repeats, such as a dummy's contact that is also its run's
    if (layer, x1, y1, x2, y2) not in drawn:
        drawn.add((layer, x1, y1, x2, y2))
        top.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, snap(x), snap(y)))


def cuts(layer, x1, y1, x2, y2, size, pitch):
    """Centred array of square cuts inside a box."""
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            box(layer, x, y, x + size, y + size)


def mcon(x, y):
    square("mcon", x, y, 0.17)
    square("met1", x, y, 0.29)


def via1(x, y):
    square("via1", x, y, 0.15)
    square("met1", x, y, 0.32)
    square("met2", x, y, 0.32)


def via2(x, y):
    square("via2", x, y, 0.2)
    square("met2", x, y, 0.37)
    square("met3", x, y, 0.4)


def via3(x, y):
    square("via3", x, y, 0.2)
    square("met3", x, y, 0.5)
    square("met4", x, y, 0.4)


def vwire(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def hwire(layer, y, x1, x2, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def riser(net, x, y_from):
    """Met3 from a via2 at y_from up or down to the net's bus."""
    via2(x, y_from)
    via2(x, BUS_Y[net])
    vwire("met3", x, y_from, BUS_Y[net], 0.4)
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
        box("poly", left, y(-HEAD), left + RES_WIDTH, y(length + HEAD))
        box("polyres", left, y(0), left + RES_WIDTH, y(length))
        for is_far in (False, True):
            start, stop = head(position, is_far)
            box("li", left, y(start - 0.08 * is_far), left + RES_WIDTH, y(stop + 0.08 * (not is_far)))
            slot = (start, stop - 0.08) if is_far else (start + 0.08, stop)
            for offset in (0.255, 0.965):
                box("licon", left + offset, y(slot[0]), left + offset + 0.19, y(slot[1]))
        if near == far == "VSS":
            mcon(centre(position), y(-HEAD / 2))
            mcon(centre(position), y(length + HEAD / 2))
            vwire("met1", centre(position), y(-HEAD / 2), y(length + HEAD / 2), 0.3)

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
                    box("li", x0 + run[0] * RES_PITCH, y(start), x0 + run[-1] * RES_PITCH + RES_WIDTH, y(stop))
            if net in BUS_Y:
                for run in runs:
                    if not is_far:
                        mcon(centre(run[0]), middle)
                        vwire("met1", centre(run[0]), middle, BUS_Y[net], 0.3)
                        via1(centre(run[0]), BUS_Y[net])
                        bus_taps[net].append(centre(run[0]))
                    elif not any(segments[position][1] == segments[position][2] for position in run):
                        # A far end with no dummy beside it gets a strap of its own, drawn off the
                        # segment's centre line to clear the near head's contact and wire
                        assert segments[run[0]][1] in BUS_Y, net
                        x = centre(run[0]) + STRAP_OFFSET
                        mcon(x, middle)
                        vwire("met1", x, middle, BUS_Y[net], 0.3)
                        via1(x, BUS_Y[net])
                        bus_taps[net].append(x)
            else:
                for before, after in zip(runs, runs[1:]):
                    mcon(centre(before[-1]), middle)
                    mcon(centre(after[0]), middle)
                    hwire("met1", middle, centre(before[-1]) - 0.145, centre(after[0]) + 0.145, 0.29)

    # Implants as one box over the row
    far_end = max(length for length, _, _ in segments) + HEAD
    x1, x2 = x0, x0 + (len(segments) - 1) * RES_PITCH + RES_WIDTH
    for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        box(layer, x1 - margin, y(-HEAD - margin), x2 + margin, y(far_end + margin))


# PNP array

def pnp_array(x0, y0):
    kit = db.Layout()
    kit.read(KIT_GDS)
    unit = layout.create_cell(PNP_CELL)
    unit.copy_tree(kit.cell(PNP_CELL))

    def at(i, j, x, y):
        return x0 + i * PNP_PITCH + x, y0 + j * PNP_PITCH + y

    active = set()
    for j, row in enumerate(PNP_UNITS):
        for i, (role, emitter) in enumerate(row):
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(*at(i, j, 0, 0))))
            for x, y in ((3.35, 1.125), (3.35, 5.575), (1.125, 3.35), (5.575, 3.35)):
                square("mcon", *at(i, j, x, y), 0.17)
            if role == "dummy":
                # Emitter, base and collector all join the met1 plate
                box("met1", *at(i, j, 0.945, 0.945), *at(i, j, 5.755, 5.755))
                mcon(*at(i, j, 2.485, 0.375))
                box("met1", *at(i, j, 2.34, 0.23), *at(i, j, 2.63, 1.0))
                continue
            active.add((i, j))
            for x1, y1, x2, y2 in ((0.945, 0.945, 5.755, 1.305), (0.945, 5.395, 5.755, 5.755),
                                   (0.945, 0.945, 1.305, 5.755), (5.395, 0.945, 5.755, 5.755)):
                box("met1", *at(i, j, x1, y1), *at(i, j, x2, y2))
            via1(*at(i, j, 3.35, 3.35))
            if emitter == "E2":
                # Spoke down to the comb tooth of this row
                vwire("met2", at(i, j, 3.35, 0)[0], at(i, j, 0, 1.45)[1], at(i, j, 0, 3.51)[1], 0.32)
            else:
                riser(emitter, *at(i, j, 3.35, 3.35))

    # Base straps between neighbouring active units
    for i, j in active:
        if (i + 1, j) in active:
            box("met1", *at(i, j, 5.395, 3.0), *at(i, j, PNP_PITCH + 1.305, 3.7))
        if (i, j + 1) in active:
            box("met1", *at(i, j, 3.0, 5.395), *at(i, j, 3.7, PNP_PITCH + 1.305))

    # E2 comb: a spine in the first E2 column and a tooth through each row that holds E2 units
    columns = [i for row in PNP_UNITS for i, (_, net) in enumerate(row) if net == "E2"]
    spine_x = at(min(columns), 0, 1.6, 0)[0]
    rows = sorted({j for j, row in enumerate(PNP_UNITS) for _, net in row if net == "E2"})
    for j in rows:
        ends = [at(i, j, 3.35, 0)[0] for i, (_, net) in enumerate(PNP_UNITS[j]) if net == "E2"]
        hwire("met2", at(0, j, 0, 1.6)[1], spine_x - 0.16, max(ends) + 0.16, 0.32)
    top_row = len(PNP_UNITS) - 1
    spine_top = at(0, top_row, 0, 3.35)[1]
    vwire("met2", spine_x, at(0, rows[0], 0, 1.45)[1], spine_top, 0.32)
    riser("E2", spine_x, spine_top)

    # Base and VSS exits
    via1(*at(*BASE_EXIT, 3.35, 5.575))
    riser("base", *at(*BASE_EXIT, 3.35, 5.575))
    via1(*at(0, top_row, 3.35, 3.35))
    riser("VSS", *at(0, top_row, 3.35, 3.35))


# Input pair

def input_pair(x0, y0):
    length, width, end, middle, pitch = 20.0, 20.0, 0.5, 0.8, PAIR_PITCH
    row_width = 2 * end + 5 * length + 4 * middle
    line_y = {"DN": 1.25, "DP": 2.25, "B": 16.85, "TAIL": 17.85, "A": 18.85}
    lines = {net: [] for net in line_y}
    ring = (x0 - 1.3, y0 - 1.3, x0 + row_width + 1.3, y0 + len(PAIR_ROWS) * pitch - 0.8)

    for k, (gates, regions) in enumerate(PAIR_ROWS):
        base = y0 + k * pitch
        box("diff", x0, base, x0 + row_width, base + width)
        box("psdm", x0 - 0.4, base - 0.4, x0 + row_width + 0.4, base + 21.5)
        box("npc", x0, base + 20.565, x0 + row_width, base + 20.935)
        for net, offset in line_y.items():
            hwire("met2", base + offset, RISER_X[net] - 0.25, x0 + row_width, 0.5)
            lines[net].append(base + offset)

        # Gates with their contact bars above the diffusion
        for g, net in enumerate(gates.split()):
            left = x0 + end + g * (length + middle)
            box("poly", left, base - 0.13, left + length, base + 21.0)
            cuts("licon", left + 0.1, base + 20.665, left + length - 0.1, base + 20.835, 0.17, 0.34)
            box("li", left + 0.1, base + 20.585, left + length - 0.1, base + 20.915)
            cuts("mcon", left + 0.3, base + 20.665, left + length - 0.3, base + 20.835, 0.17, 0.36)
            box("met1", left + 0.2, base + 20.6, left + length - 0.2, base + 20.9)
            for offset in (5.0, 10.0, 15.0):
                via1(left + offset, base + line_y[net])
                vwire("met1", left + offset, base + line_y[net], base + 20.9, 0.32)

        # Source and drain columns
        for r, net in enumerate(regions.split()):
            if r == 0:
                left, right = x0, x0 + end
            elif r == 5:
                left, right = x0 + row_width - end, x0 + row_width
            else:
                left = x0 + end + r * length + (r - 1) * middle
                right = left + middle
            x = (left + right) / 2
            cuts("licon", x - 0.085, base + 0.1, x + 0.085, base + width - 0.1, 0.17, 0.34)
            box("li", x - 0.165, base + 0.02, x + 0.165, base + width - 0.02)
            cuts("mcon", x - 0.085, base + 0.15, x + 0.085, base + width - 0.15, 0.17, 0.36)
            vwire("met1", x, base + 0.05, base + width - 0.05, 0.29)
            via1(x, base + line_y[net])
            if r in (0, 5):
                # Outer columns also join the tap strips above and below
                vwire("met1", x, base - 1.05, base + 22.25, 0.29)

    # n-tap ring with a strip between rows, so every diffusion is near a tap contact
    x1, y1, x2, y2 = ring
    strips = [(x1, y0 + k * pitch - 1.3, x2, y0 + k * pitch - 0.8) for k in range(len(PAIR_ROWS) + 1)]
    sides = [(x1, y1, x1 + 0.5, y2), (x2 - 0.5, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in strips + sides:
        box("tap", sx1, sy1, sx2, sy2)
        box("li", sx1, sy1, sx2, sy2)
        box("met1", sx1, sy1, sx2, sy2)
    for sx1, sy1, sx2, sy2 in strips:
        cuts("licon", x1 + 0.7, sy1 + 0.165, x2 - 0.7, sy2 - 0.165, 0.17, 0.6)
        cuts("mcon", x1 + 0.7, sy1 + 0.165, x2 - 0.7, sy2 - 0.165, 0.17, 1.2)
    for sx1, sy1, sx2, sy2 in sides:
        cuts("licon", sx1 + 0.165, y1 + 0.165, sx2 - 0.165, y2 - 0.165, 0.17, 0.6)
    implant = db.Region(db.Box(*[round(v * 1000) for v in (x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)]))
    implant -= db.Region(top.shapes(index["psdm"])) & implant
    top.shapes(index["nsdm"]).insert(implant)
    box("nwell", x1 - 0.33, y1 - 0.33, x2 + 0.33, y2 + 0.33)
    box("hvi", x1 - 0.33, y1 - 0.33, x2 + 0.33, y2 + 0.33)

    # Risers out to the left
    for net, ys in lines.items():
        for y in ys:
            via2(RISER_X[net], y)
        ys = ys + ([BUS_Y[net]] if net in BUS_Y else [])
        vwire("met3", RISER_X[net], min(ys) - 0.2, max(ys) + 0.2, 0.5)
        if net in BUS_Y:
            via2(RISER_X[net], BUS_Y[net])
            bus_taps[net].append(RISER_X[net])
        else:
            label("met3", net, RISER_X[net], max(ys))


# Filter capacitor

def mim(x0, y0, size):
    box("met3", x0, y0, x0 + size + 0.28, y0 + size + 0.28)
    box("capm", x0 + 0.14, y0 + 0.14, x0 + size + 0.14, y0 + size + 0.14)
    cuts("via3", x0 + 0.28, y0 + 0.28, x0 + size, y0 + size, 0.2, 1.0)
    box("met4", x0 + 0.215, y0 + 0.215, x0 + size + 0.065, y0 + size + 0.065)

    # Bottom plate to VSS, top plate to VREF, both at the channel
    right = x0 + size + 0.28
    hwire("met3", BUS_Y["VSS"], right - 0.1, COLUMN_X - 1.3, 0.5)
    via2(COLUMN_X - 1.5, BUS_Y["VSS"])
    bus_taps["VSS"].append(COLUMN_X - 1.5)
    hwire("met4", BUS_Y["VREF"], x0 + size, COLUMN_X - 0.3, 0.5)
    via3(COLUMN_X - 0.5, BUS_Y["VREF"])
    via2(COLUMN_X - 0.5, BUS_Y["VREF"])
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
mim(0.0, 0.0, MIM_SIZE)

# Channel buses and port labels
for net, xs in bus_taps.items():
    hwire("met2", BUS_Y[net], min(xs) - 0.3, max(xs) + 0.3, 0.5)
for net in BUS_LABELS:
    label("met2", net, min(bus_taps[net]), BUS_Y[net])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
size = top.dbbox()
print(f"wrote {OUTPUT}, {size.width():.2f} x {size.height():.2f} um")
