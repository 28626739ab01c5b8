# Mysbend reference and bias generator

Mysbend gives your 2.4 GHz low-energy radio its reference voltage and its bias current on SKY130.
VREF is a curvature-compensated bandgap voltage of 1.200 V for the LDOs and the ADC. IREF is a
sourced current of 10 uA with RANGE low (sniff) or 40 uA with RANGE high (LNA and VCO current
DACs running). Both hold from 2.7 V to 3.6 V and from -40 C to 125 C without trim. The IP uses
the kit's 5 V MOS devices, the vertical pnp_05v5, res_high_po and the MIM capacitor, and needs no
clock. EN powers it down for your radio's deep sleep.

## How it works

```
 VDD ─┬──────────────┬────────────────────────────┬──────────────────┐
      │              │                            │                  │
  ┌───┴─────┐  VP ┌──┴────────────┐   VO    ┌─────┴──────┐  VREF ┌──┴────────────┐
  │ startup │────►│ amplifier     │────────►│ core       │──────►│ converter     │──► IREF
  │ senses  │ G2  │ two-stage     │◄────────│ 1:8 PNP,   │       │ folded OTA,   │
  │ VO,     │────►│ Miller, bias  │ TAIL,   │ resistors, │       │ R_U, cascoded │◄── RANGE
  │ kicks   │     │ from VP       │ DP, DN  │ input pair │       │ 1 or 4 units  │
  └─────────┘     └───────────────┘         └────────────┘       └──────┬────────┘
       ▲                  ▲                       │ VREF to the LDOs    │ VP (bias for all)
       └──────────────────┴───────────────────────┼─────────────────────┘
                                                  ▼
```

The core is a 1:8 pair of pnp_05v5 units with two curvature terms. The error amplifier holds the
emitter nodes A and B equal, so each branch carries I = VT ln 8 / R1, about 5 uA at 27 C, and the
top of the core, the tap of the output divider, sits near

V(tap) = VEB1 + R_B (IB1 + IB2 + IB3) + (R_A/R1) VT ln 8 + R_A (VEB1 - VEB3) / R_NL.

The base resistor R_B carries the PNPs' base currents. Because beta rises steeply with
temperature, this term adds a convex shape that cancels part of the concave T ln T curvature of
VEB. It is kept near 10 mV, because beta spreads widely over the kit's process sections. The last
term holds no beta: a third PNP, Q3, runs at I3, a 10 uA copy of the converter's unit, and two
equal resistors R_NL join A and B to its emitter. The branch current goes as T and I3 does not,
so VEB1 - VEB3 carries a convex VT ln T that cancels most of what is left. While the start-up
kick acts, I3 is switched off.

The amplifier drives VO at the top of a divider (R7 over R8) and the core hangs from its tap, so
VREF = V(tap) (1 + R7/R8) plus R7 times the core's current, taken from VO behind a 3 us RC
filter. The converter forces VREF across a 120 kohm res_high_po resistor and mirrors that 10 uA unit once (RANGE low) or four times (RANGE
high) through a cascoded PMOS mirror. Every bias current of the IP, the amplifiers' tails
included, is a copy of the same unit on the gate line VP. The start-up pulls VP and the
amplifier's second-stage gate low until VO passes 0.75 V to 1.13 V, then draws only its starved
pull-up current of 0.1 uA to 0.3 uA.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 2.7 V to 3.6 V |
| VSS | supply | ground and substrate |
| EN | input | CMOS levels VSS and VDD; 1 runs, 0 powers down; tie to VDD for always on (for supply ramps slower than 10 us, see Power-down and wake-up) |
| RANGE | input | CMOS levels VSS and VDD; 0 selects 10 uA, 1 selects 40 uA |
| VREF | output | 1.200 V; drive MOS gates only |
| IREF | output | sourced current into a node between 0.5 V and VDD - 1.2 V |

## Operating conditions

