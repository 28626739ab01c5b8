# Mysbend converter layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import HEAD, STRIP, Drawing, join_heads, mim, mos_array, resistor_row, row_width

OUTPUT = "build/layout/mysbend_converter.gds"

# Mirror units: one drain-sharing pair of 15/6 fingers per entry, bottom row first.
# The upper two rows repeat the lower two turned through 180 degrees, so every unit has the array's centroid.
# Fingers wider than about 26 um leave the middle of the diffusion beyond Magic's 15 um from a tap contact (LU.3).
UNIT_PAIRS = [
    ["unit2", "unit4", "input", "unit1", "unit3", "i3"],
    ["unit1", "unit3", "i3", "unit2", "unit4", "input"],
]
UNIT_WIDTH, UNIT_LENGTH = 15.0, 6.0

# Cascode islands, left to right: gate nets, then source and drain nets
CASCODE_ISLANDS = [
    ("VDD", "VDD VDD"),
    ("cascode_bias", "rtop input_tap"),
    ("cascode_bias", "i3_tap i3_out"),
    ("unit1_gate unit1_gate unit2_gate unit2_gate unit3_gate unit3_gate unit4_gate unit4_gate",
     "IREF unit1_tap IREF unit2_tap IREF unit3_tap IREF unit4_tap IREF"),
    ("cascode_bias", "i3_out i3_tap"),
    ("cascode_bias", "input_tap rtop"),
    ("VDD", "VDD VDD"),
]
CASCODE_WIDTH, CASCODE_LENGTH = 20.0, 1.0

# Other arrays: kind, width, length, ring net, rows (gate nets, then source and drain nets), bottom first
LOGIC_ARRAYS = [
    ("n", 4.0, 1.0, "VSS", [("RUN", "E3 i3_out")]),
    ("n", 1.0, 1.0, "VSS", [("READY", "ready_b VSS")]),
    ("n", 2.0, 0.5, "VSS", [("RANGE READY", "range_low range_nand VSS")]),
    ("n", 1.0, 0.5, "VSS", [("range_low", "range_high VSS")]),
    ("p", 2.0, 0.5, "VDD", [
        ("READY RANGE", "ready_b VDD range_low"),
        ("READY range_low", "range_low VDD range_high"),
    ]),
]
# Each pass device has an n-well of its own, tied to the cascode gate that it drives, so that it sees no
# body effect. Its ring net is that gate, and the stack's 2 um gaps keep the wells apart (nwell.2a, 1.27 um).
SWITCH_ARRAYS = [
    ("p", 0.42, 20.0, "unit1_gate", [("ready_b", "switched_bias unit1_gate")]),
    ("p", 0.42, 20.0, "unit2_gate", [("range_low", "switched_bias unit2_gate")]),
    ("p", 0.42, 20.0, "unit3_gate", [("range_low", "switched_bias unit3_gate")]),
    ("p", 0.42, 20.0, "unit4_gate", [("range_low", "switched_bias unit4_gate")]),
    ("p", 0.42, 4.0, "VDD", [
        ("READY range_high", "unit1_gate VDD unit2_gate"),
        ("range_high range_high", "unit3_gate VDD unit4_gate"),
    ]),
]
AMPLIFIER_ARRAYS = [
    ("n", 8.0, 4.0, "VSS", [("sink_bias sink_bias", "fold_left VSS fold_right")]),
    ("n", 4.0, 4.0, "VSS", [
        ("sink_bias sink_bias", "cascode_bias VSS switched_bias"),
        ("sink_bias ncascode_bias", "VSS sink_bias ncascode_bias"),
    ]),
    ("n", 6.0, 4.0, "VSS", [("ncascode_bias", "fold_left mirror_gate"), ("ncascode_bias", "fold_right VP_DRIVE")]),
    ("p", 20.0, 4.0, "tail", [("rtop VREF VREF rtop", "fold_left tail fold_right tail fold_left")]),
    ("p", 12.0, 6.0, "VDD", [("VP VP", "tail VDD ncascode_bias")]),
    ("p", 18.0, 6.0, "VDD", [("mirror_gate mirror_gate", "load_left VDD load_right")]),
    ("p", 6.0, 1.0, "VDD", [("cascode_bias", "load_left mirror_gate"), ("cascode_bias", "load_right VP_DRIVE")]),
    ("p", 2.0, 8.0, "VDD", [("cascode_bias switched_bias", "cascode_bias VDD switched_bias")]),
]

