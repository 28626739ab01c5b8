Mysbend model bench, core passives

.include "$header"
.include "$netlist"

* Core with every PNP reverse-biased
* The base sits 0.1 V or more above every emitter, so each source carries resistor current only.
* A and E3 are equal, so R_NL at A carries nothing and E3 takes R_NL at B alone.
xcore vo vref tail dp dn e3 0 mysbend_core
vvo vo 0 1.1
vtap xcore.tap 0 1.0
va xcore.a 0 0
vb xcore.b 0 0.1
ve2 xcore.e2 0 0
ve3 e3 0 0
vbase xcore.base 0 0.2
vtail tail 0 0
vdp dp 0 0
vdn dn 0 0

* Second core for R8 and R_NL at A
* VO, A, B and E2 sit on the tap, so the tap feeds R8 alone and A feeds R_NL at A alone.
xtop vo2 vref2 tail 0 0 e32 0 mysbend_core
vvo2 vo2 0 1.0
vtap2 xtop.tap 0 1.0
va2 xtop.a 0 1.0
vb2 xtop.b 0 1.0
ve22 xtop.e2 0 1.0
ve32 e32 0 0.9
vbase2 xtop.base 0 1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp $sweep
let r_a = 1.0 / i(va)
let r_a_prime = 0.9 / (i(vb) + i(ve2) + i(ve3))
let r_1 = 0.1 / i(ve2)
let r_b = -0.2 / i(vbase)
let r_nl_a = -0.1 / i(va2)
let r_nl_b = 0.1 / i(ve3)
let r_7 = -0.1 / i(vvo)
let r_8 = -1.0 / i(vtap2)
wrdata passives.txt r_a r_a_prime r_1 r_b r_nl_a r_nl_b r_7 r_8
.endc

.end