| Condition | Min | Max | Unit |
|---|---|---|---|
| Supply VDD | 2.7 | 3.6 | V |
| Junction temperature | -40 | 125 | C |
| VREF load capacitance | 1 | 10 | pF |
| VREF load current | | 10 | nA |
| IREF output voltage | 0.5 | VDD - 1.2 | V |
| RANGE high level | VDD - 0.3 | VDD | V |

The VREF node has a source resistance of about 100 kohm (R_F), so a 10 nA load lowers VREF by
1 mV. Keep resistive loads and leaky switches off VREF, and buffer it if you need a current from
it.

## Electrical characteristics

Every figure in this table comes from `signoff run` on signoff/mysbend.toml (corners tt, ss and ff)
and on signoff/mysbend_skew.toml (corners sf and fs) in the working checkout at commit ea85405,
and the model's rows from `signoff sim signoff/mysbend.toml model --corner tt,ss,ff` at the same
commit (together "the sign-off run" below), unless a row names another run. In those runs every block is simulated
from the extraction of its drawn layout. The corners are tt (3.0 V, 27 C), ss (2.7 V, -40 C, res and
cap high), ff (3.6 V, 125 C, res and cap low), sf (2.7 V, -40 C, res high) and fs (2.7 V, 125 C,
res low). Min and max are taken over the five corners, and typ is the tt corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Bench |
|---|---|---|---|---|---|---|
| VREF | 27 C, no mismatch | 1.1945 | 1.1969 | 1.2041 | V | vref |
| VREF mismatch sigma | tt, 27 C, 50 samples | | 6.99 | | mV | vref |
| VREF temperature coefficient | box, -40 C to 125 C | 11.1 | 11.2 | 26.3 | ppm/C | tc |
| DC PSRR | VDD 2.7 V to 3.6 V | 88.0 | 105.1 | 105.1 | dB | psrr |
| PSRR at 1 MHz | tt, 10 pF on VREF | | 47.8 | | dB | psrr |
| IREF, RANGE low | corner temperature | 9.08 | 9.98 | 11.01 | uA | whole |
| IREF, RANGE high | corner temperature | 36.3 | 39.9 | 44.0 | uA | whole |
| IREF error from 10 uA and 40 uA | corner temperature | 0.23 | 0.24 | 10.1 | % | whole |
| Range ratio, high over low | -40 C, 27 C and 125 C | 3.9998 | 3.9998 | 3.9999 | | ratio |
| Range ratio mismatch, sigma over mean | tt, 27 C, 50 samples | | 0.47 | | % | ratio |
| Supply current, less IREF | tt, both ranges | | 56.1 | | uA | whole |
| Supply current with EN low | each corner's temperature | 0.36 | 0.42 | 2.81 | nA | power_down |
| Start-up time into 1% | 10 us supply ramp | 32.1 | 37.7 | 41.8 | us | startup |
| Wake-up time into 1% | EN rising on a steady supply | 19.0 | 23.5 | 27.3 | us | wake_up |
| Start-up time with a 4-sigma amplifier offset | ff, -40 C, offset of 1.6 mV of either sign | 19.3 | | 23.0 | us | startup_offset |
| Bandgap loop phase margin | 1 pF and 10 pF on VREF | 81.6 | 85.1 | 87.7 | deg | loop |
| Converter loop phase margin | both ranges | 68.9 | 72.7 | 77.5 | deg | loop |
| VREF output noise, 10 Hz to 100 kHz | tt, ss and ff at their temperature | 137 | 152 | 173 | uV rms | model (.noise) |
| VREF noise density at 1 kHz | tt, ss and ff at their temperature | 1.19 | 1.20 | 1.21 | uV/rtHz | model (.noise) |
| VO recovery after VP is held at its kicked level for 50 us | into 1% | 15.7 | 15.8 | 17.0 | us | vo_recovery |
| Model against the transistors | worst of 34 temperatures, tt, ss and ff | 0.19 | 0.21 | 0.26 | mV | model |