# Nets that stay inside one diffusion and get no line
INTERNAL = {"range_nand"}

# Riser fields, left to right. VDD is last, beside the capacitor plates, so that no plate tab crosses another riser.
FIELDS = {
    "logic": ["VSS", "E3", "RUN", "i3_out", "RANGE", "READY", "ready_b", "range_low", "range_high", "VDD"],
    "mirror": ["input_tap", "unit1_tap", "unit2_tap", "unit3_tap", "unit4_tap", "i3_tap", "rtop", "IREF", "i3_out",
               "cascode_bias", "unit1_gate", "unit2_gate", "unit3_gate", "unit4_gate", "VP", "VDD"],
    "switches": ["READY", "ready_b", "range_low", "range_high", "switched_bias", "unit1_gate", "unit2_gate",
                 "unit3_gate", "unit4_gate", "VDD"],
    "amplifier": ["VSS", "VREF", "rtop", "VP_DRIVE", "tail", "fold_left", "fold_right", "mirror_gate", "load_left",
                  "load_right", "sink_bias", "ncascode_bias", "cascode_bias", "switched_bias", "VP", "VDD"],
}

# Channel buses, bottom first, and pin pads, left to right
BUSES = ["VDD", "VSS", "VP", "VP_DRIVE", "VREF", "IREF", "RANGE", "E3", "RUN", "READY", "rtop", "i3_out",
         "cascode_bias", "switched_bias", "ready_b", "range_low", "range_high", "unit1_gate", "unit2_gate",
         "unit3_gate", "unit4_gate"]
PADS = ["VDD", "VSS", "VREF", "RANGE", "IREF", "VP", "VP_DRIVE", "E3", "RUN", "READY"]
PAD_WIDTH = {"VDD": 6.0, "VSS": 6.0}
INNER_LABELS = ["rtop", "i3_tap", "i3_out", "unit1_tap", "tail", "range_low", "range_high", "cascode_bias",
                "switched_bias"]

# Capacitors as top plate net and size (um), every bottom plate on VDD
MIRROR_CAPS = [("VP", 50.0), ("VP", 50.0)]
AMPLIFIER_CAPS = [("switched_bias", 30.0), ("cascode_bias", 20.0)]

RES_WIDTH, RES_LENGTH, RES_PITCH, RES_SEGMENTS = 1.0, 45.0, 1.5, 8

RISER_PITCH = 1.0
LINE_PITCH = 0.8
BUS_PITCH = 1.25
WELL = 0.33
GAP = 2.0
PLATE_CLEARANCE = 3.0
CHANNEL_BOTTOM = 4.0

d = Drawing("mysbend_converter")
lines = []
plates = {}


def line_slots(base, width, below):
    """Line heights over the diffusion first, then below it when the ring leaves room."""
    over = [base + 0.5 + LINE_PITCH * k for k in range(int((width - 1.0) / LINE_PITCH + 1e-6) + 1)]
    under = [base - 0.7 - LINE_PITCH * k for k in range(int((below - 1.16) / LINE_PITCH + 1e-6) + 1)]
    return over + (under if below > 1.2 else [])


def row_nets(gates, regions, ring_net):
    nets = []
    for net in regions.split() + gates.split():
        if net != ring_net and net not in INTERNAL and net not in nets:
            nets.append(net)
    return nets


