* Mysbend voltage-to-current converter

.subckt mysbend_converter VDD VSS VREF RANGE IREF VP VP_DRIVE E3 RUN READY

* Unit resistor, 120 kohm
xr1 rtop r1 VSS sky130_fd_pr__res_high_po w=1 l=45 $ 15 kohm segment, w=1 keeps the capacitance at rtop low
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=1 l=45 $ 15 kohm segment
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=1 l=45 $ 15 kohm segment
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=1 l=45 $ 15 kohm segment
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=1 l=45 $ 15 kohm segment
xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=1 l=45 $ 15 kohm segment
xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=1 l=45 $ 15 kohm segment
xr8 r7 VSS VSS sky130_fd_pr__res_high_po w=1 l=45 $ 15 kohm segment

* Mirror input unit
xinput_main input_tap VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=120 l=6 ad=72 as=72 pd=241.2 ps=241.2 $ unit, area set by the range ratio matching
xinput_cascode rtop cascode_bias input_tap VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ short for low VSG, narrow for a small drain on rtop

* Output units
xunit1_main unit1_tap VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=120 l=6 ad=72 as=72 pd=241.2 ps=241.2 $ unit
xunit1_cascode IREF unit1_gate unit1_tap VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ matches the input cascode
xunit2_main unit2_tap VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=120 l=6 ad=72 as=72 pd=241.2 ps=241.2 $ unit
xunit2_cascode IREF unit2_gate unit2_tap VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ matches the input cascode
xunit3_main unit3_tap VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=120 l=6 ad=72 as=72 pd=241.2 ps=241.2 $ unit
xunit3_cascode IREF unit3_gate unit3_tap VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ matches the input cascode
xunit4_main unit4_tap VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=120 l=6 ad=72 as=72 pd=241.2 ps=241.2 $ unit
xunit4_cascode IREF unit4_gate unit4_tap VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ matches the input cascode

* Curvature current I3 into the core's E3, one whole unit
xi3_main i3_tap VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=120 l=6 ad=72 as=72 pd=241.2 ps=241.2 $ unit
xi3_cascode i3_out cascode_bias i3_tap VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=24 as=24 pd=81.2 ps=81.2 $ holds I3 against VDD, 1% of I3 is about 1 mV of VREF
xi3_switch E3 RUN i3_out VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ series switch, its gate at VDD in operation leaves more than 1.8 V of drive above E3

* Enable logic
* Unit 1 runs with READY, units 2 to 4 with RANGE and READY together
xready_b_n ready_b READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ off in power-down with VDD across it, so twice the minimum length for a tenth of its leakage
xready_b_p ready_b READY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ twice the NMOS for even edges
xrange_low_n range_low RANGE range_nand VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ NAND with READY, two in series, so twice the inverter's
xrange_low_n_en range_nand READY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ matches xrange_low_n
xrange_low_p range_low RANGE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ as in the inverters
xrange_low_p_en range_low READY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ matches xrange_low_p
xrange_high_n range_high range_low VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ minimum 5 V inverter
xrange_high_p range_high range_low VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ twice the NMOS for even edges

* Switched cascode gates
* Every output unit is switched here and never at its main device, which stays on VP.
* A unit that turns off still moves its channel charge onto VP, which the 10 pF on VP absorbs.
* The switches are slow on purpose. An off unit's tap sits at VDD, and a cascode gate that falls
* fast empties it into IREF as a spike; a gate that rises fast couples one through the cascode's
* drain. The pass device is a PMOS alone, because an NMOS beside it kicks the gate down as it opens.
xunit1_pass unit1_gate ready_b switched_bias unit1_gate sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ long, brings the gate down over about 1 us
xunit1_off unit1_gate READY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ lifts the gate over tens of ns
xunit2_pass unit2_gate range_low switched_bias unit2_gate sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ long, brings the gate down over about 1 us
xunit2_off unit2_gate range_high VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ lifts the gate over tens of ns
xunit3_pass unit3_gate range_low switched_bias unit3_gate sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ long, brings the gate down over about 1 us
xunit3_off unit3_gate range_high VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ lifts the gate over tens of ns
xunit4_pass unit4_gate range_low switched_bias unit4_gate sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ long, brings the gate down over about 1 us
xunit4_off unit4_gate range_high VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ lifts the gate over tens of ns

