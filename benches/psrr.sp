Mysbend supply rejection of VREF

.include ../cells/mysbend.spice
.include loads.spice
.param vdd=3.0

* Supply with AC drive and loads
vsupply VDD 0 dc {vdd} ac 1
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

* Sweep the supply over its range
dc vsupply 2.7 3.6 0.02

meas dc vref_max max v(vref)
meas dc vref_min min v(vref)
if vref_min gt 1.15 and vref_max lt 1.25
  let psrr_dc_db = 20 * log10(0.9 / (vref_max - vref_min))
  print psrr_dc_db
else
  echo "no figure: VREF leaves 1.15 V to 1.25 V in the supply sweep"
end

* Take the ripple gain at the corner's supply
op
let vref_op = v(vref)
print vref_op
ac dec 20 1k 100meg
meas ac vref_1mhz_db find vdb(vref) at=1e6
if op1.vref_op gt 1.15 and op1.vref_op lt 1.25
  let psrr_1mhz_db = -vref_1mhz_db
  print psrr_1mhz_db
else
  echo "no figure: the operating point has VREF outside 1.15 V to 1.25 V"
end
.endc

.end
