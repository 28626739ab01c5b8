Mysbend VREF over temperature

.include ../cells/mysbend.spice
.include loads.spice
.param vdd=3.0

* Supply and loads
vsupply VDD 0 {vdd}
vload VLOAD 0 {vdd}
vrange RANGE_IN 0 0
rrange RANGE_IN RANGE 1k
xdut VDD 0 EN RANGE VREF IREF_OUT mysbend
ren VDD EN 1k
viref IREF_OUT IREF 0
xload VLOAD 0 VREF IREF bench_loads cload=10p

.control
set num_threads=1
save v(vref)
dc temp -40 125 5
meas dc vref_max max v(vref)
meas dc vref_min min v(vref)
meas dc vref_avg avg v(vref)

* Print the figure only from the operating state
if vref_min gt 1.15 and vref_max lt 1.25
  let tc_ppm = (vref_max - vref_min) / vref_avg / 165 * 1e6
  print tc_ppm
else
  echo "no figure: VREF leaves 1.15 V to 1.25 V in the sweep"
end
wrdata tc.txt v(vref)
.endc

.end
