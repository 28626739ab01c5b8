# Layout notes

Every block of Mysbend is drawn by a short klayout.db script in `layout/`, on the primitives of
`layout/devices.py`. This page gives the geometry of those primitives and the rules that shaped
the blocks. Each geometry below passed KLayout's DRC deck and Magic's full rules with no error,
and netgen's LVS, in `signoff run --only drc,lvs`. The primitives were first checked on scratch
cells of their own (two PMOS fingers W = 2 L = 0.5, two NMOS fingers W = 4 L = 4 and W = 0.42
L = 20, res_high_po rows at w = 1 and w = 1.41 with shorted dummies, and a 20 x 20 MIM), which
are not kept. Every block's own configuration in `signoff/` checks the same geometry in CI. All
sizes are in um, on the 0.005 grid.

## 5 V MOS finger rows

`mos_array` draws rows of fingers of one W and L in one tap ring, with a tap strip between rows.

| Feature | Value |
|---|---|
| source or drain at a row end, between two gates | 0.50, 0.80 |
| licon column | 0.17 at a 0.34 pitch, 0.10 from the diffusion ends |
| li1 column, met1 column | 0.33 wide, 0.29 wide with mcon at a 0.36 pitch |
| gate end cap below the diffusion | 0.13 |
| gate head | poly 1.0 above the diffusion, licon row 0.665 above it, npc 0.10 round the row |
| gate pad | met1 at least 0.29 x 0.30, li1 at least 0.33 wide for L = 0.5 and 1 |
| ring | tap 0.50 wide, licons at a 0.6 pitch on all four sides, li1 and met1 all round |
| ring clearance | 0.8 at the sides, 1.2 below the diffusion, 1.0 above the gate heads (defaults) |
| row implant | 0.40 past the diffusion (less where the clearance is smaller), abutting the ring's implant |
| PMOS | n-tap ring in an n-well 0.33 past the ring, hvi equal to the n-well |
| NMOS | p-tap ring with psdm, hvi 0.33 past the ring, no well |

The NMOS needs no more than the PMOS's rules with the implants swapped: a p-tap ring under psdm,
nsdm over the fingers, and hvi over both. Without hvi either device is read as a legal thin-oxide
device, which DRC passes and LVS refuses.

Rules met while drawing the blocks:
- Magic's LU.3 wants every p+ diffusion within 15 um of an n-tap contact. A row of ten PMOS
  fingers of W = 30 fails it, and W = 25 passes, so the amplifier's PMOS fingers are 15/6.
- A lone via2 leaves a met3 square of 0.16 um2, under the 0.24 um2 minimum area of met3. Run the
  met3 wire over every via2 that it serves.
- Two rings of one type may touch edge to edge, each drawn by its own `mos_array`: the strips
  then form a tap 1.0 wide with two licon rows. Sharing one strip breaks licon spacing unless the
  cut arrays line up exactly.
- A PMOS ring and an NMOS ring 2.0 apart, tap edge to tap edge, pass. The n-well is then 1.67 from
  the p-tap and the two hvi boxes 1.34 apart.
- via1 and via2 stacked on one spot, on a tap strip, a gate pad or a resistor head, pass.
- Rings of one type may also share a side when each island is drawn with `side = 0.3` and placed
  so that its ring's left edge lies on the previous ring's right edge less 0.5. The shared strips
  are then drawn once, and the implants pass both decks. The converter's cascodes are such
  islands.
- For narrow rows (W = 1), met2 lines fit below the diffusion: `below` is 1.2 plus 0.8 for each
  extra line, and the source and drain columns run down to them on met1. A 0.32 wide met1 gate
  stub over an L = 0.5 gate, 0.195 from the end column, passes.
- A dummy finger whose drain and source are the row's source net (the amplifier's loads, on
  sdp and sdn) is not shorted, so LVS keeps and compares it: the schematic lists it.

## res_high_po segments

`resistor_row` draws vertical segments side by side with a contact head at each end.

| Feature | Value |
|---|---|
| head | poly 2.08 past the end of the 66/13 body marker, li1 over the whole head |
| licon slots | 0.19 x 2.00, 0.08 from the poly end, at a 0.71 pitch across the width (one at w = 1, two at w = 1.41) |
| contact | one mcon with a met1 square 0.29 at the head's centre, 1.04 from the poly end |
| spacing | 0.50 between segments (pitch 1.91 at w = 1.41, 1.5 at w = 1) |
| implants | rpm 0.20, psdm 0.11 and npc 0.095 past the poly, each one box over the row |

Magic reports l as the drawn length of the body marker, so the schematic gives that length.
Neighbouring heads of one net are joined on li1 (`join_heads`); farther ones on a met1 track
0.55 outside the head centres, 0.255 from the mcon squares. A dummy segment has its two heads
joined on met1 and tied to VSS, so LVS drops it.

## MIM capacitor

`mim` draws capm with met3 0.14 round it, via3 0.2 at a 1.0 pitch 0.14 inside capm, and met4
0.065 past the via array. The first terminal in the schematic is the top plate (capm and met4).
A top plate leaves on met4 and drops through a via3 at least 2.0 from the bottom plate, 2.14 from
capm. Without capm, the via3 array joins the two plates, so a capacitor cannot be removed by its
capm layer alone. Bottom plates stacked 1.5 apart, each tied by a met3 tab 2 high, pass, and
unrelated met3 is kept at least 2.8 from capm (Magic's limit is 1.34).

## Pads and the top cell

Every block brings each port to a met3 pad 2 wide and 2 high (6 wide for VDD and VSS) on its edge
that faces the routing channel, labelled with the port's name, with no met4 of the block within
1.5 of it. The top cell lands a via3 array and a straight met4 wire on each pad, and joins the
wires of a net on one met3 trunk in the channel (1.0 wide for signals, 4.0 for the supplies, 1.5
apart). The top passes DRC, LVS and extraction flattened, with its blocks 8 um apart or more.

## Resistance extraction

Magic's resistance extraction (`parasitics = "rc"`) fails on the core: signoff reports that it
changed the circuit, with four PNP device classes in the layout against three in the schematic
and one net more. The core and every other block therefore keep capacitance extraction ("c").
