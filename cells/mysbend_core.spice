* Mysbend bandgap core

.subckt mysbend_core VO VREF TAIL DP DN E3 VSS

* Q1, centre unit of the PNP array
* W3p40 units; a W0p68 unit is estimated at about 4 mV of VREF mismatch sigma
xq1 VSS base A sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q2, eight units around Q1
xq2a VSS base E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b VSS base E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c VSS base E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d VSS base E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e VSS base E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f VSS base E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g VSS base E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h VSS base E2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Q3, two units on Q1's centroid, fed with I3 through E3
* I3 is one unit into two units, so Q3 runs at Q1's density and the term is near zero at 27 C
xq3a VSS base E3 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3b VSS base E3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Dummies, 24 units shorted to VSS, in the ring and in a column beyond each Q3 unit
xqd01 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd02 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd03 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd04 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd05 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd06 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd07 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd08 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd09 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd17 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd18 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd19 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd20 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd21 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd22 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd23 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd24 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40

* Divider on the amplifier's output
* The core hangs from the tap, so VO = V(tap) (1 + R7/R8) plus R7 times the core's current
xr7_1 VO tap VSS sky130_fd_pr__res_high_po w=1.41 l=23.67 $ 5.7 kohm, sets VREF at 27 C; the amplifier's systematic offset takes about 11 mV off the core's own figure
xr8_1 tap r8_1 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6 $ 28 segments, 302 kohm, draws 4 uA
xr8_2 r8_1 r8_2 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_3 r8_2 r8_3 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_4 r8_3 r8_4 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_5 r8_4 r8_5 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_6 r8_5 r8_6 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_7 r8_6 r8_7 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_8 r8_7 r8_8 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_9 r8_8 r8_9 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_10 r8_9 r8_10 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_11 r8_10 r8_11 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_12 r8_11 r8_12 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_13 r8_12 r8_13 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_14 r8_13 r8_14 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_15 r8_14 r8_15 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_16 r8_15 r8_16 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_17 r8_16 r8_17 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_18 r8_17 r8_18 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_19 r8_18 r8_19 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_20 r8_19 r8_20 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_21 r8_20 r8_21 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_22 r8_21 r8_22 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_23 r8_22 r8_23 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_24 r8_23 r8_24 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_25 r8_24 r8_25 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_26 r8_25 r8_26 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_27 r8_26 r8_27 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xr8_28 r8_27 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=45.6

* Branch resistors from the tap, w = 1.41 um segments in series
* R_A and R_A' carry I = VT ln 8 / R1 each, and their ratio to R1, near 7.2, sets the PTAT gain
xra_1 tap ra_1 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85 $ 14 segments of 5.55 kohm, 78 kohm; the length sets the zero-TC point near 45 C
xra_2 ra_1 ra_2 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xra_3 ra_2 ra_3 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xra_4 ra_3 ra_4 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xra_5 ra_4 ra_5 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xra_6 ra_5 ra_6 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xra_7 ra_6 ra_7 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xra_8 ra_7 ra_8 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xra_9 ra_8 ra_9 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xra_10 ra_9 ra_10 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xra_11 ra_10 ra_11 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xra_12 ra_11 ra_12 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xra_13 ra_12 ra_13 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xra_14 ra_13 A VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xrap_1 tap rap_1 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85 $ matches R_A segment for segment
xrap_2 rap_1 rap_2 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xrap_3 rap_2 rap_3 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xrap_4 rap_3 rap_4 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xrap_5 rap_4 rap_5 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xrap_6 rap_5 rap_6 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xrap_7 rap_6 rap_7 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xrap_8 rap_7 rap_8 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xrap_9 rap_8 rap_9 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xrap_10 rap_9 rap_10 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xrap_11 rap_10 rap_11 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xrap_12 rap_11 rap_12 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xrap_13 rap_12 rap_13 VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xrap_14 rap_13 B VSS sky130_fd_pr__res_high_po w=1.41 l=22.85

* R1 sets 5 uA a branch at 27 C
xr1_1 B r1_1 VSS sky130_fd_pr__res_high_po w=1.41 l=22.1 $ 2 segments of 5.38 kohm
xr1_2 r1_1 E2 VSS sky130_fd_pr__res_high_po w=1.41 l=22.1

