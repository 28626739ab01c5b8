Mysbend start-up release level of VO

.include ../cells/mysbend_startup.spice
.param vdd=3.0

vsupply VDD 0 {vdd}
vvo VO 0 0

* VP on the converter's unit, a diode-connected PMOS at 10 uA
ivp vp_hold 0 10u
xvp_unit vp_hold vp_hold VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=120 l=6 ad=72 as=72 pd=241.2 ps=241.2
vvp_sense vp_hold VP 0

* G2 at its operating level
vg2 G2 0 0.7

* EN asserted, driven through 1 kohm
ren VDD EN 1k

xstartup VDD 0 EN VO VP G2 RUN READY mysbend_startup

* Core's VEB, one unit at Q1's PTAT branch current
xq1 0 0 emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
bq1 0 emitter i = 5u*(temper+273.15)/300.15

.control
set num_threads=1
let missing = -999
save v(vo) v(emitter) i(vg2) i(vvp_sense)

* Sweep VO up through the release
echo "release: sweeping VO"
dc vvo 0 1.4 1m
let vo = v(vo)
let kick_g2 = -i(vg2)
let kick_vp = i(vvp_sense)
let kick_g2_ua = kick_g2[0]*1e6
let kick_vp_ua = kick_vp[0]*1e6
let veb_v = v(emitter)[0]
print kick_g2_ua kick_vp_ua

* Check that both kicks act before VO rises
if kick_g2_ua < 1 | kick_vp_ua < 1
  echo "release: error, a kick carries under 1 uA at VO = 0"
else
  let kick_share = kick_g2/kick_g2[0]
  let release_v = missing
  meas dc release_v find vo when kick_share=0.01 fall=1 > /dev/null
  if release_v = missing
    echo "release: error, the G2 kick never falls to 1% of its start"
  else
    let release_margin_v = 1.185 - release_v
    if release_v - veb_v < release_margin_v
      let release_margin_v = release_v - veb_v
    end
    print release_v veb_v release_margin_v
  end
end
.endc

.end
