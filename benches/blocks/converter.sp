Mysbend converter block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/mysbend_converter.spice
.param vdd=3.0
.temp 27
.csparam vdd_value={vdd}

* Use Gear integration, because the trapezoidal rule rings on the current into the 1 pF IREF load
.option method=gear

* Supplies and reference
vsupply VDD 0 dc {vdd} pulse({vdd} {vdd} 0 10u 10u 1 2)
vref VREF 0 dc 1.2 pulse(1.2 1.2 0 10u 10u 1 2)

* Range control
vrange range_drive 0 dc 0 pulse(0 0 0 5n 5n 1 2)
rrange range_drive RANGE 1k

* Converter
* I3 into a fixed emitter level, and RUN and READY high as after start-up
ve3 E3 0 0.75
xconverter VDD 0 VREF RANGE IREF VP VP E3 VDD VDD mysbend_converter

* Current-DAC input on IREF
viref IREF iref_load 0
xdac iref_load iref_load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2
cdac iref_load 0 1p

* Start-up kick on VP, a mirrored 3 uA pull-down
ikick VDD kick_gate dc 0 pulse(0 0 0 100n 100n 1 2)
rkick kick_gate 0 10meg
xkick_diode kick_gate kick_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2
xkick VP kick_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2

.control
set num_threads=1
option noinit
let missing = -999
let failures = 0

* Find the operating point with RANGE low
* A failed operating point can pass silently, so rtop is checked against VREF.
echo "converter: operating point, RANGE low"
op
let rtop_error = abs(v(xconverter.rtop) - v(VREF))
if rtop_error > 1m
  echo "converter: error, rtop is off VREF at the RANGE low operating point"
  let failures = failures + 1
end
let iref = i(viref)*1e6
let supply = -i(vsupply)*1e6 - iref
let main_vsd = vdd_value - v(xconverter.unit1_tap)
let tail_vsd = vdd_value - v(xconverter.tail)
set iref_low = "$&iref"
set supply_low = "$&supply"
let vp = v(VP)
set vp_low = "$&vp"
set main_vsd = "$&main_vsd"
set tail_vsd = "$&tail_vsd"

* Find the operating point with RANGE high
echo "converter: operating point, RANGE high"
alter vrange dc = vdd_value
op
let rtop_error = abs(v(xconverter.rtop) - v(VREF))
if rtop_error > 1m
  echo "converter: error, rtop is off VREF at the RANGE high operating point"
  let failures = failures + 1
end
let iref = i(viref)*1e6
let supply = -i(vsupply)*1e6 - iref
set iref_high = "$&iref"
set supply_high = "$&supply"
alter vrange dc = 0
let ratio = $iref_high/$iref_low
let supply = $supply_low
if $supply_high > $supply_low
  let supply = $supply_high
end

echo "iref_low_ua = $iref_low"
echo "iref_high_ua = $iref_high"
echo "iref_ratio = $&ratio"
echo "supply_low_ua = $supply_low"
echo "supply_high_ua = $supply_high"
echo "supply_ua = $&supply"
echo "vp_v = $vp_low"
echo "main_vsd_v = $main_vsd"
echo "tail_vsd_v = $tail_vsd"

* Step RANGE up at 2 us and down at 32 us
echo "converter: transient, RANGE edges"
alter @vrange[pulse] = [ 0 $&vdd_value 2u 5n 5n 30u 1 ]
tran 5n 62u 0 20n
let iref = i(viref)*1e6
let error_up = abs(iref/$iref_high - 1)
let error_down = abs(iref/$iref_low - 1)
let vp_before = missing
meas tran vp_before find v(VP) at=1.9u > /dev/null
let vp_up_max = missing
let vp_up_min = missing
meas tran vp_up_max max v(VP) from=2u to=32u > /dev/null
meas tran vp_up_min min v(VP) from=2u to=32u > /dev/null
let settle_up = missing
meas tran settle_up when error_up=0.01 cross=last from=2u to=32u > /dev/null
let vp_high = missing
meas tran vp_high find v(VP) at=31.9u > /dev/null
let vp_down_max = missing
let vp_down_min = missing
meas tran vp_down_max max v(VP) from=32u to=62u > /dev/null
meas tran vp_down_min min v(VP) from=32u to=62u > /dev/null
let settle_down = missing
meas tran settle_down when error_down=0.01 cross=last from=32u to=62u > /dev/null
if vp_before = missing | vp_high = missing | settle_up = missing | settle_down = missing
  echo "converter: error, a RANGE edge measure found nothing"
  let failures = failures + 1
end
let vp_step_up = 1e3*(vp_up_max - vp_before)
if vp_before - vp_up_min > vp_up_max - vp_before
  let vp_step_up = 1e3*(vp_up_min - vp_before)
end
let vp_step_down = 1e3*(vp_down_max - vp_high)
if vp_high - vp_down_min > vp_down_max - vp_high
  let vp_step_down = 1e3*(vp_down_min - vp_high)
end
let settle_up_us = (settle_up - 2u)*1e6
let settle_down_us = (settle_down - 32u)*1e6
echo "vp_step_up_mv = $&vp_step_up"
echo "iref_settle_up_us = $&settle_up_us"
echo "vp_step_down_mv = $&vp_step_down"
echo "iref_settle_down_us = $&settle_down_us"
alter @vrange[pulse] = [ 0 0 0 5n 5n 1 2 ]

* Ramp supply and VREF over 10 us, then kick VP from 20 us to 30 us
echo "converter: transient, supply ramp then start-up kick"
alter @vsupply[pulse] = [ 0 $&vdd_value 0 10u 10u 1 2 ]
alter @vref[pulse] = [ 0 1.2 0 10u 10u 1 2 ]
alter @ikick[pulse] = [ 0 3u 20u 100n 100n 10u 1 ]
tran 5n 60u 0 20n
let iref = i(viref)*1e6
let error_kick = abs(iref/$iref_low - 1)
let iref_dead = missing
meas tran iref_dead find iref at=19.9u > /dev/null
let error_release = missing
meas tran error_release find error_kick at=30.1u > /dev/null
let settle_kick = 30.1u
if error_release > 0.01
  let settle_kick = missing
  meas tran settle_kick when error_kick=0.01 cross=last from=30.1u to=60u > /dev/null
end
if iref_dead = missing | error_release = missing | settle_kick = missing
  echo "converter: error, a kick measure found nothing"
  let failures = failures + 1
end
let settle_kick_us = (settle_kick - 30.1u)*1e6
echo "dead_iref_ua = $&iref_dead"
echo "kick_settle_us = $&settle_kick_us"

* Hold the kick from the start of the ramp until 20 us
echo "converter: transient, supply ramp with kick held"
alter @ikick[pulse] = [ 3u 0 20u 100n 100n 1 2 ]
tran 5n 60u 0 20n
let iref = i(viref)*1e6
let error_ramp = abs(iref/$iref_low - 1)
let settle_ramp = missing
meas tran settle_ramp when error_ramp=0.01 cross=last from=0 to=60u > /dev/null
if settle_ramp = missing
  echo "converter: error, the ramp measure found nothing"
  let failures = failures + 1
end
let settle_ramp_us = settle_ramp*1e6
echo "ramp_settle_us = $&settle_ramp_us"

echo "measure_failures = $&failures"
if failures > 0
  quit 1
end
.endc
.end
