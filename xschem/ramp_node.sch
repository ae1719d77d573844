v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 60 -400 0 0 {name=p1 lab=RAMP}
C {iopin.sym} 60 -370 0 0 {name=p2 lab=IOUT}
C {ipin.sym} 60 -340 0 0 {name=p3 lab=PRE_B}
C {ipin.sym} 60 -310 0 0 {name=p4 lab=DIS}
C {ipin.sym} 60 -280 0 0 {name=p5 lab=DIS_B}
C {iopin.sym} 60 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} 60 -220 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M1
L=3.8
W=0.72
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
C {lab_pin.sym} 320 -330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 280 -300 0 0 {name=l12 lab=RAMP}
C {lab_pin.sym} 320 -270 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 320 -300 0 1 {name=l14 lab=VSS}
T {W=0.72 L=3.8: 21 fF to VSS, sized with the MIM
to hold its share, 97 mV inversion margin at slow} 240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 0 {name=M2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -330 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 540 -300 0 0 {name=l22 lab=PRE_B}
C {lab_pin.sym} 580 -270 0 1 {name=l23 lab=RAMP}
C {lab_pin.sym} 580 -300 0 1 {name=l24 lab=VDD}
T {W=2: 5 mV in 3 ns at slow, low leakage} 500 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -300 0 0 {name=M3
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 840 -330 0 1 {name=l31 lab=RAMP}
C {lab_pin.sym} 800 -300 0 0 {name=l32 lab=DIS}
C {lab_pin.sym} 840 -270 0 1 {name=l33 lab=IOUT}
C {lab_pin.sym} 840 -300 0 1 {name=l34 lab=VSS}
T {lvt, W=6: 30 mV drop at lowest RAMP} 760 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -300 0 0 {name=M4
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1100 -330 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1060 -300 0 0 {name=l42 lab=DIS_B}
C {lab_pin.sym} 1100 -270 0 1 {name=l43 lab=IOUT}
C {lab_pin.sym} 1100 -300 0 1 {name=l44 lab=VSS}
T {matches M3, so IOUT holds still} 1020 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 -300 0 0 {name=C1 model=cap_mim_m3_1 W=7.3 L=8.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 1340 -330 0 1 {name=l51 lab=RAMP}
C {lab_pin.sym} 1340 -270 0 1 {name=l52 lab=VDD}
T {7.3 x 8.55, 131 fF: RAMP follows a VDD step} 1260 -240 0 0 0.2 0.2 {}
