Mysbend start-up with an amplifier offset

.include ../cells/mysbend.spice
.include loads.spice
.param vdd=3.0
.param offset=0

* Gear integration, because the trapezoidal rule rings on the IREF mirror
.option method=gear

* The IP from its blocks, with a share of the first stage's tail current drawn from DP
* A mismatch of the first-stage load unbalances the stage by a share of its current in the same
* way, from power-up on, and the blocks may be extracted devices that cannot be altered by name.
.subckt mysbend_offset VDD VSS EN RANGE VREF IREF SHARE
xcore VO VREF TAIL G2 DN E3 VSS mysbend_core
xamplifier VDD VSS VP TAIL_DRIVE G2 DN G2 VO mysbend_amplifier
vtail TAIL_DRIVE TAIL 0
bmismatch G2 VSS i = i(vtail) * v(SHARE)
xstartup VDD VSS EN VO VP G2 RUN READY mysbend_startup
xconverter VDD VSS VREF RANGE IREF VP VP E3 RUN READY mysbend_converter
.ends mysbend_offset

* Supply ramp over 10 us and loads
vsupply VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vload VLOAD 0 {vdd}
vrange RANGE_IN 0 0
rrange RANGE_IN RANGE 1k
vshare SHARE 0 0
xdut VDD 0 EN RANGE VREF IREF_OUT SHARE mysbend_offset
ren VDD EN 1k
viref IREF_OUT IREF 0
xload VLOAD 0 VREF IREF bench_loads cload=10p

* Copy on a steady supply for the operating point at full supply, because the operating point
* is found by a pseudo-transient that sees the ramp's value at time zero
vsteady VDD_STEADY 0 {vdd}
xsteady VDD_STEADY 0 EN_STEADY RANGE VREF_STEADY IREF_STEADY_OUT SHARE mysbend_offset
ren_steady VDD_STEADY EN_STEADY 1k
viref_steady IREF_STEADY_OUT IREF_STEADY 0
xload_steady VLOAD 0 VREF_STEADY IREF_STEADY bench_loads cload=10p

* Offset asked for, read back by the control section
voffset offset_request 0 {offset}
roffset offset_request 0 1meg

.control
save v(vref) v(vref_steady) v(xsteady.xcore.a) v(xsteady.xcore.b)
let target = @voffset[dc]
let trial = 0.02

* Find the share of the tail current that moves V(A) - V(B) by the offset asked for
op
alter vshare dc = $&trial
op
let slope = ((op2.v(xsteady.xcore.a) - op2.v(xsteady.xcore.b)) - (op1.v(xsteady.xcore.a) - op1.v(xsteady.xcore.b))) / trial
let share = target / slope
echo "tail share for the offset: $&share"
alter vshare dc = $&share

* Take the operating point with the offset
op
let offset_mv = ((op3.v(xsteady.xcore.a) - op3.v(xsteady.xcore.b)) - (op1.v(xsteady.xcore.a) - op1.v(xsteady.xcore.b))) * 1000
let vref_op = v(vref_steady)
print offset_mv vref_op

* Power up and write the record only once the offset is the one asked for
if abs(offset_mv - target * 1000) lt 0.1
  tran 0.1u 220u
  set wr_singlescale
  set wr_vecnames
  wrdata startup.txt v(vref)
else
  echo "no figure: the offset reached is not the one asked for"
end
.endc

.end
