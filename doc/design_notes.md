# Design notes

Each entry is a failure met while the first cut was built, with its cause and its fix. The runs
named are `signoff sim signoff/mysbend.toml BENCH --corner CORNER` on the schematic unless a
note says otherwise.

## Departures from the plan

- The amplifier's first-stage output (DP) and the gate of M6 (G2) are one node. The plan gives the
  amplifier both ports, so the top cell joins them on its net G2, which the start-up also pulls.
- VREF is filtered by R_F (100 kohm) and C_F (20 pF) after the divider tap, rather than by a
  capacitor on the tap itself. The tap's own resistance is near 24 kohm, so a 3 us filter there
  would need about 125 pF. The series R_F drops 1 mV at the 10 nA that VREF may source.
- M6 is 80/2 rather than the density match of the mirror load (see the latch below).
- M6 stays 80/2 and undegenerated after the first-stage load was degenerated, where the plan
  degenerates M6 in the inverse ratio of the currents. The first stage then carries a systematic
  offset near 0.64 mV, which the divider absorbs (see the second curvature term below).
- I3 is switched off while the start-up kick acts, by a series NMOS in the converter driven from
  the start-up's new output RUN, rather than by a PMOS on I3's cascode gate.
- The converter loop is broken at VP, the output of its amplifier, rather than at the top of R_U
  (see below).
- The loop bench is a plain deck (`benches/loop.sp`). It places the four blocks itself in two
  bench subcircuits, one with Tian's probe between the amplifier's VO and the core's VO, and one
  with the probe between the converter's amplifier output and VP. The converter brings that output
  out as its own port, VP_DRIVE, which the top cell joins to VP.

## Failures and fixes

**The bandgap loop did not close.** The first deck left the first-stage output and the gate of M6
apart, so M6 stayed off and VREF sat at 1.71 V. Fix: the top cell joins DP and G2.

**Start-up took 55 us at ss, -40 C.** Run with an ideal converter stand-in. VREF followed VO
through a 5 us filter (200 kohm with 15 pF and the 10 pF load), and the kick on VP, two 0.42/20
devices in series, gave only about 1 uA. Fix: R_F of 100 kohm with 20 pF, and single kick
devices (0.6/20 on VP, 0.42/20 on G2). The startup row now reads 37 us at ss.

**The starved pull-up drew 0.45 uA.** Six 0.42/20 PMOS in series gave 0.45 uA at 3.6 V, -40 C,
over the 0.3 uA that the plan allows. Fix: nine in series, 0.07 to 0.30 uA over tt, ss, ff, sf and
fs at 2.7 V and 3.6 V, -40 C to 125 C. The detector then releases at VO of 0.95 to 1.13 V at -40 C
and 0.75 to 0.95 V at 125 C.

**VREF mismatch sigma was 8.1 mV against the 9 mV limit.** Fifty samples of the vref bench at tt
with four 20/20 fingers a side in the input pair and 20/20 mirror loads. Fix: 40/20 loads
(7.5 mV), then six fingers a side (5.9 mV).

**A second operating point latched VREF at 2.3 V.** Six of 50 mismatch samples of the ratio bench
found an operating point with VP at 0.57 V, VO at 2.5 V and VREF at 2.30 V, and a transient from
there stayed. With VREF that high, the converter's PMOS pair is cut off, so nothing lifts VP, and
the 2.5-unit output-stage load at full drive outran M6 (20/2) at full drive. Fix: M6 of 80/2, which
outsinks the load. No sample latches now, and transients forced into that state (VP at 0.3 V, VO
at 2.5 V) recover at tt, ss, ff, sf and fs, at -40 C and 125 C, at 2.7 V and 3.6 V (runs by hand).

**IREF rang by 2.6% in transient runs.** The trapezoidal rule rang on the IREF mirror and its
1 pF load, so the IREF settling time after a RANGE edge read the whole window. Fix:
`.option method=gear` in the transient benches. IREF now settles within 0.8 us of each edge at tt, ss and ff.

