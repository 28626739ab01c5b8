# Mysbend error amplifier layout

from devices import HEAD, Drawing, join_heads, mim, mos_array, resistor_row, row_width

OUTPUT = "build/layout/mysbend_amplifier.gds"

# Channel buses along the bottom edge, bottom first, and the pin pads under them: net, centre x, width
BUS_ORDER = ["VDD", "VP", "TAIL", "VO", "G2", "DP", "DN", "VSS"]
PINS = [("VO", 12.0, 2.0), ("G2", 30.0, 2.0), ("VDD", 70.0, 6.0), ("VP", 90.0, 2.0), ("TAIL", 100.0, 2.0),
        ("VSS", 140.0, 6.0), ("DP", 160.0, 2.0), ("DN", 175.0, 2.0)]
FLOOR = 12.5

# Output-stage load and tail, fingers of 15/6 on VDD, the tail in the middle of the middle row
PMOS_ROWS = [
    ("VDD VP VP VP VP VP VP VP VP VDD", "VDD VDD out_tap VDD out_tap VDD out_tap VDD out_tap VDD VDD"),
    ("VDD VP VP VP VP VP VP VP VP VDD", "VDD VDD out_tap VDD tail_tap VDD tail_tap VDD out_tap VDD VDD"),
    ("VDD VP VP VP VP VP VP VP VP VDD", "VDD VDD out_tap VDD out_tap VDD out_tap VDD out_tap VDD VDD"),
]
PMOS_LINES = [{"VDD": 1.5, "out_tap": 2.5, "VP": 13.0}, {"VDD": 1.5, "out_tap": 2.5, "tail_tap": 3.5, "VP": 13.0},
              {"VDD": 1.5, "out_tap": 2.5, "VP": 13.0}]

# Output-stage cascode, three rows of twenty 15/1 fingers
OUT_CASCODE_ROWS = [("VP " * 20, "out_tap VO " * 10 + "out_tap")] * 3
OUT_CASCODE_LINES = [{"VDD": 1.5, "out_tap": 2.5, "VO": 4.5, "VP": 13.0}] * 3

# Tail cascode, one row of twenty-four 15/1 fingers
TAIL_CASCODE_ROWS = [("VP " * 24, "tail_tap TAIL " * 12 + "tail_tap")]
TAIL_CASCODE_LINES = [{"VDD": 1.5, "tail_tap": 2.5, "TAIL": 3.5, "VP": 13.0}]

# First-stage loads, 20/10 fingers, rows in ABBA order
LOAD_DP = ("VSS DN DN DN DN VSS", "sdp sdp DP sdp DP sdp sdp")
LOAD_DN = ("VSS DN DN DN DN VSS", "sdn sdn DN sdn DN sdn sdn")
LOAD_ROWS = [LOAD_DP, LOAD_DN, LOAD_DN, LOAD_DP]
LOAD_LINES = [{"sdp": 1.5, "DP": 2.5, "DN": 18.0}, {"sdn": 1.5, "DN": 18.0}, {"sdn": 1.5, "DN": 18.0},
              {"sdp": 1.5, "DP": 2.5, "DN": 18.0}]

# M6, four 20/2 fingers
M6_ROWS = [("G2 G2 G2 G2", "VSS VO VSS VO VSS")]
M6_LINES = [{"VSS": 1.5, "VO": 2.5, "G2": 18.0}]

# Met3 risers between the output-stage load and the first-stage loads, and over the cascodes
PMOS_RISERS = {"VP": 121.5, "out_tap": 14.0, "tail_tap": 16.0}
CASCODE_RISERS = {"VO": 12.0, "out_tap": 14.0, "tail_tap": 16.0, "TAIL": 18.0, "VP": 20.0}
INNER_NETS = ("out_tap", "tail_tap")
M6_RISERS = {"VO": 123.5, "G2": 124.5}
LOAD_RISERS = {"DN": 125.5, "DP": 126.5, "sdn": 127.5, "sdp": 128.5}

