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
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
L 4 -140 -80 -120 -80 {}
L 4 120 0 140 0 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 80 -120 80 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=IREF dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=IOUT dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=EN dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=TRIM4 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=TRIM3 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=TRIM2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=TRIM1 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=TRIM0 dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {IREF} -115 -86 0 0 0.2 0.2 {}
T {IOUT} 115 -6 0 1 0.2 0.2 {}
T {EN} -115 -46 0 0 0.2 0.2 {}
T {TRIM4} -115 -6 0 0 0.2 0.2 {}
T {TRIM3} -115 14 0 0 0.2 0.2 {}
T {TRIM2} -115 34 0 0 0.2 0.2 {}
T {TRIM1} -115 54 0 0 0.2 0.2 {}
T {TRIM0} -115 74 0 0 0.2 0.2 {}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 80 0 0 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} 125 -120 0 0 0.2 0.2 {}
