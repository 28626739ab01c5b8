Mysbend model bench, core PNPs

.include "$header"
.include "$netlist"

* Branch current of the circuit, VT ln 8 / R1(T), from the passives fit
.param r1_ohm=$r1_ohm r1_tc1=$r1_tc1 r1_tc2=$r1_tc2 high=$high

* Q1 alone
* VO follows A, so R_A carries nothing, and B and the base sit at VSS, so Q2 is off.
xq1 vo1 vref1 0 0 0 0 mysbend_core
eq1 vo1 0 xq1.a 0 1
vb1 xq1.b 0 0
vbase1 xq1.base 0 0
vq1 nq1 xq1.a 0
bq1 0 nq1 i = 8.617333262e-5*(temper+273.15)*log(8)/(r1_ohm*(1+r1_tc1*(temper-27)+r1_tc2*(temper-27)^2))

xq1h vo1h vref1h 0 0 0 0 mysbend_core
eq1h vo1h 0 xq1h.a 0 1
vb1h xq1h.b 0 0
vbase1h xq1h.base 0 0
vq1h nq1h xq1h.a 0
bq1h 0 nq1h i = high*8.617333262e-5*(temper+273.15)*log(8)/(r1_ohm*(1+r1_tc1*(temper-27)+r1_tc2*(temper-27)^2))

* Q2 alone
* B follows E2, so R1 carries nothing, and A, VO and the base sit at VSS, so Q1 is off.
xq2 vo2 vref2 0 0 0 0 mysbend_core
vo2 vo2 0 0
va2 xq2.a 0 0
eq2 xq2.b 0 xq2.e2 0 1
vbase2 xq2.base 0 0
vq2 nq2 xq2.e2 0
bq2 0 nq2 i = 8.617333262e-5*(temper+273.15)*log(8)/(r1_ohm*(1+r1_tc1*(temper-27)+r1_tc2*(temper-27)^2))

xq2h vo2h vref2h 0 0 0 0 mysbend_core
vo2h vo2h 0 0
va2h xq2h.a 0 0
eq2h xq2h.b 0 xq2h.e2 0 1
vbase2h xq2h.base 0 0
vq2h nq2h xq2h.e2 0
bq2h 0 nq2h i = high*8.617333262e-5*(temper+273.15)*log(8)/(r1_ohm*(1+r1_tc1*(temper-27)+r1_tc2*(temper-27)^2))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp $sweep
let emitter1 = i(vq1)
let emitter1h = i(vq1h)
let emitter2 = i(vq2)
let emitter2h = i(vq2h)
wrdata pnp.txt v(xq1.a) i(vbase1) emitter1 v(xq1h.a) i(vbase1h) emitter1h v(xq2.e2) i(vbase2) emitter2 v(xq2h.e2) i(vbase2h) emitter2h
.endc

.end