**The converter loop read a loop gain of -268 at 1 Hz.** Broken at the top of R_U, the loop also
took in a second, positive path: VP biases the bandgap amplifier, VREF moves a little, and the
converter's reference input turns that into a large change of VP. With the main loop open, that
path alone is unstable, so the return ratio has a pole in the right half-plane. Fix: the loop bench
breaks the converter at VP, which both paths pass, and reads 69 to 78 degrees.

**The ratio and PSRR benches lost their first results.** A vector made by `let` after one
analysis belongs to that analysis's plot, and the next analysis hides it. Fix: the benches name
the plot (`op1.v(vref)`).

**VREF followed the PNP's beta at the skewed sections.** With the 45 mV base-current term,
`signoff sim signoff/mysbend_skew.toml vref --corner sf` read 1.2400 V and the same at fs read
1.1841 V, and tc read 47.7 and 37.9 ppm/C there. In the kit's combined models the PNP's BF scales
with sw_nw_rs_mult^0.95, so beta is 0.44 times its typical value at sf and 1.84 times at fs, and the
term read 91 mV at sf. Fix: the term is sized from the weakest beta. The table gives each attempt,
with `signoff sim signoff/mysbend.toml BENCH --corner C` (and mysbend_skew.toml for sf and fs) on the
schematic, the first two in a scratch copy with that change.

| Attempt | Change | VREF at 27 C, tt / ss / ff / sf / fs (V) | tc (ppm/C), tt / ss / ff / sf / fs |
|---|---|---|---|
| 1 | R_B cut to 15.4 kohm (term 10 mV), every core resistor moved to w = 1.41 um segments, R_A/R1 kept at 9.96 | 1.2240 / 1.2233 / 1.2250 / 1.2313 / 1.2215 | 69.1 / 70.4 / 69.3 / 56.7 / 79.2 |
| 2 | R_A/R1 cut to 9.40 | 1.1948 / 1.1940 / 1.1958 / 1.2021 / 1.1923 | 26.8 / 26.3 / 26.3 / 36.0 / 21.0 |
| 3 | R_A/R1 set to 9.51, divider R7 raised to 13.2 kohm to place tt 3 mV low | 1.1978 / 1.1970 / 1.1988 / 1.2051 / 1.1952 | 21.1 / 22.1 / 20.8 / 25.9 / 26.3 |

The first attempt kept too much PTAT, because the smaller term no longer pulls VO down with
temperature, so VREF rose by 14 mV from -40 C to 125 C. The second put the top of the bow at 25 C.
The third meets every row of both configurations at all five corners. The term reads 10.2 mV at tt,
23.7 mV at sf (-40 C) and 4.7 mV at fs (125 C) as v(xcore.base) at the operating point, read in
a scratch deck run by `signoff sim` at each corner and not kept in the project. The zero-TC VO is now 1.250 V, so
the divider is 0.958. Start-up with a 4-sigma offset at ff, -40 C still reads 23.1 us and 22.7 us.
The cost is the curvature that the term cancelled, so the stretch row tc_typical moved from 14.8 to
21.1 ppm/C.

**The first drawn core failed DRC and LVS at the filter capacitor.** `signoff run
signoff/mysbend_core.toml --only drc,lvs` found the met3 area and met4 spacing rules broken at the
via stack beside the MIM plate, and LVS found the plate's top electrode on a net of its own rather
than VREF. Fix: the top plate's met4 runs out to the bus channel as one 0.5 um wire and drops to the
VREF bus through one via3 and one via2.

**The pair's dummy fingers could not all sit on TAIL.** An exact common centroid with shared
diffusion leaves the drain of each row's end finger on the outer side, so four of the eight dummy
fingers share that drain (two on DP, two on DN) with gate and source on TAIL. They are off and load
both sides equally. The other four have every terminal on TAIL, and LVS drops them as shorted.

**VREF sigma rose from 5.5 to 7.0 mV when the core was drawn.** Fifty samples of the vref bench at
tt read 5.5 mV on the schematic before the dummies were added, 6.2 mV with them, and 7.0 mV with
the extracted core. Each netlist lists its devices in another order, so the fixed seeds give other
draws, and a 50-sample sigma has a standard error near 10%. With 300 samples
(`signoff sim signoff/mysbend.toml vref --corner tt --samples 300`) the extracted core reads
6.43 mV and the schematic (`--schematic`) 6.29 mV, so the layout adds no mismatch of its own.

