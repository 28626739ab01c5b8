Mysbend model bench, core passives

.include "$header"
.include "$netlist"

* Core with both PNPs reverse-biased
* The base sits 0.2 V above both emitters, so each branch carries only its resistor's current.
xcore vo vref tail dp dn 0 mysbend_core
vvo vo 0 1.0
va xcore.a 0 0
vb xcore.b 0 0.1
ve2 xcore.e2 0 0
vbase xcore.base 0 0.2
vtail tail 0 0
vdp dp 0 0
vdn dn 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp $sweep
let r_a = 1.0 / i(va)
let r_a_prime = 0.9 / (i(vb) + i(ve2))
let r_1 = 0.1 / i(ve2)
let r_b = -0.2 / i(vbase)
let divider = v(vref) / v(vo)
wrdata passives.txt r_a r_a_prime r_1 r_b divider
.endc

.end
