Mysbend loop gain of the bandgap and converter loops

.include ../cells/mysbend.spice
.include loads.spice
.param vdd=3.0

* Bandgap loop open at VO, the amplifier's output on the drive side
.subckt open_core_loop VDD VSS EN RANGE VREF IREF VO_DRIVE VO
xcore VO VREF TAIL G2 DN E3 VSS mysbend_core
xamplifier VDD VSS VP TAIL G2 DN G2 VO_DRIVE mysbend_amplifier
xstartup VDD VSS EN VO VP G2 RUN READY mysbend_startup
xconverter VDD VSS VREF RANGE IREF VP VP E3 RUN READY mysbend_converter
.ends open_core_loop

* Converter loop open at VP, the converter amplifier's output on the drive side
.subckt open_converter_loop VDD VSS EN RANGE VREF IREF VP_DRIVE VP
xcore VO VREF TAIL G2 DN E3 VSS mysbend_core
xamplifier VDD VSS VP TAIL G2 DN G2 VO mysbend_amplifier
xstartup VDD VSS EN VO VP G2 RUN READY mysbend_startup
xconverter VDD VSS VREF RANGE IREF VP VP_DRIVE E3 RUN READY mysbend_converter
.ends open_converter_loop

* Supplies and RANGE levels
vsupply VDD 0 {vdd}
vload VLOAD 0 {vdd}
vrange_low RANGE_LOW 0 0
vrange_high RANGE_HIGH 0 {vdd}

* Unbroken circuit in both ranges, whose operating point every open copy must share
rrange_low RANGE_LOW RANGE_UNBROKEN_LOW 1k
xlow VDD 0 EN_LOW RANGE_UNBROKEN_LOW VREF_LOW IREF_LOW mysbend
ren_low VDD EN_LOW 1k
xload_low VLOAD 0 VREF_LOW IREF_LOW bench_loads cload=10p
rrange_high RANGE_HIGH RANGE_UNBROKEN_HIGH 1k
xhigh VDD 0 EN_HIGH RANGE_UNBROKEN_HIGH VREF_HIGH IREF_HIGH mysbend
ren_high VDD EN_HIGH 1k
xload_high VLOAD 0 VREF_HIGH IREF_HIGH bench_loads cload=10p

* Bandgap loop with 1 pF and 10 pF on VREF, RANGE low
rrange_core_1p RANGE_LOW RANGE_CORE_1P 1k
xcore_1p VDD 0 EN_CORE_1P RANGE_CORE_1P VREF_CORE_1P IREF_CORE_1P DRIVE_CORE_1P LOAD_CORE_1P open_core_loop
ren_core_1p VDD EN_CORE_1P 1k
xload_core_1p VLOAD 0 VREF_CORE_1P IREF_CORE_1P bench_loads cload=1p
vprobe_core_1p DRIVE_CORE_1P LOAD_CORE_1P dc 0 ac 1
iprobe_core_1p 0 LOAD_CORE_1P dc 0 ac 0
rrange_core_10p RANGE_LOW RANGE_CORE_10P 1k
xcore_10p VDD 0 EN_CORE_10P RANGE_CORE_10P VREF_CORE_10P IREF_CORE_10P DRIVE_CORE_10P LOAD_CORE_10P open_core_loop
ren_core_10p VDD EN_CORE_10P 1k
xload_core_10p VLOAD 0 VREF_CORE_10P IREF_CORE_10P bench_loads cload=10p
vprobe_core_10p DRIVE_CORE_10P LOAD_CORE_10P dc 0 ac 1
iprobe_core_10p 0 LOAD_CORE_10P dc 0 ac 0

* Converter loop in both ranges
rrange_converter_low RANGE_LOW RANGE_CONVERTER_LOW 1k
xconverter_low VDD 0 EN_CONVERTER_LOW RANGE_CONVERTER_LOW VREF_CONVERTER_LOW IREF_CONVERTER_LOW DRIVE_CONVERTER_LOW LOAD_CONVERTER_LOW open_converter_loop
ren_converter_low VDD EN_CONVERTER_LOW 1k
xload_converter_low VLOAD 0 VREF_CONVERTER_LOW IREF_CONVERTER_LOW bench_loads cload=10p
vprobe_converter_low DRIVE_CONVERTER_LOW LOAD_CONVERTER_LOW dc 0 ac 1
iprobe_converter_low 0 LOAD_CONVERTER_LOW dc 0 ac 0
rrange_converter_high RANGE_HIGH RANGE_CONVERTER_HIGH 1k
xconverter_high VDD 0 EN_CONVERTER_HIGH RANGE_CONVERTER_HIGH VREF_CONVERTER_HIGH IREF_CONVERTER_HIGH DRIVE_CONVERTER_HIGH LOAD_CONVERTER_HIGH open_converter_loop
ren_converter_high VDD EN_CONVERTER_HIGH 1k
xload_converter_high VLOAD 0 VREF_CONVERTER_HIGH IREF_CONVERTER_HIGH bench_loads cload=10p
vprobe_converter_high DRIVE_CONVERTER_HIGH LOAD_CONVERTER_HIGH dc 0 ac 1
iprobe_converter_high 0 LOAD_CONVERTER_HIGH dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Operating point of every copy
op
let vref_low_v = v(vref_low)
let vref_high_v = v(vref_high)
let vref_core_1p_v = v(vref_core_1p)
let vref_core_10p_v = v(vref_core_10p)
let vref_converter_low_v = v(vref_converter_low)
let vref_converter_high_v = v(vref_converter_high)
print vref_low_v vref_high_v vref_core_1p_v vref_core_10p_v vref_converter_low_v vref_converter_high_v

* Voltage run of every probe
ac dec 20 1 10g
wrdata loop_voltage.txt v(drive_core_1p) v(load_core_1p) v(drive_core_10p) v(load_core_10p) v(drive_converter_low) v(load_converter_low) v(drive_converter_high) v(load_converter_high)

* Current run of every probe
alter @vprobe_core_1p[acmag]=0
alter @vprobe_core_10p[acmag]=0
alter @vprobe_converter_low[acmag]=0
alter @vprobe_converter_high[acmag]=0
alter @iprobe_core_1p[acmag]=1
alter @iprobe_core_10p[acmag]=1
alter @iprobe_converter_low[acmag]=1
alter @iprobe_converter_high[acmag]=1
ac dec 20 1 10g
wrdata loop_current.txt i(vprobe_core_1p) i(vprobe_core_10p) i(vprobe_converter_low) i(vprobe_converter_high)
.endc

.end
