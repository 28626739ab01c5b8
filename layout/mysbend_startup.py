# Mysbend start-up layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import STRIP, Drawing, mim, mos_array

OUTPUT = "build/layout/mysbend_startup.gds"

# Strips from the bottom up, each a kind, the left edge of its rings and its islands left to right:
# width, length and rows of (gate nets, source and drain nets), bottom row first. Neighbouring islands
# share a side of their rings. The small PMOS strip starts right of the edge, so that it reaches under
# the VDD riser.
STRIPS = [
    ("n", 0.33, [
        (2.0, 20.0, [("VO kick kick", "kick VSS kg2 VSS")]),
    ]),
    ("n", 0.33, [
        (0.6, 20.0, [("kick", "VSS kvp")]),
        (1.0, 1.0, [("EN", "VP kvp")]),
        (1.0, 1.0, [("EN", "enb VSS")]),
        (1.0, 1.0, [("enb kick", "VO VSS RUN")]),
        (1.0, 0.5, [("enb enb", "G2 VSS RUN")]),
        (2.0, 0.5, [("EN", "kg2 G2")]),
        (1.0, 0.5, [("wait", "READY VSS")]),
    ]),
    ("n", 0.33, [
        (0.42, 20.0, [
            ("RUN RUN RUN", "wait wait1 wait2 wait3"),
            ("RUN RUN RUN", "wait6 wait5 wait4 wait3"),
            ("RUN RUN RUN", "wait6 wait7 wait8 wait9"),
            ("RUN RUN RUN", "VSS wait11 wait10 wait9"),
        ]),
    ]),
    ("p", 6.0, [
        (2.0, 0.5, [("EN wait", "enb VDD READY")]),
        (1.0, 0.5, [("EN RUN", "kick VDD wait")]),
        (1.0, 0.5, [("enb", "RUN run_p")]),
        (1.0, 1.0, [("kick", "run_p VDD")]),
        (1.0, 4.0, [("EN", "VP VDD")]),
    ]),
    ("p", 0.33, [
        (0.42, 20.0, [
            ("VSS VSS VSS", "kick pu8 pu7 pu6"),
            ("VSS VSS VSS", "pu3 pu4 pu5 pu6"),
            ("VSS VSS VSS", "pu3 pu2 pu1 VDD"),
        ]),
    ]),
]

# Met3 risers left to right; ports drop straight onto their pads on the bottom edge
RISERS = ["VSS", "kick", "VO", "enb", "VP", "kvp", "G2", "kg2", "EN", "run_p", "RUN", "wait", "READY", "VDD"]
PORTS = {"VSS": 6.0, "VO": 2.0, "VP": 2.0, "G2": 2.0, "EN": 2.0, "RUN": 2.0, "READY": 2.0, "VDD": 6.0}
RING_NET = {"n": "VSS", "p": "VDD"}

RISER_PITCH = 1.25
PAD_GAP = 0.5
LINE_PITCH = 0.8
# Magic wants 0.37 um from MV n+ diffusion to the p-tap (diff/tap.15b), more than the PMOS needs
SIDE = {"n": 0.4, "p": 0.3}
STRIP_BOTTOM = 3.0
STRIP_GAP = 2.0
WELL = 0.33
MIM_SIZE = 40.0

d = Drawing("mysbend_startup")


def riser_positions():
    """Risers at a fixed pitch, pushed right where a pad would touch the pad before it."""
    positions = {}
    x, pad_right = 2.0, -PAD_GAP
    for net in RISERS:
        if net in PORTS:
            x = max(x, pad_right + PAD_GAP + PORTS[net] / 2)
            pad_right = x + PORTS[net] / 2
        positions[net] = x
        x += RISER_PITCH
    return positions


def to_ring(x, row, below):
    d.vwire("met1", x, row.base - below - STRIP / 2, row.base + 0.05, 0.29)


def hook(row, line_y, ring_net, below):
    """Join each column and gate of a row to its net's line, or the ring net to the tap strip below."""
    for x, net in row.columns:
        if net == ring_net:
            to_ring(x, row, below)
        elif net in line_y:
            d.vwire("met1", x, line_y[net], row.base + 0.05, 0.29)
            d.via1(x, line_y[net])
            ends.setdefault((net, line_y[net]), []).append(x)
    for x, net in row.gates:
        if net in line_y:
            d.vwire("met1", x, line_y[net], row.contact_y, 0.32)
            d.via1(x, line_y[net])
            ends.setdefault((net, line_y[net]), []).append(x)


