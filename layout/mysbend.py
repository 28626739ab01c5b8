# Mysbend top cell and its abstract

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Drawing, snap  # noqa: E402

FOLDER = "build/layout"
OUTPUT = f"{FOLDER}/mysbend.gds"
ABSTRACT = f"{FOLDER}/mysbend.lef"
PIN_TEXT = (70, 5)

# Blocks along the channel: the core below it, the others above it at these x positions
# The converter's and start-up's pads lie right of the core's pair pads (237 to 250 um), so that no
# stub from above reaches down past a core stub at the same x.
CORE = "mysbend_core"
ABOVE = {"mysbend_amplifier": 0.0, "mysbend_converter": 206.0, "mysbend_startup": 413.2}

# Channel trunks from the bottom up, with the block pads that each joins
# A port trunk also runs to the left edge, where the IP's pin sits.
TRUNKS = [
    ("VSS", [("mysbend_core", "VSS"), ("mysbend_amplifier", "VSS"), ("mysbend_startup", "VSS"), ("mysbend_converter", "VSS")]),
    ("VREF", [("mysbend_core", "VREF"), ("mysbend_converter", "VREF")]),
    ("VO", [("mysbend_core", "VO"), ("mysbend_amplifier", "VO"), ("mysbend_startup", "VO")]),
    ("E3", [("mysbend_core", "E3"), ("mysbend_converter", "E3")]),
    ("TAIL", [("mysbend_core", "TAIL"), ("mysbend_amplifier", "TAIL")]),
    ("G2", [("mysbend_core", "DP"), ("mysbend_amplifier", "DP"), ("mysbend_amplifier", "G2"), ("mysbend_startup", "G2")]),
    ("DN", [("mysbend_core", "DN"), ("mysbend_amplifier", "DN")]),
    ("VP", [("mysbend_amplifier", "VP"), ("mysbend_startup", "VP"), ("mysbend_converter", "VP"), ("mysbend_converter", "VP_DRIVE")]),
    ("RUN", [("mysbend_startup", "RUN"), ("mysbend_converter", "RUN")]),
    ("READY", [("mysbend_startup", "READY"), ("mysbend_converter", "READY")]),
    ("EN", [("mysbend_startup", "EN")]),
    ("RANGE", [("mysbend_converter", "RANGE")]),
    ("IREF", [("mysbend_converter", "IREF")]),
    ("VDD", [("mysbend_amplifier", "VDD"), ("mysbend_startup", "VDD"), ("mysbend_converter", "VDD")]),
]
PORTS = {"VDD": "INOUT POWER", "VSS": "INOUT GROUND", "EN": "INPUT SIGNAL", "RANGE": "INPUT SIGNAL", "VREF": "OUTPUT SIGNAL", "IREF": "OUTPUT SIGNAL"}
SUPPLIES = ("VDD", "VSS")
PIN_LENGTH = 3.0
METALS = {"li1": "li", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}

d = Drawing("mysbend")


def place(name, x, y):
    """Read a block's GDS into the top layout and place it with its lower left corner at (x, y)."""
    block = db.Layout()
    block.read(f"{FOLDER}/{name}.gds")
    cell = d.layout.create_cell(name)
    cell.copy_tree(block.cell(name))
    box = cell.dbbox()
    d.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.bottom)))
    return cell, x - box.left, y - box.bottom


def pads(cell, dx, dy):
    """Each port pad of a placed block in the top's coordinates, from its label at the pad's centre."""
    found = {}
    for shape in cell.shapes(d.layout.layer(*PIN_TEXT)).each():
        if shape.is_text():
            x, y = shape.text.x * d.layout.dbu + dx, shape.text.y * d.layout.dbu + dy
            half = 3.0 if shape.text.string in SUPPLIES else 1.0
            found[shape.text.string] = db.DBox(x - half, y - 1.0, x + half, y + 1.0)
    return found


def via3_array(x1, y1, x2, y2):
    d.cuts("via3", x1 + 0.09, y1 + 0.09, x2 - 0.09, y2 - 0.09, 0.2, 0.4)


