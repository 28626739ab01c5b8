Mysbend VO recovery after VP is held at its kicked level

.include ../cells/mysbend.spice
.include loads.spice
.param vdd=3.0

* Gear integration, because the trapezoidal rule rings on the IREF mirror
.option method=gear

* Supply, RANGE and loads
vsupply VDD 0 {vdd}
vload VLOAD 0 {vdd}
vrange RANGE_IN 0 0
rrange RANGE_IN RANGE 1k

* Circuit under test, its VP held for 50 us, then let go
xdut VDD 0 EN RANGE VREF IREF_OUT mysbend
ren VDD EN 1k
viref IREF_OUT IREF 0
xload VLOAD 0 VREF IREF bench_loads cload=10p
vhold_control hold_control 0 pwl(0 1 50u 1 50.1u 0)
shold xdut.vp hold hold_control 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=10 roff=1e12

* Copy with its kick held on, whose VP sets the kicked level at this corner
xkicked VDD 0 EN_KICKED RANGE VREF_KICKED IREF_KICKED mysbend
ren_kicked VDD EN_KICKED 1k
xload_kicked VLOAD 0 VREF_KICKED IREF_KICKED bench_loads cload=10p
vkick xkicked.xstartup.kick 0 {vdd}
ehold hold 0 xkicked.vp 0 1

* Free copy for the operating point
xsteady VDD 0 EN_STEADY RANGE VREF_STEADY IREF_STEADY mysbend
ren_steady VDD EN_STEADY 1k
xload_steady VLOAD 0 VREF_STEADY IREF_STEADY bench_loads cload=10p

.control
set num_threads=1
save v(xdut.vo) v(xdut.vp) v(xsteady.vo) v(hold)
tran 0.1u 300u

* Take VO while held, its operating point and its time to return within 1%
let vo = v(xdut.vo)
let vo_op_v = v(xsteady.vo)[length(vo) - 1]
meas tran vo_held_v find v(xdut.vo) at=49u
meas tran vp_held_v find v(hold) at=49u
meas tran vo_final_v find v(xdut.vo) at=300u
let band = 0.01 * vo_op_v
let index = length(vo) - 1
let last_outside = -1
while index ge 0
  if abs(vo[index] - vo_op_v) gt band
    let last_outside = index
    break
  end
  let index = index - 1
end
print vo_op_v
if last_outside eq length(vo) - 1
  echo "no figure: VO ends outside 1% of its operating point"
else
  if last_outside lt 0
    let recovery_us = 0
  else
    let recovery_us = (time[last_outside + 1] - 50u) * 1e6
  end
  print recovery_us
end
.endc

.end