The whole bench takes IREF at each corner's own temperature, so its spread contains the
temperature coefficient of R_U as well as its sheet spread. Rows with a typ value only are run at
tt alone. The limits that each row is held to are in signoff/mysbend.limits.toml and
signoff/mysbend_skew.limits.toml. Each drawn block is also judged alone by `signoff run` of its own
configuration at the same commit (the core at commit a4d4dcf, with the same core). The
core, with VO swept by a source, E3 fed with 1.200 V over a kit resistor of R_U's size and VREF
read where V(A) equals V(B), gives 1.2077 V, 1.2064 V and 1.2093 V at tt, ss and ff, about 11 mV
above the whole circuit's VREF (the amplifier's systematic offset times the gain of about 17).
The amplifier's first stage has a DC gain of 346, 348 and 313 with a kit PMOS pair, the start-up
lets go 0.230 V, 0.166 V and 0.304 V inside its window between VEB and VO's lowest operating
value, and the converter alone, with VREF forced at 1.200 V, gives a range ratio of 3.9998 at
every corner and temperature. The whole drawn IP, flattened with its wires between the blocks,
gives a VREF of 1.1969 V, 1.1959 V and 1.1981 V.

## Typical curves

The curves come from one run of `make sweeps`, whose record is in [sweeps.md](sweeps.md) with
the runs that made each figure. Every block is extracted in every one of them. `doc/plot.py` draws
them from the CSV files in `doc/curves/`.

![VREF over temperature at the five corners](vref_temp.png)

VREF over temperature in 1 C steps at the five corners.

![IREF over temperature in both ranges](iref_temp.png)

IREF over temperature in both ranges at tt, ss and ff. Most of the spread between the corners is
the sheet resistance and the temperature coefficient of R_U, which VREF does not compensate.

![Histogram of VREF over mismatch](vref_mismatch.png)

VREF at 27 C over 300 fixed-seed mismatch samples of the transistor-level circuit at tt, with the
model's 1,000 samples beside them.

![PSRR of VREF over frequency](psrr.png)

Supply rejection of VREF over frequency at tt, ss and ff.

![VREF after a supply ramp](startup.png)

VREF after a 10 us supply ramp to 2.7 V at ss (-40 C) and to 3.6 V at ff (125 C).

![VREF noise density](noise.png)

Output noise density of VREF from ngspice's `.noise` at tt.

## RANGE edges

A RANGE edge switches the cascode gates of three of the four output units, so IREF steps between
10 uA and 40 uA while VP moves by 2 mV to 18 mV and VREF by a few mV at most. The cascode switches
are slow on purpose, so the three units come in over about a microsecond. The table gives the charge
that IREF delivers beyond an ideal step to its final value (negative where IREF comes in late) and
the time until IREF stays within 1% of its final value. It comes from the whole bench of
`signoff run signoff/mysbend.toml` and `signoff/mysbend_skew.toml` at commit ea85405, in which RANGE
is driven through 1 kohm with 5 ns edges.

| Corner | Rising edge charge (pC) | Rising edge settling (us) | Falling edge charge (pC) | Falling edge settling (us) | VREF disturbance, rise and fall (mV) |
|---|---|---|---|---|---|
| tt | -7.0 | 0.75 | -0.22 | 0.66 | 1.0 and 1.7 |
| ss | -17.5 | 1.68 | -0.37 | 0.76 | 0.5 and 1.1 |
| ff | -1.9 | 0.82 | -0.42 | 0.91 | 2.1 and 3.5 |
| sf | -22.0 | 2.46 | -0.77 | 1.93 | 0.5 and 1.1 |
| fs | -6.0 | 0.98 | -0.39 | 0.92 | 1.9 and 3.5 |

IREF overshoots its final value after a rising edge at the fast corners, and dips below it after a
falling edge at every corner, before it settles within the times in the table. At slow PMOS and
-40 C the three units take up to 2.5 us to come in, which a current DAC sees as at most 22 pC less
than an ideal step. VREF moves by a few mV for about 1 us at the fast corners, so an ADC conversion
should not start within 2 us of a RANGE edge, and IREF should be given 3 us before a measurement
that needs it within 1%.

## Power-down and wake-up