# Place the core, then the other blocks above the channel
print("placing blocks")
core, core_dx, core_dy = place(CORE, 0.0, 0.0)
pad_at = {CORE: pads(core, core_dx, core_dy)}
channel_bottom = core.dbbox().top + core_dy
trunk_y = {}
y = channel_bottom + 3.0
for net, _ in TRUNKS:
    width = 4.0 if net in SUPPLIES else 1.0
    trunk_y[net] = (y, y + width)
    y += width + 1.5
channel_top = y + 2.0
for name, x in ABOVE.items():
    cell, dx, dy = place(name, x, channel_top)
    pad_at[name] = pads(cell, dx, dy)

# Drop a met4 stub from each pad onto its trunk, and run the trunk between its ends
print("joining blocks")
stubs = []
for net, ends in TRUNKS:
    bottom, top = trunk_y[net]
    xs = [0.0] if net in PORTS else []
    for block, port in ends:
        pad = pad_at[block][port]
        xs += [pad.left, pad.right]
        if pad.bottom >= channel_top - 0.01:
            stub_bottom, stub_top = bottom, pad.top
        else:
            stub_bottom, stub_top = pad.bottom, top
        d.box("met4", pad.left, stub_bottom, pad.right, stub_top)
        via3_array(pad.left, pad.bottom, pad.right, pad.top)
        via3_array(pad.left, bottom, pad.right, top)
        stubs.append((net, pad.left, stub_bottom, pad.right, stub_top))
    d.box("met3", min(xs), bottom, max(xs), top)

# Two stubs of different nets must not touch
for k, (net, x1, y1, x2, y2) in enumerate(stubs):
    for other, u1, v1, u2, v2 in stubs[k + 1:]:
        if net != other and x1 < u2 + 0.3 and u1 < x2 + 0.3 and y1 < v2 + 0.3 and v1 < y2 + 0.3:
            raise SystemExit(f"the stubs of {net} and {other} touch near x = {x1:.2f} um; move a block")

# Label the ports at the left edge
for net, (bottom, top) in trunk_y.items():
    if net in PORTS:
        d.label("met3", net, PIN_LENGTH / 2, (bottom + top) / 2)

d.write(OUTPUT)

# Write the abstract: the size, a pin on the end of each port trunk, and every metal as obstruction
print("writing abstract")
box = d.top.dbbox()
pins = {net: db.DBox(0.0, trunk_y[net][0], PIN_LENGTH, trunk_y[net][1]) for net in PORTS}
lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "MACRO mysbend", "  CLASS BLOCK ;",
         f"  ORIGIN {0.0 - box.left + 0.0:.3f} {0.0 - box.bottom + 0.0:.3f} ;", f"  SIZE {box.width():.3f} BY {box.height():.3f} ;"]
for net, usage in PORTS.items():
    direction, use = usage.split()
    pin = pins[net]
    lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT", "      LAYER met3 ;",
              f"        RECT {pin.left:.3f} {pin.bottom:.3f} {pin.right:.3f} {pin.top:.3f} ;", "    END", f"  END {net}"]
lines.append("  OBS")
for lef_name, layer in METALS.items():
    metal = db.Region(d.top.begin_shapes_rec(d.index[layer]))
    if metal.is_empty():
        continue
    cover = db.Region(metal.bbox())
    if layer == "met3":
        for pin in pins.values():
            cover -= db.Region(pin.to_itype(d.layout.dbu))
    lines.append(f"    LAYER {lef_name} ;")
    for polygon in cover.each():
        for piece in polygon.decompose_trapezoids():
            part = piece.bbox().to_dtype(d.layout.dbu)
            lines.append(f"      RECT {part.left:.3f} {part.bottom:.3f} {part.right:.3f} {part.top:.3f} ;")
lines += ["  END", "END mysbend", "", "END LIBRARY", ""]
with open(ABSTRACT, "w") as stream:
    stream.write("\n".join(lines))
print(f"wrote {ABSTRACT}, {len(PORTS)} pins")
