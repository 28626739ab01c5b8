Mysbend core balance with the start-up kick held

.include ../cells/mysbend.spice
.include loads.spice
.param vdd=3.0

* The IP from its blocks, with the start-up's kick current on VP and I3 sensed at the block ports
* The blocks may be extracted devices, whose currents cannot be read by name.
.subckt mysbend_sensed VDD VSS EN RANGE VREF IREF
xcore VO VREF TAIL G2 DN E3 VSS mysbend_core
xamplifier VDD VSS VP TAIL G2 DN G2 VO mysbend_amplifier
xstartup VDD VSS EN VO VP_KICK G2 RUN READY mysbend_startup
vkick_sense VP VP_KICK 0
xconverter VDD VSS VREF RANGE IREF VP VP E3_COPY RUN READY mysbend_converter
vi3_sense E3_COPY E3 0
.ends mysbend_sensed

* Supply, RANGE and loads
vsupply VDD 0 {vdd}
vload VLOAD 0 {vdd}
vrange RANGE_IN 0 0
rrange RANGE_IN RANGE 1k

* Copy with the kick held on and VO forced
xheld VDD 0 EN_HELD RANGE VREF_HELD IREF_HELD mysbend_sensed
ren_held VDD EN_HELD 1k
xload_held VLOAD 0 VREF_HELD IREF_HELD bench_loads cload=10p
vkick xheld.xstartup.kick 0 {vdd}
vvo xheld.vo 0 1.0

* Copy with the kick free and the same VO, to find where the detector lets go
xfree VDD 0 EN_FREE RANGE VREF_FREE IREF_FREE mysbend_sensed
ren_free VDD EN_FREE 1k
xload_free VLOAD 0 VREF_FREE IREF_FREE bench_loads cload=10p
evo xfree.vo 0 xheld.vo 0 1

.control
set num_threads=1
save v(xheld.vo) v(xheld.xcore.a) v(xheld.xcore.b) i(v.xfree.vkick_sense) i(v.xheld.vkick_sense) i(v.xheld.vi3_sense)

* Sweep VO in both copies
dc vvo 0.4 1.4 2m
let vo = v(xheld.vo)
let unbalance = v(xheld.xcore.a) - v(xheld.xcore.b)
let kick_share = i(v.xfree.vkick_sense) / i(v.xheld.vkick_sense)
let i3_held = abs(i(v.xheld.vi3_sense))

* Take the release where the free kick falls to 1% of the held one
meas dc release_v find vo when kick_share=0.01 fall=1

* Take the lowest VO where A no longer lies above B; the top of the sweep means none
* A above B drives VO up, so the held kick ends only if this balance lies above the release.
let points = length(vo)
let index = 0
let balance_v = vo[points - 1]
let i3_held_ua = i3_held[points - 1] * 1e6
while index lt points
  if unbalance[index] le 0
    let balance_v = vo[index]
    let i3_held_ua = i3_held[index] * 1e6
    break
  end
  let index = index + 1
end
let kick_margin_v = balance_v - release_v
print balance_v release_v i3_held_ua kick_margin_v
.endc

.end
