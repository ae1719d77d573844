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
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=LATCHED dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {LATCHED} -75 -6 0 0 0.2 0.2 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {@symname} -50 20 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
