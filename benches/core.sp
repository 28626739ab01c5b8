Mysbend core alone at balance

.include ../cells/mysbend_core.spice
.param vdd=3.0

* Input-pair tail and degenerated mirror load as in the amplifier
vsupply VDD 0 {vdd}
ibias bias 0 10u
xbias bias bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=120 l=6 ad=72 as=72 pd=241.2 ps=241.2
xtail TAIL bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=6 ad=36 as=36 pd=121.2 ps=121.2
xload_dn DN DN sdn 0 sky130_fd_pr__nfet_g5v0d10v5 w=160 l=10 ad=96 as=96 pd=321.2 ps=321.2
xload_dp DP DN sdp 0 sky130_fd_pr__nfet_g5v0d10v5 w=160 l=10 ad=96 as=96 pd=321.2 ps=321.2
xrdn_1 sdn rdn_1 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdn_2 rdn_1 rdn_2 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdn_3 rdn_2 rdn_3 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdn_4 rdn_3 rdn_4 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdn_5 rdn_4 rdn_5 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdn_6 rdn_5 rdn_6 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdn_7 rdn_6 rdn_7 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdn_8 rdn_7 rdn_8 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdn_9 rdn_8 0 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_1 sdp rdp_1 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_2 rdp_1 rdp_2 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_3 rdp_2 rdp_3 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_4 rdp_3 rdp_4 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_5 rdp_4 rdp_5 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_6 rdp_5 rdp_6 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_7 rdp_6 rdp_7 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_8 rdp_7 rdp_8 0 sky130_fd_pr__res_high_po w=1.41 l=34
xrdp_9 rdp_8 0 0 sky130_fd_pr__res_high_po w=1.41 l=34

* I3 as the converter makes it: 1.200 V over a kit resistor of R_U's size, copied into E3
* An ideal copy, because 1% of I3 is about 1 mV of VREF.
vunit unit_top 0 1.2
vunit_sense unit_top unit_1 0
xru_1 unit_1 unit_2 0 sky130_fd_pr__res_high_po w=1 l=45
xru_2 unit_2 unit_3 0 sky130_fd_pr__res_high_po w=1 l=45
xru_3 unit_3 unit_4 0 sky130_fd_pr__res_high_po w=1 l=45
xru_4 unit_4 unit_5 0 sky130_fd_pr__res_high_po w=1 l=45
xru_5 unit_5 unit_6 0 sky130_fd_pr__res_high_po w=1 l=45
xru_6 unit_6 unit_7 0 sky130_fd_pr__res_high_po w=1 l=45
xru_7 unit_7 unit_8 0 sky130_fd_pr__res_high_po w=1 l=45
xru_8 unit_8 0 0 sky130_fd_pr__res_high_po w=1 l=45
fi3 0 E3 vunit_sense 1

* Core driven on VO, VREF loaded by an LDO pair's gates
vvo VO 0 1.25
xcore VO VREF TAIL DP DN E3 0 mysbend_core
cvref VREF 0 10p

.control
set num_threads=1
save v(vo) v(vref) v(xcore.a) v(xcore.b) i(vunit_sense)

* Sweep VO and take VREF where the emitter nodes meet
dc vvo 1.1 1.4 0.5m
let unbalance = v(xcore.a) - v(xcore.b)
meas dc vo_v find v(vo) when unbalance=0
meas dc vref_v find v(vref) when unbalance=0
meas dc i3_a find i(vunit_sense) when unbalance=0
let i3_ua = i3_a * 1e6
print i3_ua
.endc

.end
