# Mysbend drawing primitives

import os
from dataclasses import dataclass, field

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
HEAD = 2.08


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One cell of a new layout, with boxes snapped to the grid and exact repeats dropped."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*spec) for layer, spec in LAYERS.items()}
        self.drawn = set()

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if (layer, x1, y1, x2, y2) not in self.drawn:
            self.drawn.add((layer, x1, y1, x2, y2))
            self.top.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, layer, x1, y1, x2, y2, size, pitch):
        """Centred array of square cuts inside a box."""
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.29)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, 0.32)
        self.square("met2", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.37)
        self.square("met3", x, y, 0.4)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("met3", x, y, 0.5)
        self.square("met4", x, y, 0.4)

    def stack(self, x, y):
        """via1 and via2 on one spot, from met1 up to met3."""
        self.via1(x, y)
        self.via2(x, y)

    def pad(self, net, x, y, width=2.0):
        """Port pad on met3, 2 um high with its bottom edge at y, labelled at its centre."""
        self.box("met3", x - width / 2, y, x + width / 2, y + 2.0)
        self.label("met3", net, x, y + 1.0)

    def vwire(self, layer, x, y1, y2, width):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def hwire(self, layer, y, x1, x2, width):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def region(self, layer):
        return db.Region(self.top.shapes(self.index[layer]))

    def fill(self, layer, region):
        self.top.shapes(self.index[layer]).insert(region)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"wrote {path}, {box.width():.2f} x {box.height():.2f} um, from ({box.left:.2f}, {box.bottom:.2f})")


# MOS finger rows

END = 0.5
MIDDLE = 0.8
GATE_TOP = 1.0
STRIP = 0.5


@dataclass
class MosRow:
    base: float
    top: float
    columns: list
    gates: list
    contact_y: float


@dataclass
class MosArray:
    ring: tuple
    rows: list = field(default_factory=list)


def row_width(fingers, length):
    return 2 * END + fingers * length + (fingers - 1) * MIDDLE