**The model's noise run found no operating point.** The first noise deck of the model bench fed
the supply from a source with no AC value. The operating point that `.noise` takes failed with
"Too many iterations without convergence", although an `op` just before it converged. Fix: the
supply source carries `ac 1`, and the bench fails on that message rather than reading an empty
noise plot.

**The noise analysis gave one device no figure.** In the model's noise run at tt, the summary
printed nan for the range inverter xrange_high_n, a fully-on nfet_g5v0d10v5 with no drain-source
voltage, which the kit gives negative thermal noise. The device drives only the cascode switches
of the output units. Fix: the model lists that device as left out and fails on a nan anywhere else.

**The first model offset check read the wrong gain.** The model's first known-answer test took a
positive amplifier offset to lower VO by (1 + R_A/R1) times the offset, 10.5. The solved core gives
11.5, because the offset also unbalances the two branch currents and so moves VT ln 8 and VEB1.
Fix: the test holds the model to the small-signal answer of the ideal core, which it meets within
0.01, and the amplifier's offset enters the model through the solved operating point.

## The second curvature term and the quieter amplifier

The runs named here are `signoff sim signoff/mysbend.toml BENCH --corner C --schematic` (and
`signoff/mysbend_skew.toml` for sf and fs), some of them in a scratch copy of the project with the
change named, which is not kept.

**The R_NL pair raised the gain from the amplifier's offset to VREF to 16.9.** With six R_NL
segments a side (30.8 kohm) and the first cut's amplifier, vref at tt read a mismatch sigma of
10.2 mV over 50 samples against the 9 mV limit. Five segments gave a gain near 17.8 and four near
19.2 for almost no gain in the box coefficient, because Q3's emitter resistance (2 VT / I3) divides
the term and grows with temperature, so the curvature that reaches VREF goes as
(R_A / D) (R_NL / D)^2 with D = R_NL + 2 VT0 / I3. Fix: six segments, and a first-stage NMOS load
of 160/10 over nine 8 kohm segments (gm R of 3.4 at 27 C) with the tail at half a unit. The sigma
reads 6.6 mV.

**A degenerated M6 left a second operating point with VO near VDD.** With M6 degenerated in the
inverse ratio of the currents, the operating point of the whole circuit at tt landed at VO 2.72 V,
VP 1.41 V and G2 2.74 V. M6 topped out at 168 uA against the 217 uA of the output-stage load, and
with VREF that high the converter's pair has no headroom to lift VP. The same M6 also moved G2 by
about 100 mV over temperature, because M6 carries the output-stage load less the core's PTAT
current (15 to 7.4 uA from -40 C to 125 C), and the first stage's gain of about 350 turned that
into 0.6 mV at the input and a slope of 39.8 ppm/C at tt. A diode-stacked catcher beside M6
leaked 6.6 uA at fs and left the DC sweeps unconverged. An undegenerated 7/2 M6, sized so that its
overdrive matches the load's 0.19 V drop, latched at VO 2.67 V in most of the 50 mismatch samples
of the ratio bench. Fix: M6 stays 80/2 as in the first cut. Its VGS sits about 0.23 V below DN,
a systematic offset near 0.64 mV that moves VREF by -11 mV and varies by only 80 uV over
temperature, and R_A and R7 are retuned for it.

