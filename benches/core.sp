Mysbend core alone at balance

.include ../cells/mysbend_core.spice
.param vdd=3.0

* Input-pair tail and mirror load as in the amplifier
vsupply VDD 0 {vdd}
ibias bias 0 10u
xbias bias bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=120 l=6 ad=72 as=72 pd=241.2 ps=241.2
xtail TAIL bias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6 ad=14.4 as=14.4 pd=49.2 ps=49.2
xload_dn DN DN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=24 as=24 pd=81.2 ps=81.2
xload_dp DP DN 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=24 as=24 pd=81.2 ps=81.2

* Core driven on VO, VREF loaded by an LDO pair's gates
vvo VO 0 1.25
xcore VO VREF TAIL DP DN 0 mysbend_core
cvref VREF 0 10p

.control
save v(vo) v(vref) v(xcore.a) v(xcore.b)

* Sweep VO and take VREF where the emitter nodes meet
dc vvo 1.1 1.4 0.5m
let unbalance = v(xcore.a) - v(xcore.b)
meas dc vo_v find v(vo) when unbalance=0
meas dc vref_v find v(vref) when unbalance=0
.endc

.end