# Degeneration chains interleaved ABBA, a dummy at each end
DEGENERATION = {"A": ("sdp", "rdp"), "B": ("sdn", "rdn")}
DEGENERATION_ORDER = "D" + "ABBA" * 4 + "AB" + "D"
DEGENERATION_SEGMENTS = 9
DEGENERATION_LENGTH = 34.0
ZERO_SEGMENTS = 4
ZERO_LENGTH = 45.6

RES_WIDTH = 1.41
RES_PITCH = 1.91
TRACK = 0.55

d = Drawing("mysbend_amplifier")
bus_y = {net: 4.0 + k for k, net in enumerate(BUS_ORDER)}
bus_taps = {net: [] for net in bus_y}
channel = []


def to_bus(net, x, y_from, layer="met3"):
    """Vertical from y_from to the net's bus, with via2 at the bus."""
    if layer == "met3":
        d.vwire("met3", x, bus_y[net], y_from, 0.5)
        d.via2(x, bus_y[net])
        channel.append((x, net))
    else:
        d.vwire("met2", x, bus_y[net], y_from, 0.32)
    bus_taps[net].append(x)


def wire_array(array, lines, ring_net, riser_x, above=1.0):
    """Met2 lines over each row, via1 onto columns and gate stubs, met3 risers at the given x."""
    x1, y1, x2, y2 = array.ring
    riser_y = {}
    for row, offsets in zip(array.rows, lines):
        left, right = row.columns[0][0] - 0.25, row.columns[-1][0] + 0.25
        for net, offset in offsets.items():
            y = row.base + offset
            if net == ring_net:
                d.hwire("met2", y, x1 + 0.09, x2 - 0.09, 0.5)
                d.via1(x1 + 0.25, y)
                d.via1(x2 - 0.25, y)
            else:
                d.hwire("met2", y, min(left, riser_x[net] - 0.25), max(right, riser_x[net] + 0.25), 0.5)
                d.via2(riser_x[net], y)
                riser_y.setdefault(net, []).append(y)
            for x, column_net in row.columns:
                if column_net == net:
                    d.via1(x, y)

        # Take gates down to their line, and ring-net dummies up to the tap strip above
        for x, net in row.gates:
            if net == ring_net:
                d.vwire("met1", x, row.contact_y, row.top + 1.0 + above + 0.25, 0.3)
            else:
                y = row.base + offsets[net]
                d.vwire("met1", x, y, row.contact_y, 0.32)
                d.via1(x, y)
    return riser_y


def ring_to_bus(array, net, x):
    """Via stack on the ring's bottom strip and a met3 drop to the bus."""
    y = array.ring[1] + 0.25
    d.stack(x, y)
    to_bus(net, x, y)


def show(name, array):
    x1, y1, x2, y2 = array.ring
    print(f"  {name} ring ({x1:.2f}, {y1:.2f}) to ({x2:.2f}, {y2:.2f})")


# Draw the output-stage load and tail above the channel
print("drawing output-stage load and tail")
pmos_x = 50.2
pmos = mos_array(d, pmos_x, FLOOR + 2.05, "p", 15.0, 6.0, PMOS_ROWS)
pmos_lines = wire_array(pmos, PMOS_LINES, "VDD", PMOS_RISERS)
ring_to_bus(pmos, "VDD", pmos_x + 10.0)
show("PMOS", pmos)

# Draw the output-stage cascode left of the load, on the load's left ring side
# The shared side is clean only while both arrays have the same rows and top, because a taller
# neighbour would put a second, offset column of tap contacts on it.
print("drawing cascodes")
out_cascode_x = pmos.ring[0] - 0.8 - row_width(20, 1.0)
out_cascode = mos_array(d, out_cascode_x, FLOOR + 2.05, "p", 15.0, 1.0, OUT_CASCODE_ROWS)
out_cascode_lines = wire_array(out_cascode, OUT_CASCODE_LINES, "VDD", CASCODE_RISERS)
show("output cascode", out_cascode)

