Mysbend supply rejection of VREF over frequency

.include ../cells/mysbend.spice
.include ../benches/loads.spice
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

* Take the operating point at the corner's supply
op
let vref_op = v(vref)
print vref_op

* Sweep the ripple from 1 Hz to 100 MHz
ac dec 20 1 100meg
let psrr_db = -vdb(vref)
if op1.vref_op gt 1.15 and op1.vref_op lt 1.25
  meas ac psrr_10hz_db find psrr_db at=10
  meas ac psrr_1khz_db find psrr_db at=1e3
  meas ac psrr_1mhz_db find psrr_db at=1e6
  meas ac psrr_min_db min psrr_db
else
  echo "no figure: the operating point has VREF outside 1.15 V to 1.25 V"
end

* Write the curve
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt psrr_db
.endc

.end
