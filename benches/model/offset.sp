Mysbend model bench, amplifier offset

.include "$header"
.include "$netlist"
.include "$top"
.include "$loads"

* Supply and loads as in the tc bench
vsupply VDD 0 {vdd}
vload VLOAD 0 {vdd}
vrange RANGE_IN 0 0
rrange RANGE_IN RANGE 1k
xdut VDD 0 EN RANGE VREF IREF_OUT mysbend
ren VDD EN 1k
viref IREF_OUT IREF 0
xload VLOAD 0 VREF IREF bench_loads cload=10p

* Amplifier inputs held at the core's A voltage, from the PNP fit
bcommon xdut.xcore.b 0 v = $common
bdifference xdut.xcore.a 0 v = v(xdut.xcore.b) + v(offset)

* Null the output onto the core's VO of the model without offset
* The gain of 100 leaves VO within offset / 100 of its target, a few uV.
btarget target 0 v = $target
enull offset 0 target xdut.vo 100
rnull offset 0 1g
iinject 0 xdut.g2 dc 0

* Replica of the load on DP at its terminal voltages, for its small-signal parameters
* The load itself may be extracted fingers whose names are not known here.
breplica_drain replica_drain 0 v = v(xdut.g2)
breplica_gate replica_gate 0 v = v(xdut.dn)
breplica_source replica_source 0 v = $load_source
xreplica replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_g5v0d10v5 w=$load_w l=$load_l

.control
set num_threads=1
* Newton and its homotopies, with no pseudo-transient first: a pseudo-transient let A run far
* above B, and the resistors from A then lifted VO past the start-up's release level with the bias
* off. The model checks VO against its target.
set wr_singlescale
set wr_vecnames
dc temp $sweep

let vo_error = v(target) - v(xdut.vo)
wrdata offset.txt v(offset) vo_error

* Take the input stage's gains at 27 C
option temp=27
op
let offset_quiet = v(offset)
let load_gm = @m.xreplica.msky130_fd_pr__nfet_g5v0d10v5[gm]
let load_gmbs = @m.xreplica.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
let load_id = @m.xreplica.msky130_fd_pr__nfet_g5v0d10v5[id]
let load_source_v = $load_source
print offset_quiet load_gm load_gmbs load_id load_source_v
alter iinject dc = 1n
op
let offset_injected = v(offset)
print offset_injected
.endc

.end
