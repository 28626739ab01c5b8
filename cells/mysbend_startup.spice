* Mysbend start-up, power-down and output enable

.subckt mysbend_startup VDD VSS EN VO VP G2 RUN READY

* EN's complement, for the G2 pull-down and RUN
xen_n enb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ off in power-down with VDD across it, so twice the minimum length for a tenth of its leakage
xen_p enb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ twice the NMOS for even edges

* Starved pull-up, 0.1 to 0.3 uA over the corners without any bias
xpu1 VDD VSS pu1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04
xpu2 pu1 VSS pu2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04
xpu3 pu2 VSS pu3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04
xpu4 pu3 VSS pu4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04
xpu5 pu4 VSS pu5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04
xpu6 pu5 VSS pu6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04
xpu7 pu6 VSS pu7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04
xpu8 pu7 VSS pu8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04
xpu9 pu8 VSS kick VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04

* Detector on VO
* 2/20 at the starved current releases at VO of 0.95 to 1.13 V at -40 C and 0.75 to 0.95 V at 125 C, 0.15 V or more above VEB
xdet kick VO VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Kick on VP, 4 to 9 uA, pulls 10 pF of VP decoupling down within a few us
xkvp kvp kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 ad=0.36 as=0.36 pd=2.4 ps=2.4
* Kick on G2, 20 to 27 uA with G2 at 0.7 V over tt, ss and ff (release bench), pulls G2 down against the first stage
xkg2 kg2 kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2
* The kicks' cuts, open in power-down, where the kick node is held high and must not fight the pull-ups
xkvp_cut VP EN kvp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ far stronger than the 0.6/20 kick; off in power-down with VDD across it, so twice the minimum length
xkg2_cut G2 EN kg2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ far stronger than the 4/20 kick

* Power-down
* VP to VDD turns every copy of the unit off; G2 to VSS turns M6 off (to VDD it would forward-bias the
* pair's drain-to-well junction); VO to VSS takes VREF down through R_F; the kick node held high
* keeps RUN low until the detector lets go
xvp_off VP EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ lifts VP over about 1 us; faster, the units' taps follow VP and spike IREF
xg2_off G2 enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ G2 carries a few uA at most, minimum
xvo_off VO enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ empties VO, so that VREF reaches VSS through R_F alone; long, for little leakage onto VO
xkick_off kick EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ outdrives the starved chain and the detector, minimum

* RUN = NOR(kick, ENB), high once the kick has let go with EN high
* I3 is switched off while the kick acts, because a kicked I3 lifts A above B through R_NL and the
* first stage, biased from the kicked VP, then holds G2 high against the G2 kick with VO near 0.35 V.
* I3 follows RUN and not READY: entering later, its step into the settling core lifts VREF by up to 9%.
xrun_n RUN kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ small, to load the starved kick node little
xrun_n_en RUN enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ minimum
xrun_p run_p kick VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ matches xrun_n
xrun_p_en RUN enb run_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ minimum

* READY, RUN delayed until VP and VREF have come back from the kick
* IREF's output units wait for READY, because at RUN's edge VP still sits near its kicked level and
* VREF overshoots for about 10 us. The wait node is reset high at once when RUN falls, and discharged
* by a starved NMOS chain into a MIM capacitor when RUN rises, 15 to 26 us over the corners.
xwait_p wait RUN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ resets the capacitor within tens of ns
xwait_n1 wait RUN wait1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ starved chain
xwait_n2 wait1 RUN wait2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ starved chain
xwait_n3 wait2 RUN wait3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ starved chain
xwait_n4 wait3 RUN wait4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ starved chain
xwait_n5 wait4 RUN wait5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ starved chain
xwait_n6 wait5 RUN wait6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ starved chain
xwait_n7 wait6 RUN wait7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ starved chain
xwait_n8 wait7 RUN wait8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ starved chain
xwait_n9 wait8 RUN wait9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ starved chain
xwait_n10 wait9 RUN wait10 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ starved chain
xwait_n11 wait10 RUN wait11 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ starved chain
xwait_n12 wait11 RUN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04 $ starved chain
xwait_cap wait VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF; to VDD, so that READY stays low through the supply ramp
xready_n READY wait VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ minimum 5 V inverter
xready_p READY wait VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ twice the NMOS for even edges

.ends mysbend_startup
