v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
T {@symname} -40 -110 0 0 0.3 0.3 {}
T {@name} -40 85 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=RAMP dir=inout}
L 4 -100 -60 -80 -60 {}
T {RAMP} -75 -64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IOUT dir=inout}
L 4 -100 -40 -80 -40 {}
T {IOUT} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PRE_B dir=in}
L 4 -100 -20 -80 -20 {}
T {PRE_B} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=DIS dir=in}
L 4 -100 0 -80 0 {}
T {DIS} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=DIS_B dir=in}
L 4 -100 20 -80 20 {}
T {DIS_B} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VDD dir=inout}
L 4 -100 40 -80 40 {}
T {VDD} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
L 4 -100 60 -80 60 {}
T {VSS} -75 56 0 0 0.2 0.2 {}
