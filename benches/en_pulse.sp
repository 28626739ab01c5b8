Mysbend EN pulses: 50 ns at the peak of a wake-up kick, then 0.2 us, 2 us and 20 us in operation

.include ../cells/mysbend.spice
.include loads.spice
.param vdd=3.0

* Gear integration, because the trapezoidal rule rings on the IREF mirror
.option method=gear

* The IP from its blocks, with I3 sensed at the core's E3 and RUN brought out
* The blocks may be extracted devices, whose currents cannot be read by name.
.subckt mysbend_sensed VDD VSS EN RANGE VREF IREF RUN
xcore VO VREF TAIL G2 DN E3 VSS mysbend_core
xamplifier VDD VSS VP TAIL G2 DN G2 VO mysbend_amplifier
xstartup VDD VSS EN VO VP G2 RUN READY mysbend_startup
xconverter VDD VSS VREF RANGE IREF VP VP E3_SENSE RUN READY mysbend_converter
vi3_sense E3_SENSE E3 0
.ends mysbend_sensed

* Supply ramp over 10 us, loads
vsupply VDD 0 pwl(0 0 10u {vdd})
vload VLOAD 0 {vdd}
vrange_low RANGE_LOW_IN 0 0
vrange_high RANGE_HIGH_IN 0 {vdd}

* EN: low through the ramp, up at 100 us; the pulses are sources in series with it, the first placed
* by the first run at the kick's peak, the others at 250 us (0.2 us), 400 us (2 us) and 550 us (20 us)
vwake EN_WAKE 0 pwl(0 0 100u 0 100.01u {vdd})
vkick_pulse EN_KICK EN_WAKE pulse(0 0 1 10n 10n 50n 10)
vops EN_IN EN_KICK pwl(0 0 250u 0 250.01u {-vdd} 250.2u {-vdd} 250.21u 0 400u 0 400.01u {-vdd} 402u {-vdd}
+ 402.01u 0 550u 0 550.01u {-vdd} 570u {-vdd} 570.01u 0)

* Two copies on the pulsed EN, one a range, each driven through 1 kohm
xlow VDD 0 EN_LOW RANGE_LOW VREF_LOW IREF_LOW_OUT RUN_LOW mysbend_sensed
ren_low EN_IN EN_LOW 1k
rrange_low RANGE_LOW_IN RANGE_LOW 1k
viref_low IREF_LOW_OUT IREF_LOW 0
xload_low VLOAD 0 VREF_LOW IREF_LOW bench_loads cload=10p
xhigh VDD 0 EN_HIGH RANGE_HIGH VREF_HIGH IREF_HIGH_OUT RUN_HIGH mysbend_sensed
ren_high EN_IN EN_HIGH 1k
rrange_high RANGE_HIGH_IN RANGE_HIGH 1k
viref_high IREF_HIGH_OUT IREF_HIGH 0
xload_high VLOAD 0 VREF_HIGH IREF_HIGH bench_loads cload=10p

* Two copies with EN tied high, for IREF over the power-up alone
xlow_on VDD 0 EN_ON_LOW RANGE_ON_LOW VREF_ON_LOW IREF_ON_LOW_OUT RUN_ON_LOW mysbend_sensed
ren_on_low VDD EN_ON_LOW 1k
rrange_on_low RANGE_LOW_IN RANGE_ON_LOW 1k
viref_on_low IREF_ON_LOW_OUT IREF_ON_LOW 0
xload_on_low VLOAD 0 VREF_ON_LOW IREF_ON_LOW bench_loads cload=10p
xhigh_on VDD 0 EN_ON_HIGH RANGE_ON_HIGH VREF_ON_HIGH IREF_ON_HIGH_OUT RUN_ON_HIGH mysbend_sensed
ren_on_high VDD EN_ON_HIGH 1k
rrange_on_high RANGE_HIGH_IN RANGE_ON_HIGH 1k
viref_on_high IREF_ON_HIGH_OUT IREF_ON_HIGH 0
xload_on_high VLOAD 0 VREF_ON_HIGH IREF_ON_HIGH bench_loads cload=10p

.control
set num_threads=1
let missing = -999
save v(vref_high) v(xhigh.vp) v(vdd)

* First run: a plain wake-up, to find the kick's peak, where the kick has pulled VP lowest
tran 0.05u 160u
let vp = v(xhigh.vp)
let tvec = time
let index = 0
let vp_min_v = 10
let kick_peak_s = missing
while index < length(vp)
  if tvec[index] gt 100u
    if vp[index] lt vp_min_v
      let vp_min_v = vp[index]
      let kick_peak_s = tvec[index]
    end
  end
  let index = index + 1
end
let supply = v(vdd)
let supply_v = supply[length(supply) - 1]
print vp_min_v kick_peak_s supply_v
set kick_peak = $&kick_peak_s
set supply_level = $&supply_v
destroy all

