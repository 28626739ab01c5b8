Mysbend supply current with EN low

.include ../cells/mysbend.spice
.include loads.spice
.param vdd=3.0

* Gear integration, because the trapezoidal rule rings on the IREF mirror
.option method=gear

* Supply ramp over 10 us, EN falling at 100 us, loads on their own supply
vsupply VDD 0 pwl(0 0 10u {vdd})
vload VLOAD 0 {vdd}
vrange RANGE_IN 0 {vdd}
rrange RANGE_IN RANGE 1k
ven EN_IN 0 pwl(0 0 10u {vdd} 100u {vdd} 100.01u 0)
ren EN_IN EN 1k
xdut VDD 0 EN RANGE VREF IREF_OUT mysbend
viref IREF_OUT IREF 0
xload VLOAD 0 VREF IREF bench_loads cload=10p

.control
set num_threads=1
let missing = -999
save v(vref) i(vsupply)
tran 0.1u 2.1m

* Check that VREF has fallen to 0.1 V within 50 us of EN's fall
meas tran vref_at_50us_v find v(vref) at=150u
let vref_fall_us = missing
meas tran vref_fall_s when v(vref)=0.1 fall=last
if vref_fall_s > missing
  let vref_fall_us = (vref_fall_s - 100u) * 1e6
end
print vref_fall_us

* Average the supply current over two windows well after EN's fall
meas tran early_a avg i(vsupply) from=1.1m to=1.6m
meas tran late_a avg i(vsupply) from=1.6m to=2.1m
let early_na = -early_a * 1e9
let late_na = -late_a * 1e9
print early_na late_na
if vref_at_50us_v < 0.1
  let pd_current_na = late_na
  print pd_current_na
else
  echo "no figure: VREF is above 0.1 V 50 us after EN falls"
end
.endc

.end
