Mysbend converter range ratio

.include ../cells/mysbend_converter.spice
.param vdd=3.0

* Supply, reference and controls
vsupply VDD 0 {vdd}
vref VREF 0 1.2
vrun RUN_IN 0 {vdd}
rrun RUN_IN RUN 1k
vready READY_IN 0 {vdd}
rready READY_IN READY 1k
vrange_low RANGE_LOW_IN 0 0
rrange_low RANGE_LOW_IN RANGE_LOW 1k
vrange_high RANGE_HIGH_IN 0 {vdd}
rrange_high RANGE_HIGH_IN RANGE_HIGH 1k

* Converter with RANGE low, I3 into two PNP units as in the core's Q3
xlow VDD 0 VREF RANGE_LOW IREF_LOW VP_LOW VP_LOW E3_LOW RUN READY mysbend_converter
xq3_low_1 0 0 E3_LOW sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_low_2 0 0 E3_LOW sky130_fd_pr__pnp_05v5_W3p40L3p40
viref_low IREF_LOW DAC_LOW 0
xdac_low DAC_LOW DAC_LOW 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2
cdac_low DAC_LOW 0 1p

* Converter with RANGE high
xhigh VDD 0 VREF RANGE_HIGH IREF_HIGH VP_HIGH VP_HIGH E3_HIGH RUN READY mysbend_converter
xq3_high_1 0 0 E3_HIGH sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_high_2 0 0 E3_HIGH sky130_fd_pr__pnp_05v5_W3p40L3p40
viref_high IREF_HIGH DAC_HIGH 0
xdac_high DAC_HIGH DAC_HIGH 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2
cdac_high DAC_HIGH 0 1p

.control
set num_threads=1
save v(VREF) v(xlow.rtop) v(xhigh.rtop) i(viref_low) i(viref_high)
op

* Accept only the operating state, since the zero-current state also solves the loop
let rtop_low_error = abs(v(xlow.rtop) - v(VREF))
let rtop_high_error = abs(v(xhigh.rtop) - v(VREF))
let iref_low = i(viref_low) * 1e6
let iref_high = i(viref_high) * 1e6
let low_error = abs(iref_low / 10 - 1)
echo "converter: rtop off VREF by $&rtop_low_error V (RANGE low) and $&rtop_high_error V (RANGE high)"
if rtop_low_error < 1m & rtop_high_error < 1m & low_error < 0.3
  let iref_ratio = iref_high / iref_low
  echo "iref_low_ua = $&iref_low"
  echo "iref_high_ua = $&iref_high"
  echo "iref_ratio = $&iref_ratio"
else
  echo "converter: error, not in the operating state; IREF reads $&iref_low uA and $&iref_high uA"
end
.endc

.end
