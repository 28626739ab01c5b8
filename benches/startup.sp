Mysbend start-up from a supply ramp

.include ../cells/mysbend.spice
.include loads.spice
.param vdd=3.0

* Gear integration, because the trapezoidal rule rings on the IREF mirror
.option method=gear

* Supply ramp over 10 us and loads
vsupply VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vload VLOAD 0 {vdd}
vrange RANGE_IN 0 0
rrange RANGE_IN RANGE 1k
xdut VDD 0 EN RANGE VREF IREF_OUT mysbend
ren VDD EN 1k
viref IREF_OUT IREF 0
xload VLOAD 0 VREF IREF bench_loads cload=10p

* Copy on a steady supply for the operating point at full supply, because the operating point
* is found by a pseudo-transient that sees the ramp's value at time zero
vsteady VDD_STEADY 0 {vdd}
xsteady VDD_STEADY 0 EN_STEADY RANGE VREF_STEADY IREF_STEADY_OUT mysbend
ren_steady VDD_STEADY EN_STEADY 1k
viref_steady IREF_STEADY_OUT IREF_STEADY 0
xload_steady VLOAD 0 VREF_STEADY IREF_STEADY bench_loads cload=10p

.control
save v(vref) v(vref_steady)

* Take the operating point at the full supply
op
let vref_op = v(vref_steady)
print vref_op

* Power up and write the record
tran 0.1u 220u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vref)
.endc

.end
