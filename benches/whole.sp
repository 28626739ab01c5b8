Mysbend whole circuit through power-up and RANGE edges

.include ../cells/mysbend.spice
.include loads.spice
.param vdd=3.0
.param range_drop=0

* Gear integration, because the trapezoidal rule rings on the IREF mirror
.option method=gear

* Supply ramp, RANGE edges at 150 us and 300 us, loads
vsupply VDD 0 pwl(0 0 10u {vdd})
vload VLOAD 0 {vdd}
vrange RANGE_IN 0 pwl(0 0 150u 0 150.005u {vdd - range_drop} 300u {vdd - range_drop} 300.005u 0)
rrange RANGE_IN RANGE 1k
xdut VDD 0 EN RANGE VREF IREF_OUT mysbend
ren VDD EN 1k
viref IREF_OUT IREF 0
xload VLOAD 0 VREF IREF bench_loads cload=10p

.control
save v(vref) v(xdut.vp) i(viref) i(vsupply)
tran 0.2u 450u
meas tran vref_low avg v(vref) from=130u to=150u
meas tran vref_high avg v(vref) from=280u to=300u
meas tran iref_low avg i(viref) from=130u to=150u
meas tran iref_high avg i(viref) from=280u to=300u
let iref_low_ua = iref_low * 1e6
let iref_high_ua = iref_high * 1e6
print iref_low_ua iref_high_ua
echo "range_rise_s = 150e-6"
echo "range_fall_s = 300e-6"
echo "run_end_s = 450e-6"

* Write the record for the edge measures
let vref = v(vref)
let vp = v(xdut.vp)
let iref = i(viref)
let idd = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata whole.txt vref vp iref idd
.endc

.end