# Draw the tail cascode above it, and bridge the gap between the wells
tail_cascode = mos_array(d, 3.2, out_cascode.ring[3] + 1.0 + 1.7, "p", 15.0, 1.0, TAIL_CASCODE_ROWS)
tail_cascode_lines = wire_array(tail_cascode, TAIL_CASCODE_LINES, "VDD", CASCODE_RISERS)
bridge = (out_cascode.ring[0] - 0.33, out_cascode.ring[3], tail_cascode.ring[2] + 0.33, tail_cascode.ring[1])
for layer in ("nwell", "hvi"):
    d.box(layer, *bridge)
show("tail cascode", tail_cascode)

# Draw the first-stage loads on the right
print("drawing first-stage loads")
load_x = 131.3
loads = mos_array(d, load_x, FLOOR + 2.05, "n", 20.0, 10.0, LOAD_ROWS)
load_lines = wire_array(loads, LOAD_LINES, "VSS", LOAD_RISERS)
ring_to_bus(loads, "VSS", load_x + 5.0)
show("load", loads)

# Place M6 above the output-stage load, and bridge its ring to the loads' ring
print("drawing M6")
m6 = mos_array(d, pmos.ring[2] - 12.7, pmos.ring[3] + 3.6, "n", 20.0, 2.0, M6_ROWS)
m6_lines = wire_array(m6, M6_LINES, "VSS", M6_RISERS)
d.hwire("met1", m6.rows[0].base + 10.0, m6.ring[2] - 0.5, loads.ring[0] + 0.5, 0.5)
show("M6", m6)

# Drop the risers to the channel; sdp and sdn stop at their lines under the degeneration row
bus_y["sdp"], bus_y["sdn"] = pmos.ring[3] + 1.15, pmos.ring[3] + 2.15
bus_taps["sdp"], bus_taps["sdn"] = [], []
risers = {}
for found, xs in ((pmos_lines, PMOS_RISERS), (load_lines, LOAD_RISERS), (m6_lines, M6_RISERS),
                  (out_cascode_lines, CASCODE_RISERS), (tail_cascode_lines, CASCODE_RISERS)):
    for net, ys in found.items():
        risers.setdefault((net, xs[net]), []).extend(ys)

# Join each cascode's source to its partner's drain on met3 alone
for net in INNER_NETS:
    x = CASCODE_RISERS[net]
    ys = risers.pop((net, x))
    d.vwire("met3", x, min(ys), max(ys), 0.5)
for (net, x), ys in risers.items():
    to_bus(net, x, max(ys))
    if min(ys) < bus_y[net]:
        d.vwire("met3", x, min(ys), bus_y[net], 0.5)

# Draw the degeneration row above the output-stage load, near heads facing down
print("drawing degeneration resistors")
res_x, res_y = pmos_x, bus_y["sdn"] + 0.25 + 0.3 + HEAD + 0.2
segments = resistor_row(d, res_x, res_y, RES_WIDTH, RES_PITCH, [DEGENERATION_LENGTH] * len(DEGENERATION_ORDER))

# Name the node at each head; a chain alternates far and near joins and ends far on VSS
heads = {"near": [], "far": []}
count = {side: 0 for side in DEGENERATION}
for side in DEGENERATION_ORDER:
    if side == "D":
        heads["near"].append("VSS")
        heads["far"].append("VSS")
        continue
    start, prefix = DEGENERATION[side]
    k = count[side]
    count[side] += 1
    nets = [start] + [f"{prefix}_{n}" for n in range(1, DEGENERATION_SEGMENTS)] + ["VSS"]
    near, far = (nets[k], nets[k + 1]) if k % 2 == 0 else (nets[k + 1], nets[k])
    heads["near"].append(near)
    heads["far"].append(far)

