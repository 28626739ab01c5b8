Mysbend model bench, core PNPs

.include "$header"
.include "$netlist"

* Branch current of the circuit, VT ln 8 / R1(T), from the passives fit, and I3 from the copy fit
.param r1_ohm=$r1_ohm r1_tc1=$r1_tc1 r1_tc2=$r1_tc2 high=$high
.func branch(scale) {scale*8.617333262e-5*(temper+273.15)*log(8)/(r1_ohm*(1+r1_tc1*(temper-27)+r1_tc2*(temper-27)^2))}
.func copy(scale) {scale*($copy)}

* Q1 alone
* The tap follows A, so R_A carries nothing, and B, E3 and the base sit at VSS, so Q2 and Q3 are off.
* The source adds R_NL's current from A to E3, which E3's source returns, so that Q1 runs at the branch current.
xq1 vo1 vref1 0 0 0 e31 0 mysbend_core
etap1 xq1.tap 0 xq1.a 0 1
vb1 xq1.b 0 0
ve31 e31 0 0
vbase1 xq1.base 0 0
vq1 nq1 xq1.a 0
bq1 0 nq1 i = branch(1) + i(ve31)

xq1h vo1h vref1h 0 0 0 e31h 0 mysbend_core
etap1h xq1h.tap 0 xq1h.a 0 1
vb1h xq1h.b 0 0
ve31h e31h 0 0
vbase1h xq1h.base 0 0
vq1h nq1h xq1h.a 0
bq1h 0 nq1h i = branch(high) + i(ve31h)

* Q2 alone
* B follows E2, so R1 carries nothing, and A, VO, E3 and the base sit at VSS, so Q1 and Q3 are off.
xq2 vo2 vref2 0 0 0 e32 0 mysbend_core
vo2 vo2 0 0
va2 xq2.a 0 0
eq2 xq2.b 0 xq2.e2 0 1
ve32 e32 0 0
vbase2 xq2.base 0 0
vq2 nq2 xq2.e2 0
bq2 0 nq2 i = branch(1)

xq2h vo2h vref2h 0 0 0 e32h 0 mysbend_core
vo2h vo2h 0 0
va2h xq2h.a 0 0
eq2h xq2h.b 0 xq2h.e2 0 1
ve32h e32h 0 0
vbase2h xq2h.base 0 0
vq2h nq2h xq2h.e2 0
bq2h 0 nq2h i = branch(high)

* Q3 alone
* A, B, VO and the base sit at VSS, so Q1 and Q2 are off. The source adds both R_NL currents
* from E3, which A's and B's sources return, so that Q3 runs at I3.
xq3 vo3 vref3 0 0 0 e3 0 mysbend_core
vo3 vo3 0 0
va3 xq3.a 0 0
vb3 xq3.b 0 0
vbase3 xq3.base 0 0
vq3 nq3 e3 0
bq3 0 nq3 i = copy(1) + i(va3) + i(vb3)

xq3h vo3h vref3h 0 0 0 e3h 0 mysbend_core
vo3h vo3h 0 0
va3h xq3h.a 0 0
vb3h xq3h.b 0 0
vbase3h xq3h.base 0 0
vq3h nq3h e3h 0
bq3h 0 nq3h i = copy(high) + i(va3h) + i(vb3h)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp $sweep
let emitter1 = i(vq1) - i(ve31)
let emitter1h = i(vq1h) - i(ve31h)
let emitter2 = i(vq2)
let emitter2h = i(vq2h)
let emitter3 = i(vq3) - i(va3) - i(vb3)
let emitter3h = i(vq3h) - i(va3h) - i(vb3h)
wrdata pnp.txt v(xq1.a) i(vbase1) emitter1 v(xq1h.a) i(vbase1h) emitter1h v(xq2.e2) i(vbase2) emitter2 v(xq2h.e2) i(vbase2h) emitter2h v(e3) i(vbase3) emitter3 v(e3h) i(vbase3h) emitter3h
.endc

.end