def hook(field, row, line_y, ring_net, below, above):
    """Join each column and gate of a row to its net's line, or the ring net to the tap strips."""
    ends = {}
    for x, net in row.columns:
        if net == ring_net:
            d.vwire("met1", x, row.base - below - STRIP / 2, row.base + 0.05, 0.29)
            continue
        if net in INTERNAL:
            continue
        y = line_y[net]
        if y < row.base:
            d.vwire("met1", x, y, row.base + 0.05, 0.29)
        d.via1(x, y)
        ends[net] = max(ends.get(net, x), x)
    for x, net in row.gates:
        if net == ring_net:
            d.vwire("met1", x, row.contact_y, row.top + 1.0 + above + STRIP / 2, 0.29)
            continue
        y = line_y[net]
        d.vwire("met1", x, y, row.contact_y, 0.32)
        d.via1(x, y)
        ends[net] = max(ends.get(net, x), x)
    for net, x in ends.items():
        lines.append((field, net, line_y[net], x + 0.16))


def join_ring(field, net, ring):
    """Tie a tap ring to its net at the ring's lower left corner."""
    x, y = ring[0] + STRIP / 2, ring[1] + STRIP / 2
    d.via1(x, y)
    lines.append((field, net, y, x + 0.16))


def place_array(field, spec, left, bottom):
    """Draw one array with the lower left corner of its ring at (left, bottom), and return the ring."""
    kind, width, length, ring_net, rows = spec
    need = max(len(row_nets(gates, regions, ring_net)) for gates, regions in rows)
    over = len(line_slots(0.0, width, 1.2))
    below = 1.2 + LINE_PITCH * max(0, need - over)
    array = mos_array(d, left + 0.8 + STRIP, bottom + below + STRIP, kind, width, length, rows, below=below)
    for (gates, regions), row in zip(rows, array.rows):
        nets = row_nets(gates, regions, ring_net)
        line_y = dict(zip(nets, line_slots(row.base, width, below)))
        hook(field, row, line_y, ring_net, below, 1.0)
    join_ring(field, ring_net, array.ring)
    return array.ring


def ring_width(spec):
    """Width of an array's tap ring at the default side clearance."""
    _, _, length, _, rows = spec
    return row_width(len(rows[0][0].split()), length) + 2 * (0.8 + STRIP)


def stack(field, specs, left, bottom):
    """Draw arrays one above the other, and return the right edge of the stack."""
    right = left
    for spec in specs:
        ring = place_array(field, spec, left + WELL, bottom + WELL)
        print(f"  {spec[0]}fet {spec[1]:g}/{spec[2]:g} array, {ring[2] - ring[0]:.2f} x {ring[3] - ring[1]:.2f} um")
        bottom = ring[3] + WELL + GAP
        right = max(right, ring[2] + WELL)
    return right


def capacitors(field, caps, left, bottom):
    """Stack MIM plates over a column's arrays, and return their right edge."""
    for net, size in caps:
        plate, _ = mim(d, left, bottom, size, size)
        plates.setdefault(field, []).append(("bottom", "VDD", bottom + (size + 0.28) / 2, left))
        plates[field].append(("top", net, bottom + size / 4, left))
        bottom = plate[3] + 1.5
    return left + max(size for _, size in caps) + 0.28


# Place the channel buses
channel_top = CHANNEL_BOTTOM + len(BUSES) * BUS_PITCH + 0.5
BUS_Y = {net: CHANNEL_BOTTOM + 0.75 + k * BUS_PITCH for k, net in enumerate(BUSES)}
base = channel_top + 3.0
FIELD_X = {}
bus_taps = {net: [] for net in BUSES}
right_edges = {}

# Draw R_U as one row with a dummy at each end, its segments joined head to head
print("drawing unit resistor and enable logic")
FIELD_X["logic"] = 0.3
left = FIELD_X["logic"] + len(FIELDS["logic"]) * RISER_PITCH + GAP
segments = resistor_row(d, left + 0.2, base + 0.2 + HEAD, RES_WIDTH, RES_PITCH, [RES_LENGTH] * (RES_SEGMENTS + 2))
last = RES_SEGMENTS + 1
for k in range(1, RES_SEGMENTS + 1, 2):
    join_heads(d, segments[k].x, segments[k + 1].x, segments[k].far, RES_WIDTH)