# Join neighbours on li1, and the rest on a met1 track outside the heads
for end, direction in (("near", -1), ("far", 1)):
    spans = []
    for net in set(heads[end]) - {"VSS", "sdp", "sdn"}:
        positions = [p for p, n in enumerate(heads[end]) if n == net]
        assert len(positions) == 2, (net, positions)
        first, second = positions
        y = getattr(segments[first], end)
        if second == first + 1:
            join_heads(d, segments[first].x, segments[second].x, y, RES_WIDTH)
            continue
        track = y + direction * TRACK
        for p in positions:
            d.vwire("met1", segments[p].x, y, track, 0.3)
        d.hwire("met1", track, segments[first].x - 0.15, segments[second].x + 0.15, 0.3)
        spans.append((first, second))
    spans.sort()
    assert all(a[1] < b[0] for a, b in zip(spans, spans[1:])), spans
for p in range(len(heads["far"]) - 1):
    if heads["far"][p] == heads["far"][p + 1] == "VSS":
        join_heads(d, segments[p].x, segments[p + 1].x, segments[p].far, RES_WIDTH)

# Strap the dummies end to end, and take the VSS heads on met2 to M6's ring
for p, side in enumerate(DEGENERATION_ORDER):
    if side == "D":
        d.vwire("met1", segments[p].x, segments[p].near, segments[p].far, 0.3)
        d.via1(segments[p].x, segments[p].far)
vss_y = segments[0].far
drop_x = m6.ring[0] + 3.0
d.hwire("met2", vss_y, segments[0].x - 0.16, drop_x + 0.16, 0.32)
d.vwire("met2", drop_x, m6.ring[3] - 0.25, vss_y, 0.32)
d.via1(drop_x, m6.ring[3] - 0.25)

# Bring the chain starts down to their lines
for net in ("sdp", "sdn"):
    segment = segments[heads["near"].index(net)]
    d.via1(segment.x, segment.near)
    d.square("met2", segment.x, segment.near, 0.37)
    to_bus(net, segment.x, segment.near, layer="met2")
    d.label("met2", net, segment.x, segment.near)

# Draw the zero resistor under the Miller capacitor, near heads at the top
print("drawing Miller capacitor and zero resistor")
zero_x, zero_y = 1.0, FLOOR + 0.2 + HEAD + ZERO_LENGTH
zero = resistor_row(d, zero_x, zero_y, RES_WIDTH, RES_PITCH, [ZERO_LENGTH] * ZERO_SEGMENTS, direction=-1)
for p in range(ZERO_SEGMENTS - 1):
    end = "far" if p % 2 == 0 else "near"
    join_heads(d, zero[p].x, zero[p + 1].x, getattr(zero[p], end), RES_WIDTH)
for segment in (zero[0], zero[-1]):
    d.via1(segment.x, segment.near)
    d.via2(segment.x, segment.near)
d.label("met2", "zero", zero[0].x, zero[0].near)
to_bus("VO", zero[-1].x, zero[-1].near)

# Place the capacitor above the tail cascode with its bottom plate on zero
mim_y = max(zero_y + HEAD + 2.2, tail_cascode.ring[3] + 2.0)
bottom, top = mim(d, 0.0, mim_y, 45.0, 45.0)
d.vwire("met3", zero[0].x, zero[0].near, bottom[1] + 0.5, 0.5)

# Take the top plate out to the right on met4, then down to G2
exit_x, exit_y = bottom[2] + 2.0, top[1] + 10.0
d.hwire("met4", exit_y, top[2] - 1.0, exit_x + 0.2, 0.5)
d.via3(exit_x, exit_y)
to_bus("G2", exit_x, exit_y)

# Draw the pins and buses
print("drawing pins and buses")
for net, x, width in PINS:
    d.pad(net, x, 0.0, width)
    to_bus(net, x, 1.0)
for net, xs in bus_taps.items():
    d.hwire("met2", bus_y[net], min(xs) - 0.3, max(xs) + 0.3, 0.5)

# Check that no two channel verticals meet
channel.sort()
for (xa, net_a), (xb, net_b) in zip(channel, channel[1:]):
    assert xb - xa >= 0.9 or net_a == net_b, (xa, net_a, xb, net_b)

d.write(OUTPUT)