EN low powers the IP down for your radio's deep sleep. VP is pulled to VDD, so every copy of the
unit turns off, and G2 and VO are pulled to VSS, so VREF falls to VSS through the 3 us filter rather
than floating. IREF stops. The start-up's kick node is held high with both kicks cut off, so the
kick acts the moment EN rises again, and after a long power-down the wake-up is a start-up without
the supply ramp. Drive EN with CMOS levels from the VDD domain, or tie it to VDD to keep the IP on.

IREF's output units are enabled by READY, which follows the start-up's release signal RUN after
15 us to 26 us and falls within a few tens of ns of EN or of a new kick. The units therefore stay
off until VP and VREF have come back from the kick, and IREF rises to its value without following
the kicked bias. The curvature current I3 follows RUN itself. Allow the wake-up time below before
you use VREF or IREF.

| Figure | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| Supply current with EN low (nA) | at most 10 | 0.42 | 0.36 | 2.81 | 0.36 | 1.51 |
| Wake-up, EN rising to VREF within 1% (us) | at most 60 | 23.5 | 26.2 | 19.0 | 27.3 | 23.1 |
| Recovery after an EN pulse, VREF within 1% (us) | at most 60 | 22.2 | 25.9 | 20.7 | 21.0 | 28.6 |
| IREF's peak above its final value (%) | at most 10 | 13.2 | 13.8 | 12.7 | 14.9 | 10.4 |

The supply current in power-down is averaged from 1.6 ms to 2.1 ms after EN falls, at each corner's
own temperature, and VREF is below 0.1 V within 50 us of EN falling (7 us to 9 us in the runs). The
EN pulses are 50 ns long at the peak of a wake-up kick, and 0.2 us, 2 us and 20 us in operation, in
both ranges. After a short EN pulse in operation, VREF rises well above its final value before it
recovers, as it does after a 0.2 us pulse, so loads that follow VREF see that overshoot. A wake-up
after a long power-down does not overshoot. IREF's peak is taken over power-up, wake-up and those
pulses. It misses its limit by a spike of about 20 ns, about 17 ns after EN falls, which the drawn
wiring couples into IREF as the output units turn off. The spike carries about 20 fC, so a current
DAC with 1 pF on its input sees about 20 mV for a few tens of ns. From EN's return after each pulse,
IREF's peak is at most 3.4% above its final value (ff, high range). Through a power-up on a 10 us
supply ramp with EN tied high it is within 0.01% at tt, ss and sf, and at most 1.1% at ff and 2.6%
at fs, both in the high range (bench en_pulse of the CI run of commit 56239f3, whose circuit is that
of ea85405). On slower supply ramps with EN tied high, VREF and IREF rise far above their final
values while VDD is below 2.7 V, as they do on a 1 ms ramp, so hold EN low until VDD has reached
2.7 V if the LDOs or current DACs are powered meanwhile. The row stays open in `signoff/pending`.

![EN falling and rising](enable.png)

EN falling at 150 us and rising at 300 us at tt with RANGE high: EN and VREF, IREF, and the supply
current on a logarithmic scale, floored at 0.1 nA for the plot. In this run of `make sweeps`
([sweeps.md](sweeps.md)) VREF falls to 0.1 V 8.2 us after EN falls and is back within 1% 14.0 us
after EN rises. The wake-up row above starts from a power-down that lasts from power-up, and takes
longer. The supply current is still falling 150 us after EN falls, and settles over about 1 ms.

## Noise

The output noise of VREF comes from ngspice's `.noise` analysis of the whole circuit with the
extracted blocks, taken by the model bench at each corner's own temperature (tt at 27 C, ss at -40 C,
ff at 125 C) and integrated from 10 Hz to 100 kHz. ngspice has no periodic noise analysis, but the
IP holds no clock, so this analysis covers its noise in full. Before it reports the figure, the
bench checks that the core's poly resistors make thermal noise (166 resistor parts of the
extracted core do).

