v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mysbend.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 80 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -120 -20 0 0 {name=l3 lab=EN}
C {lab_pin.sym} -120 20 0 0 {name=l6 lab=RANGE}
C {lab_pin.sym} 120 -20 0 1 {name=l4 lab=VREF}
C {lab_pin.sym} 120 20 0 1 {name=l5 lab=IREF}
