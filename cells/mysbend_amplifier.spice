* Mysbend error amplifier

.subckt mysbend_amplifier VDD VSS VP TAIL DP DN G2 VO

* First-stage tail
* The tail and the output-stage load are self-cascoded from VP, so that their currents stay put as
* VDD moves. Uncascoded, they rose by 2.3% and 2.1% from 2.7 V to 3.6 V while M6 rose by 4.6%, and
* the first stage's balance moved by 4.5 mV.
xtail tail_tap VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=6 ad=36 as=36 pd=121.2 ps=121.2 $ 0.5 unit, the pair's thermal noise falls with its current
xtail_cascode TAIL VP tail_tap VDD sky130_fd_pr__pfet_g5v0d10v5 w=360 l=1 ad=216 as=216 pd=721.2 ps=721.2 $ 36 times xtail's W/L, which it leaves near the triode edge

* First-stage NMOS mirror load
* Wide for weak inversion, over nine 8 kohm segments of 0.19 V, so gm R is 3.4 at 27 C and the
* load's offset and noise reach the input divided by about four
xload_dn DN DN sdn VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=10 ad=96 as=96 pd=321.2 ps=321.2
xload_dp DP DN sdp VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=10 ad=96 as=96 pd=321.2 ps=321.2
xrdn_1 sdn rdn_1 VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdn_2 rdn_1 rdn_2 VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdn_3 rdn_2 rdn_3 VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdn_4 rdn_3 rdn_4 VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdn_5 rdn_4 rdn_5 VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdn_6 rdn_5 rdn_6 VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdn_7 rdn_6 rdn_7 VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdn_8 rdn_7 rdn_8 VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdn_9 rdn_8 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_1 sdp rdp_1 VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_2 rdp_1 rdp_2 VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_3 rdp_2 rdp_3 VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_4 rdp_3 rdp_4 VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_5 rdp_4 rdp_5 VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_6 rdp_5 rdp_6 VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_7 rdp_6 rdp_7 VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_8 rdp_7 rdp_8 VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_9 rdp_8 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=34

* Second stage
* 80/2 outsinks the output-stage load at full gate drive, so VO cannot latch near VDD with VP low.
* It is neither degenerated nor matched to the load, so G2 sits about 0.2 V below DN and the first
* stage carries a systematic offset near 0.6 mV, which the divider absorbs.
xm6 VO G2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=48 as=48 pd=161.2 ps=161.2
* output-stage load, 2.5 units, so that M6 keeps several uA at the fast corner
xload_out out_tap VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=300 l=6 ad=180 as=180 pd=601.2 ps=601.2
xload_out_cascode VO VP out_tap VDD sky130_fd_pr__pfet_g5v0d10v5 w=900 l=1 ad=540 as=540 pd=1801.2 ps=1801.2 $ 18 times xload_out's W/L, which it leaves near the triode edge

* Miller compensation
* 4 pF holds the crossing near 40 kHz with the pair's gm at 0.5 unit; R_Z of 43 kohm, above 1/gm6, keeps the zero in the left half-plane
xcc G2 zero sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xrz_1 zero rz_1 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xrz_2 rz_1 rz_2 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xrz_3 rz_2 rz_3 VSS sky130_fd_pr__res_high_po w=1.41 l=45.6
xrz_4 rz_3 VO VSS sky130_fd_pr__res_high_po w=1.41 l=45.6

* Dummies
* The loads' end fingers share their rows' source diffusion, so each has drain and source on
* sdp or sdn, with gate and body on VSS, and LVS compares them rather than dropping them.
xmd_1 sdp VSS sdp VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2
xmd_2 sdp VSS sdp VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2
xmd_3 sdp VSS sdp VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2
xmd_4 sdp VSS sdp VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2
xmd_5 sdn VSS sdn VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2
xmd_6 sdn VSS sdn VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2
xmd_7 sdn VSS sdn VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2
xmd_8 sdn VSS sdn VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=12 as=12 pd=41.2 ps=41.2
xmd_9 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=6 ad=9 as=9 pd=31.2 ps=31.2
xmd_10 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=6 ad=9 as=9 pd=31.2 ps=31.2
xmd_11 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=6 ad=9 as=9 pd=31.2 ps=31.2
xmd_12 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=6 ad=9 as=9 pd=31.2 ps=31.2
xmd_13 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=6 ad=9 as=9 pd=31.2 ps=31.2
xmd_14 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=15 l=6 ad=9 as=9 pd=31.2 ps=31.2
xrd_1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=34
xrd_2 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=34

.ends mysbend_amplifier
