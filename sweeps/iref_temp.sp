Mysbend IREF over temperature in both ranges

.include ../cells/mysbend.spice
.include ../benches/loads.spice
.param vdd=3.0

* Supply and loads
vsupply VDD 0 {vdd}
vload VLOAD 0 {vdd}

* Low range copy, RANGE at VSS
vrange_low RANGE_LOW_IN 0 0
rrange_low RANGE_LOW_IN RANGE_LOW 1k
xlow VDD 0 EN_LOW RANGE_LOW VREF_LOW IREF_LOW_OUT mysbend
ren_low VDD EN_LOW 1k
viref_low IREF_LOW_OUT IREF_LOW 0
xload_low VLOAD 0 VREF_LOW IREF_LOW bench_loads cload=10p

* High range copy, RANGE at VDD
vrange_high RANGE_HIGH_IN 0 {vdd}
rrange_high RANGE_HIGH_IN RANGE_HIGH 1k
xhigh VDD 0 EN_HIGH RANGE_HIGH VREF_HIGH IREF_HIGH_OUT mysbend
ren_high VDD EN_HIGH 1k
viref_high IREF_HIGH_OUT IREF_HIGH 0
xload_high VLOAD 0 VREF_HIGH IREF_HIGH bench_loads cload=10p

.control
set num_threads=1
save v(vref_low) v(vref_high) i(viref_low) i(viref_high)
dc temp -40 125 5
let iref_low_ua = i(viref_low) * 1e6
let iref_high_ua = i(viref_high) * 1e6
let ratio = iref_high_ua / iref_low_ua
meas dc vref_low_min min v(vref_low)
meas dc vref_low_max max v(vref_low)
meas dc vref_high_min min v(vref_high)
meas dc vref_high_max max v(vref_high)

* Print the figures only from the operating state of both copies
if vref_low_min gt 1.15 and vref_low_max lt 1.25 and vref_high_min gt 1.15 and vref_high_max lt 1.25
  meas dc iref_low_27c_ua find iref_low_ua at=27
  meas dc iref_high_27c_ua find iref_high_ua at=27
  meas dc iref_low_min_ua min iref_low_ua
  meas dc iref_low_max_ua max iref_low_ua
  meas dc iref_high_min_ua min iref_high_ua
  meas dc iref_high_max_ua max iref_high_ua
  meas dc ratio_min min ratio
  meas dc ratio_max max ratio
else
  echo "no figure: VREF leaves 1.15 V to 1.25 V in one copy"
end

* Write the curves
set wr_singlescale
set wr_vecnames
wrdata iref_temp.txt iref_low_ua iref_high_ua
.endc

.end
