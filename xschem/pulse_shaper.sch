v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Pulse shaper, skewed for a fast OUT rise} -400 -300 0 0 0.4 0.4 {}
C {ipin.sym} -400 -100 0 0 {name=p_LATCHED lab=LATCHED}
C {opin.sym} -400 -60 0 0 {name=p_OUT lab=OUT}
C {iopin.sym} -400 -20 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 20 0 0 {name=p_VSS lab=VSS}
T {predriver} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mdrive_p
L=0.15
W=1.5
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
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=LATCHED}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=DRIVE}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {W=1.5: OUT fall untimed, light LATCHED load} -60 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=Mdrive_n
L=0.15
W=4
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
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=DRIVE}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=LATCHED}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
T {W=4: sharp fall on the driver gate} -60 95 0 0 0.2 0.2 {}
T {output driver} 400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=Mout_p
L=0.15
W=26
nf=4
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
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=DRIVE}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=VDD}
T {W=26: OUT rise under 150 ps into 200 fF
nf=4: 6.5 um fingers, less drain area} 340 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=Mout_n
L=0.15
W=3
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
C {lab_pin.sym} 420 20 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 380 50 0 0 {name=l14 lab=DRIVE}
C {lab_pin.sym} 420 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l16 lab=VSS}
T {W=3: OUT fall untimed, keeps C*V*f low} 340 95 0 0 0.2 0.2 {}
