Mysbend model bench, whole circuit over temperature

.include "$header"
.include "$netlist"
.include "$top"
.include "$loads"

* Supply and loads as in the tc bench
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
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.vo) v(xdut.xcore.tap) v(xdut.xcore.a) v(xdut.e3) v(xdut.xcore.base)
dc temp $sweep
wrdata whole.txt v(vref) v(xdut.vo) v(xdut.xcore.tap) v(xdut.xcore.a) v(xdut.e3) v(xdut.xcore.base)
.endc

.end
