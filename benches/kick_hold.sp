Mysbend core balance with the start-up kick held

.include ../cells/mysbend.spice
.include loads.spice
.param vdd=3.0

* Supply, RANGE and loads
vsupply VDD 0 {vdd}
vload VLOAD 0 {vdd}
vrange RANGE_IN 0 0
rrange RANGE_IN RANGE 1k

* Copy with the kick held on and VO forced
xheld VDD 0 RANGE VREF_HELD IREF_HELD mysbend
xload_held VLOAD 0 VREF_HELD IREF_HELD bench_loads cload=10p
vkick xheld.xstartup.kick 0 {vdd}
vvo xheld.vo 0 1.0

* Copy with the kick free and the same VO, to find where the detector lets go
xfree VDD 0 RANGE VREF_FREE IREF_FREE mysbend
xload_free VLOAD 0 VREF_FREE IREF_FREE bench_loads cload=10p
evo xfree.vo 0 xheld.vo 0 1

.control
set num_threads=1
save v(xheld.vo) v(xheld.xcore.a) v(xheld.xcore.b) @m.xfree.xstartup.xkvp.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xheld.xstartup.xkvp.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xheld.xconverter.xi3_cascode.msky130_fd_pr__pfet_g5v0d10v5[id]

* Sweep VO in both copies
dc vvo 0.4 1.4 1m
let vo = v(xheld.vo)
let unbalance = v(xheld.xcore.a) - v(xheld.xcore.b)
let kick_share = @m.xfree.xstartup.xkvp.msky130_fd_pr__nfet_g5v0d10v5[id] / @m.xheld.xstartup.xkvp.msky130_fd_pr__nfet_g5v0d10v5[id]
let i3_held = abs(@m.xheld.xconverter.xi3_cascode.msky130_fd_pr__pfet_g5v0d10v5[id])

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
