* Mysbend reference and bias generator

.include mysbend_core.spice
.include mysbend_amplifier.spice
.include mysbend_startup.spice
.include mysbend_converter.spice

* G2 joins the first-stage output (DP) to the gate of M6, and VP joins the
* output of the converter's amplifier (VP_DRIVE)
.subckt mysbend VDD VSS EN RANGE VREF IREF
xcore VO VREF TAIL G2 DN E3 VSS mysbend_core
xamplifier VDD VSS VP TAIL G2 DN G2 VO mysbend_amplifier
xstartup VDD VSS EN VO VP G2 RUN READY mysbend_startup
xconverter VDD VSS VREF RANGE IREF VP VP E3 RUN READY mysbend_converter
.ends mysbend