def chain(rows, ring_net):
    """Jumpers where a net continues in the row above, and the gates of every row joined to the first."""
    for lower, upper in zip(rows, rows[1:]):
        for (x, net), (_, above) in zip(lower.columns, upper.columns):
            if net == above and net != ring_net and net not in riser_x:
                d.via1(x, lower.base + 0.21)
                d.via1(x, upper.base + 0.21)
                d.vwire("met2", x, lower.base + 0.21, upper.base + 0.21, 0.3)
    gate_x = rows[0].gates[0][0]
    for row in rows:
        d.hwire("met1", row.contact_y, row.gates[0][0], row.gates[-1][0], 0.3)
        d.via1(gate_x, row.contact_y)
    d.vwire("met2", gate_x, rows[0].contact_y, rows[-1].contact_y, 0.3)


riser_x = riser_positions()
ends = {}
points = {net: [] for net in riser_x}
rings = {"n": [], "p": []}

# Draw each strip with one line per net below its first rows
print("drawing device strips")
bottom = STRIP_BOTTOM
for kind, left, islands in STRIPS:
    ring_net = RING_NET[kind]
    nets = []
    for _, _, rows in islands:
        gates, regions = rows[0]
        for net in regions.split() + gates.split():
            if net != ring_net and net in riser_x and net not in nets:
                nets.append(net)
    below = 1.2 + LINE_PITCH * max(0, len(nets) - 1)
    widest = max(width for width, _, _ in islands)
    x, top = left, bottom

    # Raise the narrower islands' rings to the same top, because a shared side of two heights
    # gets two offset contact columns and breaks ct.2
    for width, length, rows in islands:
        array = mos_array(d, x + SIDE[kind] + STRIP, bottom + below + STRIP, kind, width, length, rows,
                          side=SIDE[kind], below=below, above=1.0 + widest - width)
        line_y = {net: array.rows[0].base - 0.7 - LINE_PITCH * k for k, net in enumerate(nets)}
        hook(array.rows[0], line_y, ring_net, below)
        for row in array.rows[1:]:
            hook(row, {}, ring_net, below)
        if len(rows) > 1:
            chain(array.rows, ring_net)
        x, top = array.ring[2] - STRIP, max(top, array.ring[3])
    rings[kind].append((left, bottom, x + STRIP, top))
    for net in nets:
        points[net].append(line_y[net])
    print(f"  {kind} strip from ({left:.2f}, {bottom:.2f}) to ({x + STRIP:.2f}, {top:.2f}), {len(nets)} lines")
    bottom = top + STRIP_GAP + (2 * WELL if kind == "p" else 0.0)

block_top = top + WELL

# Tie every ring's bottom strip to its supply riser
for kind, net in RING_NET.items():
    for x1, y1, x2, _ in rings[kind]:
        assert x1 + 0.5 < riser_x[net] < x2 - 0.5, (net, x1, x2)
        d.stack(riser_x[net], y1 + STRIP / 2)
        points[net].append(y1 + STRIP / 2)

# Place the capacitor over the upper strips right of the risers, its bottom plate tabbed to VDD
print("drawing wait capacitor")
vdd_x = riser_x["VDD"]
plate_left = vdd_x + 0.4
plate, top_plate = mim(d, plate_left, block_top - MIM_SIZE - 0.28, MIM_SIZE, MIM_SIZE)
plate_y = (plate[1] + plate[3]) / 2
d.hwire("met3", plate_y, vdd_x, plate_left + 1.0, 2.0)
points["VDD"].append(plate_y)

# Take the top plate left on met4 to the wait riser
wait_y = plate_y + 4.0
d.hwire("met4", wait_y, riser_x["wait"] - 0.25, top_plate[0] + 1.0, 1.0)
d.via3(riser_x["wait"], wait_y)
points["wait"].append(wait_y)

# Run every line out to its riser, and every riser down to its pad
print("drawing risers and pads")
for (net, y), xs in ends.items():
    x = riser_x[net]
    if len(points[net]) < 2 and net not in PORTS:
        d.hwire("met2", y, min(xs) - 0.16, max(xs) + 0.16, 0.32)
        continue
    d.hwire("met2", y, min(xs + [x]) - 0.16, max(xs + [x]) + 0.16, 0.32)
    d.via2(x, y)
for net, x in riser_x.items():
    ys = points[net]
    if net in PORTS:
        d.pad(net, x, 0.0, PORTS[net])
        ys = ys + [1.0]
    if len(ys) > 1:
        width = 1.0 if net in ("VSS", "VDD") else 0.4
        d.vwire("met3", x, min(ys) - 0.2, max(ys) + 0.2, width)

# Name the kick node for the benches that force it
d.label("met2", "kick", riser_x["kick"], points["kick"][0])
for net in PORTS:
    print(f"  pad {net} at ({riser_x[net]:.3f}, 1.000)")
d.write(OUTPUT)
