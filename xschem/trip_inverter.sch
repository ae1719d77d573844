v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 60 -400 0 0 {name=p1 lab=RAMP}
C {opin.sym} 60 -370 0 0 {name=p2 lab=TRIP}
C {iopin.sym} 60 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} 60 -310 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -360 0 0 {name=M1
L=0.35
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -390 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 280 -360 0 0 {name=l12 lab=RAMP}
C {lab_pin.sym} 320 -330 0 1 {name=l13 lab=TRIP}
C {lab_pin.sym} 320 -360 0 1 {name=l14 lab=VDD}
T {lvt, L=0.35: trips near VDD/2; W=6 for a fast edge at slow} 360 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=M2
L=0.35
W=4.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -270 0 1 {name=l21 lab=TRIP}
C {lab_pin.sym} 280 -240 0 0 {name=l22 lab=RAMP}
C {lab_pin.sym} 320 -210 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -240 0 1 {name=l24 lab=VSS}
T {L=0.35: drift cancels M1; W=4.6 keeps the ratio} 360 -220 0 0 0.2 0.2 {}