**A kicked I3 held VO at 0.35 V.** With the kick on, I3 runs several times its value and lifts A
above B through R_NL. The first stage, its half-unit tail biased from the kicked VP near 45 uA,
then held G2 high against the 3 to 6 uA kick on G2, so M6 held VO near 0.35 V. The tc sweep at tt
found that state at 10 C and 50 C, and 3 of 50 mismatch samples of the ratio bench found it at
27 C. Fix: a series NMOS in I3's path, driven by RUN, the start-up's inverted kick node, and a kick
on G2 of 4/20 (21 to 29 uA with G2 at 0.7 V over tt, ss and ff in the start-up's release bench).

**The DC sweeps stopped at points that were not solutions.** With the first cuts of the new
amplifier, Newton and its homotopies failed at most of the 34 points of the tc sweep at fs, and
ngspice's last resort, a pseudo-transient of 10 us, returned VREF up to 60 mV from the operating
point without a warning of its own. The first fix started every whole-circuit DC sweep from a
300 us pseudo-transient (`optran 0 0 0 100n 300u 0`), which also skips Newton at every later point
that does not converge at once. That gave the right voltages, but ngspice keeps the transient's
last step as the operating point, capacitor currents included, so the first point of the IREF
sweep read 15.9 uA at -40 C at tt against 10.2 uA. Fix: with the circuit as built, Newton alone
reaches every point of the tc and psrr sweeps at all five corners (no fallback noted by signoff),
and at tt it gives the same VREF as the pseudo-transient start to within 0.3 uV, so the sweeps start from Newton again and the configurations keep a 1 ms pseudo-transient
as the last resort only. The start-up benches take their operating point from a copy on a steady
supply, because a pseudo-transient sees a ramp's value at time zero. A scratch run must use the
`.spiceinit` that signoff writes (`ngbehavior=hsa` among others): without it the kit's devices read
differently and VREF moved by 0.19 mV.

**Start-up with a 2.2 mV offset read no figure.** At ff, -40 C, an offset of 2.2 mV moves VREF by
37 mV with the gain of 16.9, outside the 3% band of the start-up bench, although the IP starts.
2.2 mV was 4 sigma of the first cut's amplifier. Fix: the row takes 4 sigma of the new one, 1.6 mV
(vref_sigma of 6.6 mV over the gain of 16.9, which counts every other mismatch as the amplifier's).

**The model's first rule for R_NL left a third of the curvature.** The known-answer test first
held that R_A / (R_NL + 2 VT / I3) = eta - 1 cancels the T ln T curvature at 10 uA, and the ideal
core kept -1.06 of its -3. Q3's emitter resistance grows with temperature, so the rule holds only
where 2 VT / I3 is negligible. Fix: the test checks the rule at an I3 of 1 mA, where it cancels and
a halved R_NL turns the curvature over, and checks the exact form at 10 uA within 2%.

**The model's offset test missed by 6%.** The ideal core of the test took I3 from its own operating
point with the offset applied, which cut the small loop from VREF through I3. Fix: the offset is
applied to the same core as a mismatch deviation.

**The model's offset bench settled with the bias off.** With a pseudo-transient first, as in the
other DC sweeps, the offset bench read VO 131 mV below its target at tt. Its null loop drives A
above B by ten times VO's miss, and the pseudo-transient ended with A near 1.76 V, VP at VDD and
VO lifted to 1.10 V through R_A, past the start-up's release level, so nothing started. Fix: the offset bench starts from Newton and its homotopies, which
reach the operating point at tt, ss and ff with no fallback, and the null's gain is 100, so VO
sits about 7 uV from its target.

**The model refused the core with a Q2 unit open.** With the R_NL pair the open unit takes the whole
circuit's VREF to 1.1497 V at ss, -40 C, below the 1.15 V that the model bench accepted as the
bandgap's state, so the fault q2_emitter_open_model gave no figure at ss rather than a failing
one. Fix: the bench accepts 1.05 V to 1.35 V, which still rejects the 0.35 V state and VO near
VDD.

**The noise figure failed at a crossing on the I3 switch.** With fast process, 3.6 V and -40 C,
the kit gave the fully-on I3 switch a nan thermal noise, as it does the converter's range
inverter, and the model bench stopped, as it must on a nan that it does not know. Fix: the I3
switch joins the range inverters on the bench's short list of such switches, because it sits in
series with the cascoded I3 source, whose output resistance keeps its noise voltage out of I3.
A test holds that a nan from any other converter device still fails.

**The box coefficient stays above the plan's 8 ppm/C at tt.** Each attempt below was retuned in
R_A and R7 for VREF at 27 C and equal ends, and run at all five corners.

| Attempt | Change | tc (ppm/C), tt / ss / ff / sf / fs |
|---|---|---|
| 1 | M6 degenerated (288/2 over one load segment), output-stage load 3.5 units, catcher beside M6, R_A 14 x 25.02 um | 8.0 / 10.4 / 7.6 / 26.3 / no figure (DC sweep unconverged) |
| 2 | M6 7/2 undegenerated, overdrive matched to the load's drop, output-stage load 2.5 units, R_A 14 x 23.09 um, R7 20.17 um | 10.1 / 12.5 / 10.0 / 25.4 / 19.6 |
| 3 | M6 80/2, G2 kick 4/20, I3 switched by RUN, R_A 14 x 22.85 um, R7 23.67 um | 10.4 / 12.7 / 10.6 / 26.4 / 19.5 (signoff run of both configurations, core extracted) |

Attempt 1 was dropped for its second operating point and attempt 2 for its latch in mismatch
samples. Attempt 3 is the circuit as built: it meets the stretch row tc_typical (at most 12 ppm/C)
at tt with the core extracted, and ss and ff hold within the plan's 15 ppm/C, but tt stays above
the plan's 8 ppm/C. Five R_NL segments a side with attempt 2's amplifier read 9.8 ppm/C at tt only, for a
gain of about 18 from the offset. The residual is a symmetric bow of about 2 mV that the term at
this I3 cannot reach, and sigma wins that conflict. At sf and fs the base-current term sets the
coefficient, as before.

## Every block drawn

The runs named here are `signoff run` and `signoff sim` of the configuration that the note names,
with every block extracted unless it says otherwise.

**Benches lost their probes once the blocks were extracted.** Magic renumbers the devices of an
extracted block (X0, X1, ...), so the model's offset and copy benches, which read gm and ID of
`xload_dp` and `xi3_main` by name, the startup_offset bench, which shifted the threshold of
`xload_dp`, the kick_hold bench, which read the kick device's and I3's currents, and the model's
noise grouping, which named the load and the fully-on switches, could no longer find them. Fix:
the model benches read a kit device of the schematic's size held at the drawn device's terminal
voltages; startup_offset builds the IP from its blocks and draws a share of the first stage's tail
current from DP, the unbalance that a load mismatch makes; kick_hold senses the kick and I3 with
zero-volt sources at the block ports; and the model finds the load, its degeneration and the
switches by their nets. At tt, with the schematic blocks, the model's figures did not move
(0.199 mV, 6.44 mV, 151.6 uV rms), kick_hold read 0.280 V at ss as before, and startup_offset
23.2 us against 22.9 us. Each inner net that a bench probes (tap, A, B, E2, base, sdp, sdn, kick,
i3_tap, range_low, range_high) is labelled in its block's layout.

**Two planted faults were no longer caught.** no_miller and no_kick patched the amplifier's and the
start-up's schematics only, and with a layout key signoff simulates the extraction of the GDS as
built, so core_loop and startup still passed. Fix: both patches also change the block's layout
script, and their entries rebuild with `make gds`. A first cut of no_miller left out only the capm
layer; the via3 array then joined the two plates, which shorted G2 to the zero resistor and gave LVS
and the loop bench no clean figure. The patch now reserves the plate's place and draws nothing
there. It reads 14.0 deg of core phase margin at tt.

**Resistance extraction fails on the core.** With `parasitics = "rc"` on mysbend_core, signoff
reports that Magic's resistance extraction changed the circuit (four PNP device classes in the
layout against three in the schematic, and one net more), and no bench gets a netlist. Fix: every
block keeps capacitance extraction ("c").

**The kick_hold bench took over 7 min at ss.** Its DC sweep of two extracted IPs in 1 mV steps set
the length of the whole configuration's run. Fix: 2 mV steps, which keep the release and balance
levels to 2 mV against a margin of 0.28 V.

**Wide PMOS fingers broke the latch-up rule.** A row of ten 30 um fingers from `mos_array` failed
Magic's rule that every p+ diffusion lies within 15 um of an n-tap contact (seven errors in the
amplifier, 22 in the converter). Fix: fingers of 15 um, so the amplifier's tail, output-stage load
and the converter's units are fingers of 15/6.

