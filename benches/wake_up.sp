Mysbend wake-up on EN after a power-down

.include ../cells/mysbend.spice
.include loads.spice
.param vdd=3.0

* Gear integration, because the trapezoidal rule rings on the IREF mirror
.option method=gear

* Supply ramp over 10 us with EN low, EN rising at 150 us on the steady supply
vsupply VDD 0 pwl(0 0 10u {vdd})
vload VLOAD 0 {vdd}
vrange RANGE_IN 0 {vdd}
rrange RANGE_IN RANGE 1k
ven EN_IN 0 pwl(0 0 150u 0 150.01u {vdd})
ren EN_IN EN 1k
xdut VDD 0 EN RANGE VREF IREF_OUT mysbend
viref IREF_OUT IREF 0
xload VLOAD 0 VREF IREF bench_loads cload=10p

.control
set num_threads=1
let missing = -999
save v(vref) v(xdut.vp) v(xdut.run) v(xdut.ready) v(xdut.xconverter.rtop) i(viref) v(vdd)
tran 0.05u 350u

* VP and the converter's balance at RUN's and READY's edges
let supply = v(vdd)
let half = supply[length(supply) - 1] / 2
meas tran run_s when v(xdut.run)=$&half rise=last
meas tran ready_s when v(xdut.ready)=$&half rise=last
meas tran vp_at_run_v find v(xdut.vp) when v(xdut.run)=$&half rise=last
meas tran rtop_at_run_v find v(xdut.xconverter.rtop) when v(xdut.run)=$&half rise=last
meas tran vref_at_run_v find v(vref) when v(xdut.run)=$&half rise=last
meas tran vp_at_ready_v find v(xdut.vp) when v(xdut.ready)=$&half rise=last
meas tran vp_final_v avg v(xdut.vp) from=330u to=350u
meas tran iref_final_a avg i(viref) from=330u to=350u
meas tran iref_peak_a max i(viref) from=150u to=350u

* Time from EN's rise until VREF stays within 1% of its final value
meas tran vref_final_v avg v(vref) from=330u to=350u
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
let run_us = (run_s - 150u) * 1e6
let ready_us = (ready_s - 150u) * 1e6
let rtop_over_vref_at_run = rtop_at_run_v / vref_at_run_v
let iref_over_pct = (iref_peak_a / iref_final_a - 1) * 100
print run_us ready_us vp_at_run_v vp_at_ready_v vp_final_v rtop_over_vref_at_run iref_over_pct
if last_outside eq length(vref) - 1
  echo "no figure: VREF ends outside 1% of its final value"
else
  if tvec[last_outside] lt 150u
    echo "no figure: VREF was never outside 1% after EN rose, so EN did not power the IP down"
  else
    let wake_up_us = (tvec[last_outside + 1] - 150u) * 1e6
    print wake_up_us
  end
end
.endc

.end