At tt, VREF carries 152 uV rms in the band (137 uV at ss and 173 uV at ff) and 1.20 uV/rtHz at
1 kHz. Grouped by device at tt, the PNPs give 94 uV rms, the PMOS input pair 86 uV rms, the
first stage's NMOS load 70 uV rms, the core resistors 40 uV rms and the amplifier's second stage
6 uV rms. The R_NL pair makes the gain from the amplifier's input to VO about 17, which is why the
first-stage load is degenerated (gm R of 3.4) and its tail runs at half a unit. Below 1 kHz the
flicker noise of the input stage and of the PNPs rises to 10 uV/rtHz at 10 Hz. The R_F and C_F
filter with the load capacitance rolls the density off above 30 kHz. If your ADC needs less, add
an RC filter of your own at its reference input, since VREF drives only gates.

The kit gives a fully-on nfet_g5v0d10v5 switch negative thermal noise, which ngspice prints as
nan: logic devices of the converter's range and enable logic at every corner, and the I3 switch at
the crossing of fast process, 3.6 V and -40 C. The bench finds them, and the start-up's switches
on EN and RUN, by their nets, because the extracted blocks' devices are renumbered. The logic
drives only the cascode switches of the output units, the start-up's switches carry no current in
operation, and the I3 switch sits in series with the cascoded I3 source, whose output resistance
keeps its noise voltage out of I3. The bench leaves them out of the sum and names them in its log.
It fails on a nan from any other device.

## Mismatch and the model

The model in `model/` solves the core's equations,

VEB1 = VEB2 + I2 R1 + Vos, I3 + I_NLa + I_NLb = IE3, I_NLa = (VEB1 - VEB3) / R_NL,
I_NLb = (VEB1 - Vos - VEB3) / R_NL', R_A (I1 + I_NLa) = R_A' (I2 + I_NLb) - Vos,
V(tap) = R_B (IB1 + IB2 + IB3) + VEB1 + R_A (I1 + I_NLa),
VREF = VO = V(tap) + R7 (V(tap) / R8 + I1 + I_NLa + I2 + I_NLb),

with I3 scaled by VREF, from fits of block benches that run on the extracted blocks at the same
corner. The fits give VEB(T) of Q1, Q2 and Q3 in the form
VG0 - (VG0 - VEB0) T/T0 - (eta - 1) VT ln(T/T0) (eta of 5.46, 5.54 and 5.49 at tt), beta(T) of
each at its own current density (14.5, 14.1 and 14.5 at 27 C), the temperature coefficients of
every core resistor (tc1 near 487 ppm/C), I3 from the converter with its VREF held at 1.2 V
(10.00 uA at 27 C, 10.29 uA at -40 C and 9.44 uA at 125 C) and the amplifier's input offset Vos
with its inputs held, 633 uV at 27 C and 726 uV at 125 C at tt. A positive Vos, V(A) above V(B),
lowers VO by about 17 times Vos, so the systematic offset sets VREF about 11 mV below the core's
own figure, and R_A and R7 are sized for it.

The model meets the whole circuit within 0.21 mV at tt, 0.19 mV at ss and 0.26 mV at ff at every
temperature of the tc bench, against the limit of 2 mV (bench model of the sign-off run). Its own
VREF at 27 C is 1.1968 V, 1.1958 V and 1.1981 V, held by a row of the project's own at 1.185 V to
1.215 V. Run `make model CORNER=tt` to fit it at one corner and print its error at each
temperature.