## Power-down and wake-up on EN

EN powers the IP down as the plan has it. VP is pulled to VDD, G2 to VSS and the kick node to VDD,
and the two kicks are cut from VP and G2 by NMOS on EN. VO is also pulled to VSS, so VREF falls
through R_F alone, in 7 to 9 us instead of the 24 to 39 us that the divider and the core took in
a first scratch run. RUN is NOR(kick, ENB). IREF's output units wait for READY, which is RUN
delayed by a starved NMOS chain (twelve 0.42/20 devices, gates on RUN) into a 3.2 pF MIM
capacitor to VDD, 15 us to 26 us over the corners (wake_up bench of the sign-off run at commit
ea85405). The capacitor goes to VDD so that READY stays
low through a supply ramp. All figures in this section are from scratch runs of the schematic,
unless a signoff run is named.

**Fast cascode switches spiked IREF at READY's edge.** With the minimum transmission gates of the
first cut, IREF jumped to 45 uA for about 20 ns in the high range at tt (final 39.9 uA). An off
unit's tap sits at VDD, and a cascode gate that falls in nanoseconds empties it into IREF. Fix: the
pass device is a PMOS of 0.42/20, which brings the gate down over about 1 us. IREF then peaked
0.4% above its final value at the wake-up.

**Long switches spiked IREF as EN fell.** Variants were tried with EN low for 2 us, reading IREF's
peak against its value before EN fell. Long NMOS and PMOS pass devices with a long pull-up read 55%
over at ff and 103% at tt, because the NMOS's channel charge kicked the cascode gate down by 0.4 V
as it opened. A PMOS pass device alone with a long pull-up read 181% at ss, where the pull-up's own
gate edge coupled the cascode gate down by 0.2 V. A long PMOS in series with minimum switches read
111% at ss and tt, because its inversion charge grows as the switch node rises. A PMOS pass device
alone with a pull-up of 0.42/4 held every corner within 4% (EN pulse bench, schematic).

