Mysbend model bench, VREF noise

.include "$header"
.include "$netlist"
.include "$top"
.include "$loads"

* Supply and loads as in the tc bench
* The supply carries an AC value because the noise analysis's operating point fails to converge without one.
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
set wr_singlescale
set wr_vecnames
op
let vref_op = v(vref)
print vref_op
noise v(vref) vsupply dec 20 $start $stop 1
setplot noise2
print all > noise_parts.txt
setplot noise1
wrdata noise_density.txt onoise_spectrum
.endc

.end
