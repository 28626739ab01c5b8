Mysbend VREF after power-up

.include ../cells/mysbend.spice
.include loads.spice
.param vdd=3.0

* Gear integration, because the trapezoidal rule rings on the IREF mirror
.option method=gear

* Supply ramp and loads
vsupply VDD 0 pwl(0 0 10u {vdd})
vload VLOAD 0 {vdd}
vrange RANGE_IN 0 0
rrange RANGE_IN RANGE 1k
xdut VDD 0 EN RANGE VREF IREF_OUT mysbend
ren VDD EN 1k
viref IREF_OUT IREF 0
xload VLOAD 0 VREF IREF bench_loads cload=10p

.save v(vref)
.tran 0.2u 150u
.meas tran vref_v avg v(vref) from=130u to=150u

.end
