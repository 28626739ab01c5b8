# Mysbend

Mysbend is the reference and bias generator of a battery-powered 2.4 GHz low-energy radio on
SKY130. It delivers VREF = 1.200 V to the radio's LDOs and ADC, and a reference current IREF of
10 uA (RANGE low, sniff) or 40 uA (RANGE high, LNA and VCO current DACs running), from 2.7 V to
3.6 V over -40 C to 125 C, untrimmed. EN low powers the IP down to a few nA for the radio's deep
sleep. The circuit is hand-written SPICE on the kit's 5 V MOS
devices (nfet_g5v0d10v5, pfet_g5v0d10v5), the vertical pnp_05v5, res_high_po and the MIM
capacitor cap_mim_m3_1.

```
 VDD ─┬──────────────┬────────────────────────────┬──────────────────┐
      │              │                            │                  │
  ┌───┴─────┐  VP ┌──┴────────────┐   VO    ┌─────┴──────┐  VREF ┌──┴────────────┐
  │ startup │────►│ amplifier     │────────►│ core       │──────►│ converter     │──► IREF
  │ senses  │ G2  │ two-stage     │◄────────│ 1:8 PNP,   │       │ folded OTA,   │
  │ VO,     │────►│ Miller, bias  │ TAIL,   │ resistors, │       │ R_U, cascoded │◄── RANGE
  │ kicks;  │     │ from VP       │ DP, DN  │ input pair │       │ 1 or 4 units, │
  │ EN in,  │     │               │         │            │       │ enabled by    │
  │ READY   │     │               │         │            │       │ READY         │
  └─────────┘     └───────────────┘         └────────────┘       └──────┬────────┘
       ▲                  ▲                       │ VREF to the LDOs    │ VP (bias for all)
       └──────────────────┴───────────────────────┼─────────────────────┘
                                                  ▼
```