* R_NL pair, from A and B to E3
* Both carry (VEB1 - VEB3) / R_NL, so R_A and R_A' stay equal and the term adds R_A VT ln(T/T0) / (R_NL + 2 VT / I3)
xrnla_1 A rnla_1 VSS sky130_fd_pr__res_high_po w=1.41 l=20.95 $ 6 segments, 30.7 kohm; R_A / (R_NL + 2 VT / I3) near 2.2 at 27 C, about half of full correction, to hold the offset gain near 17
xrnla_2 rnla_1 rnla_2 VSS sky130_fd_pr__res_high_po w=1.41 l=20.95
xrnla_3 rnla_2 rnla_3 VSS sky130_fd_pr__res_high_po w=1.41 l=20.95
xrnla_4 rnla_3 rnla_4 VSS sky130_fd_pr__res_high_po w=1.41 l=20.95
xrnla_5 rnla_4 rnla_5 VSS sky130_fd_pr__res_high_po w=1.41 l=20.95
xrnla_6 rnla_5 E3 VSS sky130_fd_pr__res_high_po w=1.41 l=20.95
xrnlb_1 B rnlb_1 VSS sky130_fd_pr__res_high_po w=1.41 l=20.95 $ matches R_NL at A segment for segment
xrnlb_2 rnlb_1 rnlb_2 VSS sky130_fd_pr__res_high_po w=1.41 l=20.95
xrnlb_3 rnlb_2 rnlb_3 VSS sky130_fd_pr__res_high_po w=1.41 l=20.95
xrnlb_4 rnlb_3 rnlb_4 VSS sky130_fd_pr__res_high_po w=1.41 l=20.95
xrnlb_5 rnlb_4 rnlb_5 VSS sky130_fd_pr__res_high_po w=1.41 l=20.95
xrnlb_6 rnlb_5 E3 VSS sky130_fd_pr__res_high_po w=1.41 l=20.95

* R_B, shared base resistor of Q1, Q2 and Q3, gives a base-current term of about 10 mV at 27 C
xrb_1 base rb_1 VSS sky130_fd_pr__res_high_po w=1.41 l=15.5 $ 2 segments, 7.7 kohm; half of the last value, because Q3's base current doubles the current through it
xrb_2 rb_1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15.5

* VREF filter
* R_F with C_F and a 10 pF load is a 3 us filter; VREF loads are gates only, so the drop stays below 1 mV at 10 nA
xrf_1 VO rf_1 VSS sky130_fd_pr__res_high_po w=1.41 l=43.0 $ 10 segments, 102 kohm
xrf_2 rf_1 rf_2 VSS sky130_fd_pr__res_high_po w=1.41 l=43.0
xrf_3 rf_2 rf_3 VSS sky130_fd_pr__res_high_po w=1.41 l=43.0
xrf_4 rf_3 rf_4 VSS sky130_fd_pr__res_high_po w=1.41 l=43.0
xrf_5 rf_4 rf_5 VSS sky130_fd_pr__res_high_po w=1.41 l=43.0
xrf_6 rf_5 rf_6 VSS sky130_fd_pr__res_high_po w=1.41 l=43.0
xrf_7 rf_6 rf_7 VSS sky130_fd_pr__res_high_po w=1.41 l=43.0
xrf_8 rf_7 rf_8 VSS sky130_fd_pr__res_high_po w=1.41 l=43.0
xrf_9 rf_8 rf_9 VSS sky130_fd_pr__res_high_po w=1.41 l=43.0
xrf_10 rf_9 VREF VSS sky130_fd_pr__res_high_po w=1.41 l=43.0
xcf VREF VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* Dummy segments at the ends of the resistor rows, shorted to VSS
xrd_1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=22.85
xrd_2 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=15.5
xrd_3 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=43.0
xrd_4 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=23.67

* Amplifier input pair, common-centroid, well on TAIL
* six 20/20 fingers a side, against four, took the VREF mismatch sigma from 7.5 to 5.9 mV; the pair stays in weak inversion
xma1 DP A TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xma2 DP A TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xma3 DP A TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xma4 DP A TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xma5 DP A TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xma6 DP A TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xmb1 DN B TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xmb2 DN B TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xmb3 DN B TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xmb4 DN B TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xmb5 DN B TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xmb6 DN B TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8

* Dummy fingers at the row ends, gate and source on TAIL
* Four of them share a drain with the pair's end fingers
xmd1 DN TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=10 pd=20.8 ps=41
xmd2 DP TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=10 pd=20.8 ps=41
xmd3 DP TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=10 pd=20.8 ps=41
xmd4 DN TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=10 pd=20.8 ps=41
xmd5 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=10 as=8 pd=41 ps=20.8
xmd6 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=10 as=8 pd=41 ps=20.8
xmd7 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=10 as=8 pd=41 ps=20.8
xmd8 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=10 as=8 pd=41 ps=20.8

.ends mysbend_core