def mos_array(drawing, x0, y0, kind, width, length, rows, side=0.8, below=1.2, above=1.0):
    """Rows of 5 V MOS fingers in one tap ring, with a tap strip between rows.

    Each row is (gate nets, source and drain nets), fingers left to right. Every source and
    drain region gets a met1 column over its whole width, and every gate a contact head above
    the diffusion with a met1 pad. The ring is an n-tap in an n-well for "p" and a p-tap for "n",
    with li1 and met1 all round; the caller joins it to its net. hvi covers everything.
    """
    d = drawing
    rows = [tuple(nets.split() if isinstance(nets, str) else list(nets) for nets in row) for row in rows]
    fingers = len(rows[0][0])
    span = row_width(fingers, length)
    pitch = below + width + GATE_TOP + above + STRIP
    ring = (x0 - side - STRIP, y0 - below - STRIP, x0 + span + side + STRIP, y0 + len(rows) * pitch - below)
    array = MosArray(ring)
    own, other = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")

    for k, (gates, regions) in enumerate(rows):
        assert len(gates) == fingers and len(regions) == fingers + 1, (gates, regions)
        base = y0 + k * pitch
        d.box("diff", x0, base, x0 + span, base + width)
        d.box(own, x0 - min(0.4, side / 2), base - min(0.4, below / 2), x0 + span + min(0.4, side / 2),
              base + width + GATE_TOP + min(0.5, above / 2))
        d.box("npc", x0, base + width + 0.565, x0 + span, base + width + 0.935)
        contact_y = base + width + 0.75

        # Gates with a contact head above the diffusion
        gate_list = []
        for g, net in enumerate(gates):
            left = x0 + END + g * (length + MIDDLE)
            centre = left + length / 2
            d.box("poly", left, base - 0.13, left + length, base + width + GATE_TOP)
            d.cuts("licon", left + 0.1, base + width + 0.665, left + length - 0.1, base + width + 0.835, 0.17, 0.34)
            half = max(length / 2 - 0.1, 0.165)
            d.box("li", centre - half, base + width + 0.585, centre + half, base + width + 0.915)
            d.cuts("mcon", centre - half + 0.2, base + width + 0.665, centre + half - 0.2, base + width + 0.835, 0.17, 0.36)
            half = max(length / 2 - 0.2, 0.145)
            d.box("met1", centre - half, base + width + 0.6, centre + half, base + width + 0.9)
            gate_list.append((centre, net))

        # Source and drain columns
        column_list = []
        for r, net in enumerate(regions):
            if r == 0:
                left, right = x0, x0 + END
            elif r == fingers:
                left, right = x0 + span - END, x0 + span
            else:
                left = x0 + END + r * length + (r - 1) * MIDDLE
                right = left + MIDDLE
            x = (left + right) / 2
            d.cuts("licon", x - 0.085, base + 0.1, x + 0.085, base + width - 0.1, 0.17, 0.34)
            d.box("li", x - 0.165, base + 0.02, x + 0.165, base + width - 0.02)
            d.cuts("mcon", x - 0.085, base + 0.15, x + 0.085, base + width - 0.15, 0.17, 0.36)
            d.vwire("met1", x, base + 0.05, base + width - 0.05, 0.29)
            column_list.append((x, net))
        array.rows.append(MosRow(base, base + width, column_list, gate_list, contact_y))

    # Tap ring with a strip between rows, so every diffusion is near a tap contact
    x1, y1, x2, y2 = ring
    strips = [(x1, y0 + k * pitch - below - STRIP, x2, y0 + k * pitch - below) for k in range(len(rows) + 1)]
    sides = [(x1, y1, x1 + STRIP, y2), (x2 - STRIP, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in strips + sides:
        d.box("tap", sx1, sy1, sx2, sy2)
        d.box("li", sx1, sy1, sx2, sy2)
        d.box("met1", sx1, sy1, sx2, sy2)
    for sx1, sy1, sx2, sy2 in strips:
        d.cuts("licon", x1 + 0.7, sy1 + 0.165, x2 - 0.7, sy2 - 0.165, 0.17, 0.6)
        d.cuts("mcon", x1 + 0.7, sy1 + 0.165, x2 - 0.7, sy2 - 0.165, 0.17, 1.2)
    for sx1, sy1, sx2, sy2 in sides:
        d.cuts("licon", sx1 + 0.165, y1 + 0.7, sx2 - 0.165, y2 - 0.7, 0.17, 0.6)
        d.cuts("mcon", sx1 + 0.165, y1 + 0.7, sx2 - 0.165, y2 - 0.7, 0.17, 1.2)

    # Ring implant round the row implants, then the well and the thick-oxide marker
    implant = db.Region(db.DBox(x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125).to_itype(d.layout.dbu))
    implant -= d.region(own) & implant
    d.fill(other, implant)
    if kind == "p":
        d.box("nwell", x1 - 0.33, y1 - 0.33, x2 + 0.33, y2 + 0.33)
    d.box("hvi", x1 - 0.33, y1 - 0.33, x2 + 0.33, y2 + 0.33)
    return array


# Poly resistor segments

@dataclass
class Segment:
    x: float
    near: float
    far: float


def resistor_row(drawing, x0, y0, width, pitch, lengths, direction=1):
    """Vertical res_high_po segments side by side, each with a contact head at both ends.

    The near heads sit below y0 for direction 1 (above it for -1) and the bodies run away from
    it. Each head gets li1 over its whole area and one mcon with a met1 square at its centre.
    Returns the centre of each segment's near and far contact. RPM, PSDM and NPC are one box
    over the row, because separate boxes break their spacing rules between about 0.2 and 1.2 um.
    """
    d = drawing
    slots = max(1, int((width - 0.35) / 0.71 + 1e-6) + 1)
    slot_left = (width - (slots - 1) * 0.71 - 0.19) / 2

    def y(local):
        return y0 + direction * local

    segments = []
    for position, length in enumerate(lengths):
        left = x0 + position * pitch
        centre = left + width / 2
        d.box("poly", left, y(-HEAD), left + width, y(length + HEAD))
        d.box("polyres", left, y(0), left + width, y(length))
        for start, stop, li_start, li_stop in ((-HEAD, 0.0, -HEAD, 0.08), (length, length + HEAD, length - 0.08, length + HEAD)):
            d.box("li", left, y(li_start), left + width, y(li_stop))
            slot = (start + 0.08, stop) if start < 0 else (start, stop - 0.08)
            for s in range(slots):
                offset = slot_left + s * 0.71
                d.box("licon", left + offset, y(slot[0]), left + offset + 0.19, y(slot[1]))
        near, far = y(-HEAD / 2), y(length + HEAD / 2)
        d.mcon(centre, near)
        d.mcon(centre, far)
        segments.append(Segment(centre, near, far))

    far_end = max(lengths) + HEAD
    x1, x2 = x0, x0 + (len(lengths) - 1) * pitch + width
    for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        d.box(layer, x1 - margin, y(-HEAD - margin), x2 + margin, y(far_end + margin))
    return segments


def join_heads(drawing, first, second, y, width):
    """li1 across the gap between two neighbouring heads at the same end."""
    drawing.box("li", first - width / 2, y - HEAD / 2, second + width / 2, y + HEAD / 2)


# MIM capacitor

def mim(drawing, x0, y0, width, height, via_pitch=1.0):
    """cap_mim_m3_1 with its met3 bottom plate 0.14 round capm and met4 over a via3 array.

    Returns the bottom plate's and the top plate's boxes.
    """
    d = drawing
    d.box("met3", x0, y0, x0 + width + 0.28, y0 + height + 0.28)
    d.box("capm", x0 + 0.14, y0 + 0.14, x0 + width + 0.14, y0 + height + 0.14)
    d.cuts("via3", x0 + 0.28, y0 + 0.28, x0 + width, y0 + height, 0.2, via_pitch)
    d.box("met4", x0 + 0.215, y0 + 0.215, x0 + width + 0.065, y0 + height + 0.065)
    return (x0, y0, x0 + width + 0.28, y0 + height + 0.28), (x0 + 0.215, y0 + 0.215, x0 + width + 0.065, y0 + height + 0.065)
