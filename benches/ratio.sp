Mysbend range ratio of IREF

.include ../cells/mysbend.spice
.include loads.spice
.param vdd=3.0
.param range_drop=0

* Supply, RANGE and loads
vsupply VDD 0 {vdd}
vload VLOAD 0 {vdd}
vrange RANGE_IN 0 0
rrange RANGE_IN RANGE 1k
vrange_high range_high 0 {vdd - range_drop}
rrange_high range_high 0 1meg
xdut VDD 0 EN RANGE VREF IREF_OUT mysbend
ren VDD EN 1k
viref IREF_OUT IREF 0
xload VLOAD 0 VREF IREF bench_loads cload=10p

.control
save v(vref) i(viref)

* Low range, then high range with RANGE at its high level
op
let high_level = @vrange_high[dc]
alter vrange dc = $&high_level
op

* Take both ranges from their own plots
let vref_low = op1.v(vref)
let iref_low = op1.i(viref)
let vref_high = op2.v(vref)
let iref_high = op2.i(viref)
print iref_low iref_high vref_low vref_high

if vref_low gt 1.15 and vref_low lt 1.25 and vref_high gt 1.15 and vref_high lt 1.25
  let iref_ratio = iref_high / iref_low
  print iref_ratio
else
  echo "no figure: VREF is outside 1.15 V to 1.25 V in one range"
end
.endc

.end
