* Mysbend start-up

.subckt mysbend_startup VDD VSS VO VP G2 RUN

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
xkvp VP kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 ad=0.36 as=0.36 pd=2.4 ps=2.4
* Kick on G2, 21 to 29 uA with G2 at 0.7 V over tt, ss and ff (release bench), pulls G2 down against the first stage
xkg2 G2 kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=2.4 as=2.4 pd=9.2 ps=9.2

* RUN, high once the kick has let go
* I3 is switched off while the kick acts, because a kicked I3 lifts A above B through R_NL and the
* first stage, biased from the kicked VP, then holds G2 high against the G2 kick with VO near 0.35 V.
xrun_n RUN kick VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ small, to load the starved kick node little
xrun_p RUN kick VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ matches xrun_n

.ends mysbend_startup
