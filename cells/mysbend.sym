v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=EN dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=RANGE dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=VREF dir=out}
B 5 117.5 17.5 122.5 22.5 {name=IREF dir=out}
T {VDD} -10 -55 0 0 0.2 0.2 {}
T {VSS} -10 42 0 0 0.2 0.2 {}
T {EN} -95 -26 0 0 0.2 0.2 {}
T {RANGE} -95 14 0 0 0.2 0.2 {}
T {VREF} 95 -26 0 1 0.2 0.2 {}
T {IREF} 95 14 0 1 0.2 0.2 {}
T {@symname} -45 -30 0 0 0.25 0.25 {}
T {@name} 105 -75 0 0 0.2 0.2 {}