for k in range(2, RES_SEGMENTS + 1, 2):
    join_heads(d, segments[k].x, segments[k + 1].x, segments[k].near, RES_WIDTH)
for k in (0, last):
    d.vwire("met1", segments[k].x, segments[k].near, segments[k].far, 0.3)

# Drop rtop and the VSS end straight onto their buses
for k, net in ((0, "VSS"), (last, "VSS"), (1, "rtop")):
    d.vwire("met1", segments[k].x, BUS_Y[net], segments[k].near, 0.3)
    d.via1(segments[k].x, BUS_Y[net])
    bus_taps[net].append(segments[k].x)

# Stack the I3 switch and the enable logic above R_U
logic_right = stack("logic", LOGIC_ARRAYS, left, segments[0].far + HEAD / 2 + 0.2 + GAP)
right_edges["logic"] = max(logic_right, segments[last].x + RES_WIDTH / 2 + 0.2)

# Draw the cascode islands, all lines at the same heights
print("drawing mirror units and cascodes")
FIELD_X["mirror"] = right_edges["logic"] + PLATE_CLEARANCE
left = FIELD_X["mirror"] + len(FIELDS["mirror"]) * RISER_PITCH + GAP
island_nets = []
for gates, regions in CASCODE_ISLANDS:
    island_nets += [net for net in row_nets(gates, regions, "VDD") if net not in island_nets]
x = left + WELL
for k, (gates, regions) in enumerate(CASCODE_ISLANDS):
    # Neighbouring islands share a side of their tap rings
    array = mos_array(d, x + 0.3 + STRIP, base + WELL + 1.2 + STRIP, "p", CASCODE_WIDTH, CASCODE_LENGTH,
                      [(gates, regions)], side=0.3)
    row = array.rows[0]
    hook("mirror", row, dict(zip(island_nets, line_slots(row.base, CASCODE_WIDTH, 1.2))), "VDD", 1.2, 1.0)
    if k == 0:
        join_ring("mirror", "VDD", array.ring)
    x = array.ring[2] - STRIP
cascode_top = array.ring[3] + WELL

# Draw the unit array above the cascodes, with the VP decoupling over both
rows = []
for order in UNIT_PAIRS + [pairs[::-1] for pairs in UNIT_PAIRS[::-1]]:
    regions = ["VDD", "VDD"] + [net for unit in order for net in (f"{unit}_tap", "VDD")] + ["VDD"]
    gates = ["VDD"] + ["VP"] * (2 * len(order)) + ["VDD"]
    rows.append((" ".join(gates), " ".join(regions)))
unit_spec = ("p", UNIT_WIDTH, UNIT_LENGTH, "VDD", rows)
ring = place_array("mirror", unit_spec, left + WELL, cascode_top + GAP + WELL)
print(f"  unit array, {ring[2] - ring[0]:.2f} x {ring[3] - ring[1]:.2f} um")
plate_left = max(left, FIELD_X["mirror"] + (len(FIELDS["mirror"]) - 1) * RISER_PITCH + PLATE_CLEARANCE)
plate_right = capacitors("mirror", MIRROR_CAPS, plate_left, base)
right_edges["mirror"] = max(ring[2] + WELL, plate_right)

# Stack the gate switches above the unit array, flush with its right edge
# Their risers come down over the unit array and the cascodes, clear of the plates' met3.
print("drawing cascode gate switches")
left = right_edges["mirror"] - max(ring_width(spec) for spec in SWITCH_ARRAYS) - 2 * WELL
FIELD_X["switches"] = left - GAP - len(FIELDS["switches"]) * RISER_PITCH
assert FIELD_X["switches"] > plate_right + PLATE_CLEARANCE, FIELD_X["switches"]
stack("switches", SWITCH_ARRAYS, left, ring[3] + WELL + GAP)