**The PMOS pass device alone left IREF short at sf.** With its body on VDD, the pass device ends
near its threshold at slow PMOS and -40 C, where switched_bias is only about 1.2 V, and unit gates
settled so slowly that IREF was still 8.6% low 130 us after a 20 us pulse (3.5% with a 0.42/4 pass
device). An NMOS pass device beside it settles the gate but spikes IREF as it opens (70% to 98% at
tt, ss and sf), and slowing the NMOS's gate edge (RANGE and READY falling over 0.2 us) let the
units run on into the next kick (21% at ff after a 0.2 us pulse). Fix: each PMOS pass device sits
in its own n-well tied to its unit gate, so it has no body effect. IREF then settles within 0.01%
and the EN pulse bench reads at most 6.2% over final (schematic, five corners). The EN pulse bench
now compares IREF after the pulses with copies that never powered down, and prints no figure if
they differ by more than 1%.

**VP's pull-up spiked IREF through the units' taps.** A 4/0.5 pull-up lifted VP by 70 mV in 10 ns.
The main devices run near the triode edge, so their gate-drain capacitance carried the taps up with
VP, and the cascodes passed the charge on (32% over at ss). Fix: a 1/4 pull-up, which lifts VP over
about 1 us.

**The output enable: a delay, not a clamp.** The plan offers RUN delayed or a clamped kick depth.
The delay was built because it leaves the start-up's kick, and with it the start-up row and the
release margin, as they were. A clamp through a replica would set the kicked VP by the starved
chain's current, which spreads by three over the corners, and was not tried. Three attempts were
recorded against iref_overshoot, with the EN pulse bench at five corners:
1. READY for the output units and I3, four chain devices and 1.8 pF (3 us at tt): 9.4% at fs on a
   wake-up. I3 entering after the kick lifts VO, and VREF overshoots 9%.
2. Eight chain devices (6.6 us at tt): 17.3% at fs. A later I3 step disturbs the core further.
   Fix: I3 follows RUN again, as before this change (finding 20's reason for switching it still
   holds), and only the output units wait for READY.
3. Twelve chain devices and 1.8 pF: 8.5% at fs on a long power-down, but 10.3% at tt, 13.3% at ff
   and 11.0% at fs after the 0.2 us pulse. VREF overshoots by about 6% for 10 us after a short
   power-down, and READY came before it had settled. Fix: 3.2 pF, which gives 14 us to 25 us on
   the schematic. The bench then read 3.6% to 3.9% at every corner.

