Mysbend error amplifier open-loop DC gain

.include ../cells/mysbend_amplifier.spice
.param vdd=3.0

* Supply and bias line from a converter unit at 10 uA
vsupply VDD 0 {vdd}
xbias VP VP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=120 l=6 ad=72 as=72 pd=241.2 ps=241.2
ibias VP 0 10u

* Common mode at Q1's emitter, one PNP unit on Q1's PTAT branch current
bfeed 0 E i=5u*(temper+273.15)/300.15
xq1 0 0 E sky130_fd_pr__pnp_05v5_W3p40L3p40

* Servo on the A side, opened after the operating point is found
* Its gain of 100 leaves VO within about 10 uV of 1.2 V.
vtarget TARGET 0 1.2
eservo SERVO E TARGET VO 100
vsweep A SERVO 0

* Input pair as in the core, DP joined to G2 as in the top cell
xpa1 G2 A TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xpa2 G2 A TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xpa3 G2 A TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xpa4 G2 A TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xpa5 G2 A TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xpa6 G2 A TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xpb1 DN E TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xpb2 DN E TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xpb3 DN E TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xpb4 DN E TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xpb5 DN E TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8
xpb6 DN E TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 ad=8 as=8 pd=20.8 ps=20.8

* Amplifier with the core and divider as its load
xdut VDD 0 VP TAIL G2 DN G2 VO mysbend_amplifier
rload VO 0 86k
cload VO 0 10p

.control
set num_threads=1

* Find the operating point with the servo closed
op
let offset_v = v(a) - v(e)
let vo_v = v(vo)

* Open the servo and sweep the input about its value, only if VO reached 1.2 V within 1 mV
* The sweep spans 20 uV each way, because the whole gain of about 5000 takes VO to a rail
* within 0.3 mV.
if abs(vo_v - 1.2) lt 1m
  alter eservo gain=0
  let step = 2u
  let start = offset_v - 10 * step
  let stop = offset_v + 10 * step
  dc vsweep $&start $&stop $&step

  * Take the slopes by central difference over the middle ten points
  let span = v(a)[15] - v(e)[15] - v(a)[5] + v(e)[5]
  let dp_slope = (v(g2)[15] - v(g2)[5]) / span
  let vo_slope = (v(vo)[15] - v(vo)[5]) / span

  * Check the signs: A above B lowers DP and raises VO
  if dp_slope lt 0
    if vo_slope gt 0
      let first_stage_gain = -dp_slope
      let dc_gain_db = db(vo_slope)
      let offset_mv = op1.offset_v * 1000
      print first_stage_gain dc_gain_db offset_mv
    end
  end
end
.endc

.end
