# Mysbend start-up layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Drawing, mos_array

OUTPUT = "build/layout/mysbend_startup.gds"

# Device rows: gate nets, then source and drain nets, bottom row first
CHAIN_ROWS = [
    ("VSS VSS VSS", "kick pu8 pu7 pu6"),
    ("VSS VSS VSS", "pu3 pu4 pu5 pu6"),
    ("VSS VSS VSS", "pu3 pu2 pu1 VDD"),
]
DETECTOR_ROW = [("VO kick kick", "kick VSS G2 VSS")]
KICK_VP_ROW = [("kick", "VSS VP")]
RUN_N_ROW = [("kick", "VSS RUN")]
RUN_P_ROW = [("kick", "VDD RUN")]

# Ring corner, well gap and pads (um)
LEFT = 0.33
BOTTOM = 4.0
WELL_GAP = 2.0
PAD_Y = 1.0
PAD = 2.0
WIDE_PAD = 6.0

d = Drawing("mysbend_startup")


def ring_origin(x1, y1):
    """Device origin for a ring whose lower left corner is (x1, y1), at the default clearances."""
    return x1 + 1.3, y1 + 1.7


def column(row, net):
    return [x for x, name in row.columns if name == net]


def to_ring(x, row):
    """met1 from a column down into the tap strip below its row."""
    d.vwire("met1", x, row.base - 1.45, row.base + 0.05, 0.29)


# Draw the detector and G2 kick, with the VP kick above and the RUN inverter's NMOS beside
print("drawing NMOS rings")
detector_array = mos_array(d, *ring_origin(LEFT, BOTTOM), "n", 2.0, 20.0, DETECTOR_ROW)
detector_row = detector_array.rows[0]
vp_array = mos_array(d, *ring_origin(LEFT, detector_array.ring[3]), "n", 0.6, 20.0, KICK_VP_ROW)
vp_row = vp_array.rows[0]
run_n_array = mos_array(d, *ring_origin(detector_array.ring[2], BOTTOM), "n", 1.0, 1.0, RUN_N_ROW)
run_n_row = run_n_array.rows[0]

# Draw the starved pull-up above the well gap, with the RUN inverter's PMOS beside
print("drawing PMOS rings")
well_bottom = vp_array.ring[3] + WELL_GAP
chain_array = mos_array(d, *ring_origin(LEFT, well_bottom), "p", 0.42, 20.0, CHAIN_ROWS)
chain = chain_array.rows
run_p_array = mos_array(d, *ring_origin(chain_array.ring[2], well_bottom), "p", 1.0, 1.0, RUN_P_ROW)
run_p_row = run_p_array.rows[0]

# Tie sources to their rings
print("joining sources to the rings")
for x in column(detector_row, "VSS"):
    to_ring(x, detector_row)
to_ring(column(vp_row, "VSS")[0], vp_row)
to_ring(column(run_n_row, "VSS")[0], run_n_row)
to_ring(column(run_p_row, "VDD")[0], run_p_row)
to_ring(column(chain[2], "VDD")[0], chain[2])

# Tie the chain's gates to VSS and join its rows
print("wiring the chain")
tie_x = chain[0].gates[0][0]
for row in chain:
    d.hwire("met1", row.contact_y, row.gates[0][0], row.gates[-1][0], 0.3)
    d.stack(tie_x, row.contact_y)
tie_y = vp_array.ring[3] - 0.25
d.stack(tie_x, tie_y)
d.vwire("met3", tie_x, tie_y, chain[2].contact_y, 0.4)
for lower, upper, net in ((chain[0], chain[1], "pu6"), (chain[1], chain[2], "pu3")):
    x = column(lower, net)[0]
    d.via1(x, lower.base + 0.21)
    d.via1(x, upper.base + 0.21)
    d.vwire("met2", x, lower.base + 0.21, upper.base + 0.21, 0.3)

# Run kick from the chain's end to the detector's drain, then through the well gap to every kick gate
print("wiring kick")
kick_x = column(chain[0], "kick")[0]
kick_top = chain[0].base + 0.21
d.via1(kick_x, kick_top)
detector_y = detector_row.base + 1.0
d.via1(kick_x, detector_y)
d.vwire("met2", kick_x, detector_y, kick_top, 0.3)

# Land on the VP kick's gate pad near its left end
vp_gate_x = vp_row.gates[0][0] - 9.0
d.via1(vp_gate_x, vp_row.contact_y)
d.hwire("met2", vp_row.contact_y, kick_x, vp_gate_x, 0.3)

kick_gates = [x for x, net in detector_row.gates if net == "kick"]
d.hwire("met1", detector_row.contact_y, kick_gates[0], kick_gates[-1], 0.3)
d.via1(kick_gates[0], detector_row.contact_y)

gap_y = (vp_array.ring[3] + well_bottom) / 2
run_gate_x = run_n_row.gates[0][0]
d.hwire("met2", gap_y, kick_x - 0.15, run_gate_x + 0.15, 0.3)
d.vwire("met2", kick_gates[0], detector_row.contact_y, gap_y, 0.3)
d.via1(run_gate_x, run_n_row.contact_y)
d.via1(run_gate_x, run_p_row.contact_y)
d.vwire("met2", run_gate_x, run_n_row.contact_y, run_p_row.contact_y, 0.3)
d.label("met2", "kick", (kick_x + kick_gates[0]) / 2, gap_y)

# Join both inverter drains and drop RUN to its pad
run_x = column(run_n_row, "RUN")[0]
d.via1(run_x, run_n_row.base + 0.5)
d.via1(run_x, run_p_row.base + 0.5)
d.vwire("met2", run_x, PAD_Y, run_p_row.base + 0.5, 0.3)

# Drop the ports to their pads on the bottom edge
print("drawing pads")
drops = {
    "VO": (detector_row.gates[0][0], detector_row.contact_y),
    "VP": (column(vp_row, "VP")[0], vp_row.base + 0.3),
    "G2": (column(detector_row, "G2")[0], detector_row.base + 1.0),
}
for net, (x, y) in drops.items():
    d.via1(x, y)
    d.vwire("met2", x, PAD_Y, y, 0.3)
pads = {net: (x, PAD) for net, (x, _) in drops.items()}
pads["RUN"] = (run_x, PAD)

vss_x = kick_gates[0]
strip_y = detector_array.ring[1] + 0.25
for x in (vss_x - 0.5, vss_x + 0.5):
    d.stack(x, strip_y)
d.vwire("met3", vss_x, PAD_Y, strip_y, 1.4)
pads["VSS"] = (vss_x, WIDE_PAD)

vdd_x = (column(detector_row, "G2")[0] + detector_array.ring[2]) / 2
vdd_y = chain_array.ring[1] + 0.25
d.stack(vdd_x, vdd_y)
d.vwire("met3", vdd_x, PAD_Y, vdd_y, 0.4)
pads["VDD"] = (vdd_x, WIDE_PAD)

for net, (x, width) in pads.items():
    if net not in ("VSS", "VDD"):
        d.via2(x, PAD_Y)
    d.pad(net, x, 0.0, width)
    print(f"pad {net} at ({x:.3f}, {PAD_Y:.3f})")

d.write(OUTPUT)