* Folded-cascode amplifier
* The pair runs at 0.5 uA a side to keep its transconductance low. The loop then
* crosses near 1 MHz, well below the pole at rtop (near 8 MHz), with VP as the
* dominant pole and no Miller capacitor. Extra capacitance on VP adds phase margin.
* The output leaves the cell as VP_DRIVE and the top cell joins it to VP, so that
* the loop bench can break the loop there.
xtail tail VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ 0.1 unit, 1 uA
xinx fold_left rtop tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2 $ weak inversion, wide for a low VSG at ss
xinref fold_right VREF tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=24 as=24 pd=81.2 ps=81.2 $ matches xinx
xsink_left fold_left sink_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ 2 uA, twice the bias diode
xsink_right fold_right sink_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4.8 as=4.8 pd=17.2 ps=17.2 $ 2 uA, twice the bias diode
xncas_left mirror_gate ncascode_bias fold_left VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ 1.5 uA at the density of xbias_ncas
xout_ncas VP_DRIVE ncascode_bias fold_right VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ 1.5 uA at the density of xbias_ncas
xload_left load_left mirror_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=6 ad=10.8 as=10.8 pd=37.2 ps=37.2 $ 1.5 uA at the unit density
xload_right load_right mirror_gate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=6 ad=10.8 as=10.8 pd=37.2 ps=37.2 $ 1.5 uA at the unit density
xpcas_left mirror_gate cascode_bias load_left VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ 1.5 uA at the unit cascode density
xout_pcas VP_DRIVE cascode_bias load_right VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=3.6 as=3.6 pd=13.2 ps=13.2 $ 1.5 uA at the unit cascode density

* Bias branches
xbias_copy ncascode_bias VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6 ad=7.2 as=7.2 pd=25.2 ps=25.2 $ 0.1 unit, 1 uA
xbias_ncas ncascode_bias ncascode_bias sink_bias VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ stacked diode, puts the fold nodes at the sink VGS
xbias_sink sink_bias sink_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 1 uA diode, long for matching
xcascode_sink cascode_bias sink_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 1 uA, copies xbias_sink
xcascode_diode cascode_bias cascode_bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ strong inversion, leaves 0.26 to 0.38 V across the units
xswitched_sink switched_bias sink_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.4 as=2.4 pd=9.2 ps=9.2 $ 1 uA, copies xbias_sink
xswitched_diode switched_bias switched_bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ matches xcascode_diode

* Decoupling
xvp_cap1 VP VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, half of the 10 pF on VP
xvp_cap2 VP VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, half of the 10 pF on VP
xcascode_cap cascode_bias VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, holds the bias against IREF steps
xswitched_cap switched_bias VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, takes the gate charge of the output units

* Dummies at the ends of the unit rows, the cascode row and R_U
xmd_1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=6 ad=9 as=9 pd=31.2 ps=31.2
xmd_2 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=6 ad=9 as=9 pd=31.2 ps=31.2
xmd_3 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=6 ad=9 as=9 pd=31.2 ps=31.2
xmd_4 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=6 ad=9 as=9 pd=31.2 ps=31.2
xmd_5 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=6 ad=9 as=9 pd=31.2 ps=31.2
xmd_6 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=6 ad=9 as=9 pd=31.2 ps=31.2
xmd_7 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=6 ad=9 as=9 pd=31.2 ps=31.2
xmd_8 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=6 ad=9 as=9 pd=31.2 ps=31.2
xmd_9 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xmd_10 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=12 as=12 pd=41.2 ps=41.2
xrd_1 VSS VSS VSS sky130_fd_pr__res_high_po w=1 l=45
xrd_2 VSS VSS VSS sky130_fd_pr__res_high_po w=1 l=45

.ends mysbend_converter