# Stack the amplifier and the bias branches, with their capacitors over them
print("drawing amplifier and bias branches")
FIELD_X["amplifier"] = right_edges["mirror"] + PLATE_CLEARANCE
left = FIELD_X["amplifier"] + len(FIELDS["amplifier"]) * RISER_PITCH + GAP
amplifier_right = stack("amplifier", AMPLIFIER_ARRAYS, left, base)
plate_left = max(left, FIELD_X["amplifier"] + (len(FIELDS["amplifier"]) - 1) * RISER_PITCH + PLATE_CLEARANCE)
plate_right = capacitors("amplifier", AMPLIFIER_CAPS, plate_left, base)
right_edges["amplifier"] = max(amplifier_right, plate_right)

# Run every line out to its riser
print("drawing riser fields and channel")
riser_x = {}
for field, nets in FIELDS.items():
    for k, net in enumerate(nets):
        riser_x[field, net] = FIELD_X[field] + k * RISER_PITCH
points = {}
for field, net, y, end in lines:
    x = riser_x[field, net]
    d.hwire("met2", y, x - 0.185, end, 0.32)
    d.via2(x, y)
    points.setdefault((field, net), []).append(y)

# Tie the bottom plates to VDD on met3 and the top plates to their risers on met4
for field, entries in plates.items():
    vdd = riser_x[field, "VDD"]
    for role, net, y, plate_left in entries:
        if role == "bottom":
            d.hwire("met3", y, vdd - 0.2, plate_left + 0.5, 2.0)
        else:
            x = riser_x[field, net]
            d.hwire("met4", y, x - 0.5, plate_left + 1.0, 1.0)
            d.via3(x, y)
        points.setdefault((field, net), []).append(y)

# Run every riser down to its bus
for (field, net), ys in points.items():
    x = riser_x[field, net]
    if net in BUS_Y:
        d.via2(x, BUS_Y[net])
        bus_taps[net].append(x)
        ys = ys + [BUS_Y[net]]
    d.vwire("met3", x, min(ys) - 0.2, max(ys) + 0.2, 0.4)
unused = [key for key in riser_x if key not in points]
assert not unused, unused

# Place the pin pads along the bottom edge, under the mirror column
x = FIELD_X["mirror"] + len(FIELDS["mirror"]) * RISER_PITCH + 4.0
pad_x = {}
for net in PADS:
    width = PAD_WIDTH.get(net, 2.0)
    pad_x[net] = x + width / 2
    x += width + 3.0
assert x < FIELD_X["switches"], "the pads reach under the switch risers"
for net, x in pad_x.items():
    width = PAD_WIDTH.get(net, 2.0)
    d.pad(net, x, 0.0, width)
    d.vwire("met3", x, 1.0, BUS_Y[net] + 0.2, 1.0 if width > 2 else 0.5)
    for offset in ((-0.3, 0.3) if width > 2 else (0.0,)):
        d.via2(x + offset, BUS_Y[net])
    bus_taps[net].append(x)

# Draw the channel buses
for net, xs in bus_taps.items():
    assert len(xs) > 1, net
    d.hwire("met2", BUS_Y[net], min(xs) - 0.3, max(xs) + 0.3, 1.0 if net in ("VDD", "VSS") else 0.5)

# Label the inner nets on a bus or at the end of a line
for net in INNER_LABELS:
    if net in BUS_Y:
        d.label("met2", net, min(bus_taps[net]), BUS_Y[net])
    else:
        y, end = next((y, end) for _, line_net, y, end in lines if line_net == net)
        d.label("met2", net, end - 0.16, y)

for net, x in pad_x.items():
    print(f"  pad {net} at ({x:.2f}, 1.00)")
d.write(OUTPUT)