The core is a 1:8 pair of pnp_05v5 units with two curvature terms. The amplifier holds the
emitter nodes A and B equal, so I = VT ln 8 / R1 flows in each branch, and the top of R_A sits at
VEB1 + R_B (IB1 + IB2 + IB3) + (R_A/R1) VT ln 8 + (R_A/R_NL) VT ln((I1/I3)(IS3/IS1)). The base
resistor R_B carries the PNPs' base currents, about 10 mV at 27 C, whose convex shape cancels part
of the concave T ln T term of VEB. That term is kept small because beta spreads from 0.44 to 1.84
times its typical value over the kit's process sections. The second term holds no beta. A third
PNP, Q3 (two units on Q1's centroid, base on the shared base node), runs at I3, a whole unit
current copied from VP, and two equal resistors R_NL join A and B to its emitter E3. I1 goes as
T / R1 and I3 as 1 / R_U, with R1 and R_U of the same poly, so the last term is convex in T and
free of the poly's spread. While the start-up kick acts, I3 is switched off through RUN, which is
high once the kick has let go and EN is high.

With both terms the core's zero-TC top sits near the bandgap voltage, so the core hangs from the
divider's tap. The amplifier drives VO at the top of R7, R_A and R_A' start at the tap, and VREF is
taken from VO behind a 3 us RC filter (R_F and C_F), so VREF = V(tap) (1 + R7/R8) plus R7 times
the core's current. The amplifier's first-stage load is degenerated (gm R of 3.4), and its tail is
half a unit, because R_NL raises the gain from the amplifier's offset and noise to VREF to about
17. The converter forces VREF across R_U (about 120 kohm), so its unit current is VREF / R_U =
10 uA, and every bias current of the IP is a copy of that unit from the gate line VP. The start-up
pulls VP and G2 low until VO passes 0.75 V to 1.13 V (depending on corner and temperature), and
then draws only its starved pull-up current. IREF's output units are switched at their cascode
gates by READY, which follows RUN after 15 us to 26 us, so that they never connect while VP still
sits at its kicked level.

EN low pulls VP to VDD, which turns every copy of the unit off, pulls G2 and VO to VSS, so VREF
falls through R_F, and holds the kick node high with the kicks cut from VP and G2. When EN rises,
the kick acts at once, and after a long power-down the IP starts as it does from a supply ramp.
RUN is NOR(kick, ENB), so a short EN pulse during a kick cannot release the kick early.

Every block is drawn by a short klayout.db script in `layout/`, and `layout/mysbend.py` places the
four blocks, joins them and writes the IP's GDS and its LEF abstract. The whole IP is 478.4 um by
338.7 um (0.162 mm2). Every figure below is taken with every block simulated from the extraction of
its layout.

![Drawn IP](doc/layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 2.7 V to 3.6 V |
| VSS | supply | ground and substrate |
| EN | input | 1 runs, 0 powers down (VREF to VSS, IREF off, a few nA); CMOS levels VSS and VDD; tie to VDD for always on (for supply ramps slower than 10 us, see Power-down and wake-up in the datasheet) |
| RANGE | input | 0 selects 10 uA, 1 selects 40 uA; CMOS levels VSS and VDD |
| VREF | output | 1.200 V; drives MOS gates only, at most 10 nA and 1 pF to 10 pF |
| IREF | output | sourced current into a node between 0.5 V and VDD - 1.2 V |

## Results

Every figure below comes from `signoff run` on signoff/mysbend.toml (tt, ss, ff) and
signoff/mysbend_skew.toml (sf, fs) in the working checkout at commit ea85405, and the model's
rows from `signoff sim signoff/mysbend.toml model --corner tt,ss,ff` at the same commit. In those
runs every block is simulated from the extraction of its layout, with capacitance only. The
corners are tt (3.0 V, 27 C), ss (2.7 V, -40 C, res and cap high), ff (3.6 V, 125 C, res and cap
low), sf (2.7 V, -40 C, res high) and fs (2.7 V, 125 C, res low). Rows with a temperature of their
own run at that temperature at each corner.

| Row | Limit | tt | ss | ff | sf | fs | Bench |
|---|---|---|---|---|---|---|---|
| VREF at 27 C | 1.185 V to 1.215 V | 1.1969 V | 1.1959 V | 1.1981 V | 1.2041 V | 1.1945 V | vref |
| VREF mismatch sigma, 50 samples, 27 C | at most 9 mV | 7.0 mV | | | | | vref |
| Temperature coefficient, box, -40 C to 125 C | at most 45 ppm/C | 11.2 | 11.3 | 11.1 | 26.3 | 18.0 | tc |
| Temperature coefficient at typical (stretch) | at most 12 ppm/C | 11.2 | | | | | tc |
| DC PSRR, 2.7 V to 3.6 V | at least 50 dB | 105.1 dB | 90.1 dB | 95.0 dB | 88.0 dB | 96.8 dB | psrr |
| PSRR at 1 MHz (stretch) | at least 25 dB | 47.8 dB | | | | | psrr |
| Range ratio at -40 C, 27 C and 125 C | 3.88 to 4.12 | 3.9998 | 3.9998 | 3.9998 | 3.9998 | 3.9998 | ratio |
| Range ratio mismatch sigma/mean, 50 samples | at most 0.8% | 0.47% | | | | | ratio |
| IREF error at typical | at most 3% | 0.24% | | | | | whole |
| IREF error at every corner | at most 25% | 0.24% | 9.1% | 9.1% | 9.2% | 10.1% | whole |
| Supply current without IREF, both ranges | at most 80 uA | 56.1 uA | | | | | whole |
| Start-up time into 1% | at most 60 us | 37.7 us | 41.2 us | 32.1 us | 41.8 us | 38.9 us | startup |
| Start-up with a 4-sigma amplifier offset, -40 C | at most 60 us | | | 23.0 us | | | startup_offset |
| Bandgap loop phase margin | at least 45 deg | 85.1 deg | 86.7 deg | 81.8 deg | 87.0 deg | 81.6 deg | loop |
| Converter loop phase margin | at least 45 deg | 72.7 deg | 69.2 deg | 76.6 deg | 68.9 deg | 76.9 deg | loop |
| Model against the transistors, worst of 34 temperatures | at most 2 mV | 0.21 mV | 0.19 mV | 0.26 mV | | | model |
| VREF of the model at 27 C (the project's own row) | 1.185 V to 1.215 V | 1.1968 V | 1.1958 V | 1.1981 V | | | model |
| Box coefficient with the R_NL term (the project's own row) | at most 14 ppm/C | 11.2 | 11.3 | 11.1 | | | tc |
| VREF noise, 10 Hz to 100 kHz (the project's own row) | at most 180 uV rms | 152 uV | 137 uV | 173 uV | | | model |
| Core balance above the release level, kick held (the project's own rows) | at least 0.05 V | | 0.280 V | | | 0.464 V | kick_hold |
| VO back within 1% after VP is held at its kicked level (the project's own rows) | at most 60 us | 15.8 us | 15.7 us | 17.0 us | 16.0 us | 16.3 us | vo_recovery |
| Supply current with EN low (the project's own row) | at most 10 nA | 0.42 nA | 0.36 nA | 2.81 nA | 0.36 nA | 1.51 nA | power_down |
| Wake-up on EN into 1% (the project's own row) | at most 60 us | 23.5 us | 26.2 us | 19.0 us | 27.3 us | 23.1 us | wake_up |
| VREF back within 1% after EN pulses (the project's own row) | at most 60 us | 22.2 us | 25.9 us | 20.7 us | 21.0 us | 28.6 us | en_pulse |
| IREF's peak over its final value, power-up, wake-up and EN pulses (the project's own row, open) | at most 10% | 13.2% | 13.8% | 12.7% | 14.9% | 10.4% | en_pulse |

The noise row is held at tt alone, and the model bench prints ss and ff beside it. The kick-hold
rows run at ss, -40 C and at fs, 125 C, where the release level is highest and the balance point
lowest.

The core's own configuration feeds E3 with 1.200 V over a kit resistor of R_U's size, copied by
ideal sources, and reads VREF where V(A) equals V(B). That figure (in the table of the section
Layout) sits about 11 mV above the whole circuit's, because the amplifier's systematic offset of
about 0.64 mV reaches VREF with a gain near 17. The whole circuit's planted faults are caught with
every block extracted: no Miller capacitor and the kick unconnected, each in the block's schematic
and layout script alike, one Q2 unit without its emitter, entered against VREF and against the
model's own VREF, the R_NL pair opened at E3, entered against the project's row tc_corrected, and
the VP pull-up of the power-down left without its drain on VP, entered against pd_current. The
fault that leaves out READY's wait capacitor cannot be judged while iref_overshoot is missed
without it, and is listed in `signoff/pending` with its scratch figures.

IREF's peak misses its row by a spike of about 20 ns, about 17 ns after EN falls, that the drawn
wiring couples into IREF as I3's switch opens and the output units turn off. The schematic reads
4.9% to 6.2%, and after each EN pulse IREF peaks at most 3.4% above its final value. The row and
the fault stay open in `signoff/pending`, with the attempts in `doc/design_notes.md`.

The whole bench also prints the disturbance of each RANGE edge. At tt, VREF moves by 1.0 mV on the
rising edge and 1.7 mV on the falling edge, VP by 7 mV and 13 mV, and IREF settles within 1% in
0.75 us and 0.66 us. The slow cascode switches bring the three units in over about a microsecond,
so IREF delivers 7.0 pC less than an ideal step on the rising edge. The IREF error at the other
corners is almost all the poly sheet spread and the temperature coefficient of R_U.

The crossings that the specification's ranges allow (ss with res low, ff with res high, ff at
2.7 V and 125 C, ss at 125 C, ff at -40 C, tt at 2.7 V and 3.6 V) are run outside CI by
`make crossings`, and their figures are in `doc/crossings.md`. That file comes from a run made for commit
44f109f, before the enable input and the amplifier's self-cascodes, and was not run again for this
circuit. In that run every row of the specification and the model's agreement was met with every
block extracted: the box coefficient reached 15.7 ppm/C at ss with res low, the IREF error 21.3%
there (limit 25%), and the start-up 49.0 us at ss, 125 C. The project's own rows (tc_corrected,
vref_noise, kick_hold, vo_recovery, startup_offset and the rows of the enable input) are not run at
the crossings.

Open items, rows that are not met and parts that are not built yet are listed in
`signoff/pending`, which `make check` prints. The design failures met on the way are in
`doc/design_notes.md`, and the review of the plan is in `doc/design_review.rst`.

## Layout

Each block is one cell, drawn by its own script on the shared primitives of `layout/devices.py`
(boxes, vias, a row of MOS fingers in its tap ring, a row of res_high_po segments, a MIM plate).
The geometry of those primitives and the rules that shaped the blocks are in
`doc/layout_notes.md`.

| Cell | Script | Size (um) | Matching |
|---|---|---|---|
| mysbend_core | `layout/mysbend_core.py` | 353.7 x 103.0 | 7 x 5 PNP array with Q1 in the centre, Q2's eight units round it, Q3's two units on either side and 24 dummies. R_A and R_A' interleaved on one centroid, and so are the two halves of R_NL, with dummy segments at the row ends. Input pair as six 20/20 fingers a side in common centroid with dummy fingers. C_F is one 100 um MIM plate. |
| mysbend_amplifier | `layout/mysbend_amplifier.py` | 197.9 x 136.9 | First-stage loads as eight 20/10 fingers a side in four rows ordered DP, DN, DN, DP, with a dummy at each row end. Their two degeneration chains interleaved in one row (dummy, ABBA four times, AB, dummy). Tail and output-stage load as 15/6 fingers in one ring, the tail in the middle, with their self-cascodes as 15/1 fingers beside and above them in the same well. M6 as four 20/2 fingers. The Miller capacitor (45 um MIM) over its zero resistor. |
| mysbend_startup | `layout/mysbend_startup.py` | 65.2 x 81.2 | Five strips of devices: the detector and the G2 kick, the VP kick with the small NMOS of the enable logic, READY's starved chain in four rows of three 0.42/20 fingers, the small PMOS, and the starved pull-up chain in three rows of three. The 40 um MIM of READY's delay lies over the upper strips. |
| mysbend_converter | `layout/mysbend_converter.py` | 198.1 x 189.7 | The input unit, the four output units and I3's copy as eight 15/6 fingers each, in four rows of drain-sharing pairs whose upper two rows repeat the lower two turned through 180 degrees, so every unit has the array's centroid, with dummies at the row ends. Their cascodes as 20/1 islands placed symmetrically. R_U as eight w = 1 segments with a dummy at each end. The OTA's pair as 20/4 fingers in ABBA order in its own well. Two 50 um MIM plates for VP and two for the cascode biases. The cascode switches of the output units lie above the unit array, each 0.42/20 pass PMOS in its own n-well tied to its unit's cascode gate. |

The top cell places the core below a routing channel and the amplifier, converter and start-up
above it. Every block brings its ports to met3 pads on the edge that faces the channel. Each net
between the blocks runs on one met3 trunk in the channel, and each pad drops onto its trunk through
a straight met4 wire. The six ports of the IP are the trunks' ends at the left edge, so the LEF
abstract `build/layout/mysbend.lef`, as `make gds` writes it, has these pins, all on met3, and
covers every other metal from li1 to met4 as obstruction:

| Pin | Use | Rectangle (um, x1 y1 x2 y2) |
|---|---|---|
| VSS | ground | 0.000 106.000 3.000 110.000 |
| VREF | signal, output | 0.000 111.500 3.000 112.500 |
| EN | signal, input | 0.000 134.000 3.000 135.000 |
| RANGE | signal, input | 0.000 136.500 3.000 137.500 |
| IREF | signal, output | 0.000 139.000 3.000 140.000 |
| VDD | power | 0.000 141.500 3.000 145.500 |

`cells/mysbend.sym` is an xschem symbol of the IP with the six ports, in the order of the
subcircuit `mysbend` in `cells/mysbend.spice`. Place it in your schematic and include that file in
your simulation.

Each drawn block and the top is judged alone by a configuration of kind analog in `signoff/`,
which runs KLayout's and Magic's DRC, LVS in netgen, Magic's extraction, the block's own row on a
plain deck and a planted slip in its layout script that must fail LVS:

| Configuration | Row | Limit | tt | ss | ff | Planted slip |
|---|---|---|---|---|---|---|
| mysbend_core | VREF where V(A) = V(B), 27 C (core_vref_27c) | 1.185 V to 1.215 V | 1.2077 V | 1.2064 V | 1.2093 V | a Q2 unit's emitter wired to A |
| mysbend_amplifier | first stage's DC gain with a kit PMOS pair (the project's own) | at least 250 | 346 | 348 | 313 | two load fingers' drain on DN |
| mysbend_startup | release level's margin below VO's 1.185 V and above VEB (the project's own) | at least 0.05 V | 0.230 V | 0.166 V | 0.304 V | the chain's rows left apart at pu6 |
| mysbend_converter | range ratio with VREF forced at 1.200 V, -40 C, 27 C and 125 C (converter_ratio) | 3.88 to 4.12 | 3.9998 | 3.9998 | 3.9998 | unit 1's cascode on unit 2's source |
| mysbend_top | VREF at 27 C of the whole IP, flattened and extracted (top_vref_27c) | 1.185 V to 1.215 V | 1.1969 V | 1.1959 V | 1.1981 V | the amplifier's TAIL and DN wires swapped |

The figures come from `signoff run` of each configuration at commit ea85405 (the core's at commit
a4d4dcf, whose core is unchanged). The top's VREF equals the whole configuration's to the
last digit, because the extraction adds capacitance only, which moves no DC figure; its run shows
that the flattened IP, wired as drawn, starts and settles. The amplifier's gain needs at least 250
so that M6's current, which falls by about half from
-40 C to 125 C, moves the offset by less than about 0.1 mV. The start-up's margin is the smaller
of the release level's distance below VO's lowest operating value (VO equals VREF at DC) and its
distance above VEB of a kit PNP unit at Q1's current. The top configuration is the one place where
the wires between the blocks are extracted.

Reading the layouts found the points below. None of them fails a row.
- The amplifier's two degeneration chains have nine segments each, which cannot share a
  centroid exactly in one row: their centroids lie 0.21 um (a ninth of a pitch) apart.
- The first-stage loads' end dummies share their row's source diffusion, so they sit on sdp and
  sdn and load those nodes with their junctions. LVS keeps and compares them.
- The converter's units and the amplifier's PMOS are drawn as 15 um fingers, because wider
  fingers break Magic's latch-up rule. A 15/6 finger falls in another model bin than the
  schematic's 120/6 device, and its current per width is about 0.2% lower. The shift is the same
  for every unit, so the range ratio does not see it, and IREF at tt matches the schematic's to
  four digits.
- The VP decoupling plates of the converter lie over its unit array and cascodes, and the
  converter's left column leaves space unused above the range logic.
- Magic's resistance extraction fails on the core's PNP array, so every block is extracted with
  capacitance only (`doc/design_notes.md`).
- The channel between the blocks and the white space round the start-up take a large share of
  the IP's area. The enable input grew the amplifier, the start-up and the converter in height
  and left the floor plan as it was.

## Model

`model/` is the bandgap's equations in Python (numpy and scipy). The model bench
(`python3 -m model.bench`, a command bench of signoff/mysbend.toml) runs five block benches of its
own from `benches/model/` at the corner, each with the cells that signoff gives it, so the extracted
core when its layout key is set. They give the core's resistors over temperature (R_A, R_A', R1,
R_B, both R_NL, R7 and R8), I3 from the converter with its VREF held at 1.2 V and its copy feeding
Q3, VEB and beta of Q1 and of Q2 at their own branch currents and of Q3 at I3, and the amplifier's
input offset with its inputs held. The model solves the core's operating point from those fits at
every temperature point of the tc bench, with I3 scaled by the model's own VREF, and compares VREF
with a run of the whole circuit over the same points. It also draws 1,000 mismatch samples at
27 C from the kit's own mismatch parameters (the input pair, the first-stage load and its
degeneration when the amplifier has one, the PNPs, every resistor chain, and the I3 copy against
the converter's input unit), and reads the output noise of VREF from `.noise` after checking that
the core's poly resistors make noise. The model's benches use the core's internal nodes tap, A, B,
E2 and base, the amplifier's sdp and the converter's i3_tap, so the drawn blocks keep them as
labels. Because an extracted block's devices are renumbered, the benches read the first-stage
load's and the I3 copy's small-signal parameters from a kit device of the schematic's size held at
the drawn device's terminal voltages, and the noise analysis finds the load, its degeneration and
the fully-on switches of the converter and the start-up by their nets. The equations and fits have known-answer
tests in `tests/test_model.py`, among them the curvature that R_NL cancels in an ideal core. The planted fault
`tests/faults/q2_emitter_open.patch` leaves one Q2 unit without its emitter in both the core's
schematic and its layout script. It is entered twice in signoff/mysbend.toml, and it takes VREF at
27 C and the model's own VREF both to 1.162 V to 1.164 V at tt, ss and ff. The fault
`tests/faults/r_nl_open.patch` opens the R_NL pair at E3 in the schematic and the layout script,
and takes the box coefficient to 193 to 201 ppm/C at tt, ss and ff.

The datasheet, written as a user guide with its curves, is [doc/datasheet.md](doc/datasheet.md).

## Getting started

```
make typ      # draw every block and the top, then run the whole circuit at tt in both ranges
make check    # the tests, then signoff run on every configuration in signoff/
```

`make gds` alone draws every block and the top into build/layout/, with the LEF abstract.

`make tc CORNER=ss` runs VREF over temperature at one corner. `make model CORNER=tt` fits the model
at one corner and prints its error against the transistors at each temperature point.
`make sweeps` runs the long records that CI does not (VREF in 1 C steps at five corners, IREF and
PSRR curves, the start-up waveforms, EN falling and rising at tt, 300 mismatch samples of the vref and ratio benches and the
model's 1,000) and writes `doc/sweeps.md`, `doc/sweeps.csv`, the curves in `doc/curves/` and the
datasheet's plots. `make plots` redraws the plots from the committed curves alone. `make layout` draws every
block and the top, runs the DRC, LVS and extraction of every drawn configuration, and renders
`doc/layout.png` of the whole IP with `layout/render.py`. `make crossings`
runs the crossings and writes `doc/crossings.md` with `crossings/record.py`, whatever the verdict.
The benches are plain ngspice decks in `benches/`. `benches/loop.sp` measures both loops by
Tian's method, with the probe between the amplifier's VO and the core's VO, and between the
converter's amplifier output (its port VP_DRIVE) and VP. The measurement code in `measure/` has known-answer tests in `tests/`, which
`make test` runs. The converter also has a block bench of its own, `benches/blocks/converter.sp`,
which you run by hand with ngspice from its folder.

## Tools

The project needs ngspice 45, Python 3 with numpy, scipy, matplotlib and klayout (the PyPI
package, for the layout scripts), all installed in `build/venv` by `make venv`, Magic, netgen and
KLayout (which signoff runs for DRC, LVS and extraction), xschem (for the test of the symbol), the SKY130 kit
(sky130A) under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which judges every row
against the locked limits in `signoff/*.limits.toml`. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` installs the
Python packages in `build/venv`, draws every block and the top with `make gds` and runs
`make check`.