* Second run with the 50 ns pulse placed there
alter @vkick_pulse[pulse] = [ 0 -$supply_level $kick_peak 10n 10n 50n 10 ]
save v(vref_low) v(vref_high) i(viref_low) i(viref_high) i(viref_on_low) i(viref_on_high) v(run_low) v(run_high) i(v.xlow.vi3_sense) i(v.xhigh.vi3_sense) v(en_high)
tran 0.05u 720u

let kick_peak_s = $kick_peak

* Final values at the end of the run
meas tran vref_low_final avg v(vref_low) from=700u to=720u
meas tran vref_high_final avg v(vref_high) from=700u to=720u
meas tran iref_low_final avg i(viref_low) from=700u to=720u
meas tran iref_high_final avg i(viref_high) from=700u to=720u
meas tran iref_on_low_final avg i(viref_on_low) from=700u to=720u
meas tran iref_on_high_final avg i(viref_on_high) from=700u to=720u

* Each pulse's return of EN and the end of its window
let pulse_end = vector(4)
let window_end = vector(4)
let pulse_end[0] = kick_peak_s + 60n
let pulse_end[1] = 250.21u
let pulse_end[2] = 402.01u
let pulse_end[3] = 570.01u
let window_end[0] = 250u
let window_end[1] = 400u
let window_end[2] = 550u
let window_end[3] = 720u

* Time after each pulse until VREF stays within 1% of its final value, for both copies
let en_pulse_us = 0
let failed = 0
let tvec = time
let vlow = v(vref_low)
let vhigh = v(vref_high)
let pulse = 0
while pulse < 4
  let copy = 0
  while copy < 2
    if copy = 0
      let vref = vlow
      let final = vref_low_final
    else
      let vref = vhigh
      let final = vref_high_final
    end
    let last_outside = missing
    let last_inside = missing
    let index = 0
    while index < length(tvec)
      if tvec[index] ge pulse_end[pulse] & tvec[index] le window_end[pulse]
        if abs(vref[index] - final) gt 0.01 * final
          let last_outside = tvec[index]
          let last_inside = missing
        else
          let last_inside = tvec[index]
        end
      end
      let index = index + 1
    end
    if last_inside = missing
      let failed = 1
    else
      let recovery_us = 0
      if last_outside > missing
        let recovery_us = (last_outside - pulse_end[pulse]) * 1e6
      end
      if recovery_us > en_pulse_us
        let en_pulse_us = recovery_us
      end
    end
    let copy = copy + 1
  end
  let t0 = pulse_end[pulse] - 0.1u
  let t1 = window_end[pulse]
  meas tran iref_high_peak max i(viref_high) from=$&t0 to=$&t1
  meas tran iref_low_peak max i(viref_low) from=$&t0 to=$&t1
  meas tran i3_high_peak max i(v.xhigh.vi3_sense) from=$&t0 to=$&t1
  meas tran run_high_at_return find v(run_high) at=$&t0
  let iref_high_peak_ua = iref_high_peak * 1e6
  let iref_low_peak_ua = iref_low_peak * 1e6
  let i3_high_peak_ua = i3_high_peak * 1e6
  let en_back_s = pulse_end[pulse]
  echo "pulse $&pulse: EN back at $&en_back_s s"
  print iref_low_peak_ua iref_high_peak_ua i3_high_peak_ua run_high_at_return
  let pulse = pulse + 1
end

* IREF's peak over its final value with EN tied high, every copy, from the end of the supply ramp
meas tran peak_low max i(viref_low) from=10u to=720u
meas tran peak_high max i(viref_high) from=10u to=720u
meas tran peak_on_low max i(viref_on_low) from=10u to=720u
meas tran peak_on_high max i(viref_on_high) from=10u to=720u
let over_low = (peak_low / iref_on_low_final - 1) * 100
let over_high = (peak_high / iref_on_high_final - 1) * 100
let over_on_low = (peak_on_low / iref_on_low_final - 1) * 100
let over_on_high = (peak_on_high / iref_on_high_final - 1) * 100
print over_low over_high over_on_low over_on_high
let iref_overshoot_pct = over_low
if over_high > iref_overshoot_pct
  let iref_overshoot_pct = over_high
end
if over_on_low > iref_overshoot_pct
  let iref_overshoot_pct = over_on_low
end
if over_on_high > iref_overshoot_pct
  let iref_overshoot_pct = over_on_high
end

* IREF after the last pulse against the copies that never powered down
let settle_low_pct = abs(iref_low_final / iref_on_low_final - 1) * 100
let settle_high_pct = abs(iref_high_final / iref_on_high_final - 1) * 100
print settle_low_pct settle_high_pct

if kick_peak_s = missing
  echo "no figure: the first run found no kick in the wake-up"
else
  if failed = 1
    echo "no figure: VREF ends a window outside 1% of its final value"
  else
    print en_pulse_us
  end
  if settle_low_pct > 1 | settle_high_pct > 1
    echo "no figure: IREF is still over 1% from its value 150 us after the last pulse"
  else
    print iref_overshoot_pct
  end
end
.endc

.end