The model also draws 1,000 mismatch samples at 27 C (seed 1) from the kit's own mismatch
parameters: the threshold spread of the input pair and of the first-stage load with its
degeneration (with the load's share taken from the gains that the offset bench measures), the
saturation current and beta of each PNP unit, the body and head of each resistor segment, and the
I3 copy against the converter's input unit. Its sigma is 6.43 mV at tt. At tt, the
transistor-level circuit gives 6.99 mV in the sign-off run's 50 samples and 7.03 mV in the
300 samples of `make sweeps`. The amplifier's offset reaches VREF with the gain of about 17. The
planted fault that leaves one Q2 unit without its emitter drops both the transistors' VREF and
the model's own VREF to 1.162 V to 1.164 V at tt, ss and ff.

## Layout

![Drawn IP](layout.png)

The IP is 478.4 um by 338.7 um (0.162 mm2). The core sits below a routing channel, and the
amplifier, the converter and the start-up above it. The nets between the blocks run on met3 in
the channel, and the six ports end at the left edge on met3, where the LEF abstract puts its
pins:

| Pin | Use | Rectangle (um, x1 y1 x2 y2) |
|---|---|---|
| VSS | ground | 0.000 106.000 3.000 110.000 |
| VREF | signal, output | 0.000 111.500 3.000 112.500 |
| EN | signal, input | 0.000 134.000 3.000 135.000 |
| RANGE | signal, input | 0.000 136.500 3.000 137.500 |
| IREF | signal, output | 0.000 139.000 3.000 140.000 |
| VDD | power | 0.000 141.500 3.000 145.500 |

`make gds` writes the GDS and the abstract into `build/layout/`, and the abstract covers every
other metal from li1 to met4 as obstruction, so route over the IP only above met4. An xschem
symbol with the six ports is in `cells/mysbend.sym`.

The blocks are matched where their figures rest on it. The core's 7 x 5 PNP array has Q1 in the
centre, the eight units of Q2 round it, the two units of Q3 on either side and 24 dummies. R_A
and R_A' are interleaved segment by segment on one centroid, as are the two halves of R_NL, and
the amplifier's input pair is a common-centroid array of six 20/20 um fingers a side. In the
amplifier, the two first-stage loads are interleaved in rows ordered DP, DN, DN, DP, and their
degeneration chains share one row. In the converter, the input unit, the four output units and
I3's copy are eight 15/6 um fingers each in one array whose upper half repeats the lower half
turned through 180 degrees, so every unit has the same centroid. R_U is a row of unit segments
with a dummy at each end.

A reading of the drawn layouts found nothing that fails a row, and these points for you to know:
- The amplifier's two degeneration chains of nine segments cannot share a centroid in one row,
  so their centroids lie 0.21 um apart.
- The converter's units and the amplifier's PMOS are 15 um fingers, in another model bin than
  one wide device, with about 0.2% less current per width for every unit alike.
- The routing channel and the white space round the start-up take a large share of the area.

Each block and the top pass DRC in KLayout's and Magic's rules, LVS in netgen and extraction in
Magic, each in a configuration of its own. Every figure of this datasheet is taken with every
block simulated from the extraction of its layout, with capacitance only, because Magic's
resistance extraction fails on the core's PNP array.

## Design limits

- The base-current term is small on purpose, near 10 mV at tt. beta of the pnp_05v5 spreads from
  0.44 to 1.84 times its typical value over the kit's process sections, and the term follows
  beta, so a larger term would take VREF at 27 C out of the 1.185 V to 1.215 V window at the
  weak-beta section (sf). The curvature that it leaves is taken by the R_NL term, which holds no
  beta. At sf and fs the base-current term still sets the coefficient, 26.3 and 18.0 ppm/C.
- The R_NL term is sized to about half of full correction, because the R_NL pair raises the
  gain from the amplifier's offset and noise to VREF, to about 17 here and about 22 at full
  correction. More correction buys little: in a scratch run with an earlier amplifier, five
  R_NL segments a side read 9.8 ppm/C at tt against about 10 with six, because what is left is a
  symmetric bow of about 2 mV that the term at a 10 uA I3 cannot reach (design notes, section "The second curvature term and the quieter amplifier").
  At tt the box coefficient is 11.2 ppm/C.
- IREF's output units wait for READY, so IREF no longer follows the kicked VP at power-up or
  wake-up. As EN falls, the drawn wiring couples a spike of about 20 ns into IREF, 10.4% to 14.9%
  above its final value (section Power-down and wake-up).
- Every figure is untrimmed. The trim pins and their procedure are not part of this release.

The rows and items that are still open are listed in `signoff/pending`, which `make check`
prints. At this release it holds IREF's peak after EN falls (row iref_overshoot), the fault that
leaves out READY's wait capacitor, and the kick's IREF overdrive, which leaves the list with that
row.
