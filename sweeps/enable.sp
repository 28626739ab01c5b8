Mysbend EN falling and rising, for the datasheet

.include ../cells/mysbend.spice
.include ../benches/loads.spice
.param vdd=3.0

* Gear integration, because the trapezoidal rule rings on the IREF mirror
.option method=gear

* Supply ramp with EN high, EN low from 150 us to 300 us, RANGE high
vsupply VDD 0 pwl(0 0 10u {vdd})
vload VLOAD 0 {vdd}
vrange RANGE_IN 0 {vdd}
rrange RANGE_IN RANGE 1k
ven EN_IN 0 pwl(0 0 10u {vdd} 150u {vdd} 150.01u 0 300u 0 300.01u {vdd})
ren EN_IN EN 1k
xdut VDD 0 EN RANGE VREF IREF_OUT mysbend
viref IREF_OUT IREF 0
xload VLOAD 0 VREF IREF bench_loads cload=10p

.control
set num_threads=1
let missing = -999
save v(en) v(vref) i(viref) i(vsupply)
tran 0.05u 450u

* Time for VREF to fall to 0.1 V, and to return within 1% after EN rises
meas tran vref_fall_s when v(vref)=0.1 fall=last
let vref_fall_us = (vref_fall_s - 150u) * 1e6
meas tran vref_final_v avg v(vref) from=430u to=450u
let vref = v(vref)
let tvec = time
let last_outside = missing
let index = length(vref) - 1
while index ge 0
  if abs(vref[index] - vref_final_v) gt 0.01 * vref_final_v
    let last_outside = index
    break
  end
  let index = index - 1
end
if last_outside > missing & last_outside < length(vref) - 1
  let wake_up_us = (tvec[last_outside + 1] - 300u) * 1e6
  print vref_fall_us wake_up_us
else
  echo "no figure: VREF does not settle after EN rises"
end

* Write the record for the datasheet
let iref_ua = i(viref) * 1e6
let idd_ua = -i(vsupply) * 1e6
set wr_singlescale
set wr_vecnames
wrdata enable.txt v(en) v(vref) iref_ua idd_ua
.endc

.end
