v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=TRIG dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=EN dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=TRIP dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=PRE_B dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=DIS dir=out}
B 5 117.5 17.5 122.5 22.5 {name=DIS_B dir=out}
B 5 117.5 57.5 122.5 62.5 {name=LATCHED dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {TRIG} -95 -66 0 0 0.2 0.2 {}
T {EN} -95 -26 0 0 0.2 0.2 {}
T {TRIP} -95 14 0 0 0.2 0.2 {}
T {PRE_B} 95 -66 0 1 0.2 0.2 {}
T {DIS} 95 -26 0 1 0.2 0.2 {}
T {DIS_B} 95 14 0 1 0.2 0.2 {}
T {LATCHED} 95 54 0 1 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
T {@symname} -60 -5 0 0 0.25 0.25 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
