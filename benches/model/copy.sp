Mysbend model bench, converter's I3 copy

.include "$header"
.include "$netlist"
.include "$loads"

* Converter on a fixed VREF, its loop closed at VP as in the top cell
vsupply VDD 0 {vdd}
vreference VREF 0 $reference
vrange RANGE_IN 0 0
rrange RANGE_IN RANGE 1k
xconverter VDD 0 VREF RANGE IREF_OUT VP VP E3 VDD VDD mysbend_converter
viref IREF_OUT IREF 0
xload VDD 0 VREF IREF bench_loads cload=10p

* I3 into Q3 of a core
* A and B follow E3, so both R_NL carry nothing and E3 sits near its value in the circuit.
vi3 E3 e3_core 0
xcore vo vref_core tail 0 0 e3_core 0 mysbend_core
ea xcore.a 0 e3_core 0 1
eb xcore.b 0 e3_core 0 1
vbase xcore.base 0 0
vvo vo 0 0
vtail tail 0 0

* Replica of the copy at its gate, source and drain voltages, for its gm/ID
* The copy itself may be an extracted device whose name is not known here.
ereplica replica_drain 0 xconverter.i3_tap 0 1
xreplica replica_drain VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=$copy_w l=$copy_l

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp $sweep
let current3 = i(vi3)
wrdata copy.txt current3 v(e3_core)

* Take the copy's gm/ID at 27 C
option temp=27
op
let copy_gm = @m.xreplica.msky130_fd_pr__pfet_g5v0d10v5[gm]
let copy_id = @m.xreplica.msky130_fd_pr__pfet_g5v0d10v5[id]
print copy_gm copy_id
.endc

.end