**Extraction adds a spike as EN falls, and iref_overshoot is missed.** With every block extracted
the EN pulse bench reads 12.7% to 14.9% at the five corners (signoff run signoff/mysbend.toml and
signoff/mysbend_skew.toml in the working checkout), against 4.9% to 6.2% on the schematic. The peak
comes about 17 ns after EN falls and lasts about 20 ns. A run of the extracted IP at sf with EN
falling showed RUN opening I3's switch, I3's output node rising by 2 V in about 15 ns, and unit
1's tap rising by 7 mV with VP. The extracted converter couples 4.3 fF from I3's output node into
IREF, and unit 1's tap has 19 fF to VP and 14 fF to the input unit's tap. A fourth attempt was run
on the extracted netlists alone: without the 4.3 fF the peak fell from 13.2% to 7.2% at tt and from
14.9% to 9.0% at sf, and with 0.5 pF on I3's output node and the pull-ups lengthened to 0.42/8 it
read 7.9% at tt and 9.7% at sf. Neither was drawn. The row stays open with its best figure, 10.4%
at fs, and after each pulse IREF peaks at most 3.4% above its final value (ff, high range).

**Leakage in power-down.** The first cut drew 4.7 nA at ff, 125 C in a DC run, three quarters of
it in three minimum NMOS (the EN inverter, the VP kick's cut and the READY inverter in the
converter) with VDD across them. Fix: length 1 um for those three, 1.4 nA. The transient figure
still falls for about a millisecond after EN falls as floating nodes settle, so the power_down
bench averages from 1.6 ms to 2.1 ms.

**The G2 kick is weaker with its cut in series.** The release bench reads 20.4 uA at ff with G2 at
0.7 V (23.7 uA at tt, 27.3 uA at ss), against 21 uA to 29 uA before. The release margin did not move.

## DC supply rejection

DC PSRR had fallen from 84.8 dB to 73.3 dB at tt (69.6 dB at sf) with the degenerated first
stage. Over 2.7 V to 3.6 V VREF moved by -195 uV at tt, all of it the first stage's balance
(4.5 mV) times the offset gain of about 17 from VREF. The output-stage load and the tail, both
plain copies from VP, rose by 2.1% and 2.3%, and M6, which carries the load less the core's fixed
current, by 4.6%. Scratch runs of the schematic at the five corners, with the aim of 80 dB at
every corner:

| Repair | DC PSRR tt / ss / ff / sf / fs (dB) | Note |
|---|---|---|
| none | 73.3 / 69.9 / 81.1 / 69.5 / 79.1 | |
| load cascoded alone, gate on the converter's cascode bias | 68.9 / 67.2 / 69.6 / 66.9 / 69.3 | removes M6's part, which had cancelled part of the tail's |
| tail cascoded alone | 76.8 / 79.0 / 72.2 / 78.9 / 72.5 | |
| M6 made 20/2 | 76.1 / 71.5 / 94.2 / 71.1 / 89.8 | no single size tracks at every corner, and VREF moves by 4 mV |
| both cascoded from the cascode bias | 129.4 / 109.1 / 110.2 / 105.8 / 110.4 | the cascodes come on 1.5 us after VP, VREF overshoots 8.5% at power-up and the kick re-arms |
| both self-cascoded on VP, 180/1 and 900/1 | 87.7 / 82.2 / 104.7 / 80.2 / 103.9 | |
| both self-cascoded on VP, 360/1 and 900/1 | 103.1 / 89.9 / 94.5 / 87.3 / 96.0 | built |

A degenerated M6 (about 11 kohm) latched VO near VDD at four corners, as in finding 23. The built
repair needs no new port, because both series devices take VP as their gate, and it starts with VP
at power-up. It adds about 3.8 pF of gate to VP and lowered the supply current at tt from 58.8 uA to
56.1 uA, because the load's lower device now sits at the triode edge.

## Seen, not yet mended

- The start-up kick on VP is stronger than the converter's amplifier can oppose. As VO rises
  through the release level, IREF overshoots to 24.1 uA at 18.5 us and stays above 10.1 uA from
  18.4 us to 19.8 us in the whole bench at tt, with every block extracted (`signoff sim
  signoff/mysbend.toml whole --corner tt`). With the core alone extracted it read 24.8 uA at
  17.8 us.