v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Trigger control: arm gate, steering pair drive and stop latch} -400 -650 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p_TRIG lab=TRIG}
C {ipin.sym} -400 -360 0 0 {name=p_EN lab=EN}
C {ipin.sym} -400 -320 0 0 {name=p_TRIP lab=TRIP}
C {opin.sym} -400 -280 0 0 {name=p_PRE_B lab=PRE_B}
C {opin.sym} -400 -240 0 0 {name=p_DIS lab=DIS}
C {opin.sym} -400 -200 0 0 {name=p_DIS_B lab=DIS_B}
C {opin.sym} -400 -160 0 0 {name=p_LATCHED lab=LATCHED}
C {iopin.sym} -400 -120 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p_VSS lab=VSS}
T {arm gate, ARM_B = NAND3(TRIG, EN, ARMED)} 0 -550 0 0 0.3 0.3 {}
T {TRIG device at the output, so the stack below it rests at VSS while armed} 0 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Marm_trig_p
L=0.15
W=1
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
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=TRIG}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ARM_B}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {W=1: light load on the TRIG pin} -60 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=Marm_en_p
L=0.15
W=1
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
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 220 -270 0 1 {name=l7 lab=ARM_B}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=VDD}
T {W=1: EN is static} 140 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Marm_trig_n
L=0.15
W=1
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
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=ARM_B}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=TRIG}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=arm_mid}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {W=1: light load on the TRIG pin} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Marm_en_n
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=arm_mid}
C {lab_pin.sym} -20 150 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 180 0 1 {name=l15 lab=arm_low}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=VSS}
T {W=2: with ARMED's W=2 below, the stack under TRIG is as strong as the old W=1} -60 195 0 0 0.2 0.2 {}
T {ARM} 450 -550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -300 0 0 {name=Marm_p
L=0.15
W=0.84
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
C {lab_pin.sym} 470 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 430 -300 0 0 {name=l18 lab=ARM_B}
C {lab_pin.sym} 470 -270 0 1 {name=l19 lab=ARM}
C {lab_pin.sym} 470 -300 0 1 {name=l20 lab=VDD}
T {small: drives the latch only} 390 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=Marm_n
L=0.15
W=0.42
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
C {lab_pin.sym} 470 -30 0 1 {name=l21 lab=ARM}
C {lab_pin.sym} 430 0 0 0 {name=l22 lab=ARM_B}
C {lab_pin.sym} 470 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 470 0 0 1 {name=l24 lab=VSS}
T {minimum: drives the latch only} 390 45 0 0 0.2 0.2 {}
T {PRE_B = NOR(ARM_B, LATCHED), precharge again once latched} 700 -600 0 0 0.3 0.3 {}
T {ARM_B device at the output, as in the DIS stacks} 700 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -450 0 0 {name=Mprecharge_p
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
C {lab_pin.sym} 720 -480 0 1 {name=l25 lab=pre_mid}
C {lab_pin.sym} 680 -450 0 0 {name=l26 lab=ARM_B}
C {lab_pin.sym} 720 -420 0 1 {name=l121 lab=PRE_B}
C {lab_pin.sym} 720 -450 0 1 {name=l28 lab=VDD}
T {W=2: PRE_B rises before DIS, two in series} 760 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=Mprecharge_latched_p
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
C {lab_pin.sym} 720 -330 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 680 -300 0 0 {name=l123 lab=LATCHED}
C {lab_pin.sym} 720 -270 0 1 {name=l27 lab=pre_mid}
C {lab_pin.sym} 720 -300 0 1 {name=l124 lab=VDD}
T {W=2: PRE_B rises before DIS, two in series} 760 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mprecharge_n
L=0.15
W=0.5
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
C {lab_pin.sym} 720 -30 0 1 {name=l29 lab=PRE_B}
C {lab_pin.sym} 680 0 0 0 {name=l30 lab=ARM_B}
C {lab_pin.sym} 720 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l32 lab=VSS}
T {W=0.5: PRE_B fall has the low phase} 640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=Mprecharge_latched_n
L=0.15
W=1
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
C {lab_pin.sym} 720 120 0 1 {name=l125 lab=PRE_B}
C {lab_pin.sym} 680 150 0 0 {name=l126 lab=LATCHED}
C {lab_pin.sym} 720 180 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 720 150 0 1 {name=l128 lab=VSS}
T {W=1: precharge resumes soon after the trip} 640 195 0 0 0.2 0.2 {}
T {DIS, the one stage from TRIP} 950 -600 0 0 0.3 0.3 {}
T {ARM_B device at the output, so the stack above it rests at VDD and the start has no memory} 950 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -450 0 0 {name=Mdis_arm_p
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
C {lab_pin.sym} 970 -480 0 1 {name=l33 lab=dis_p2}
C {lab_pin.sym} 930 -450 0 0 {name=l34 lab=ARM_B}
C {lab_pin.sym} 970 -420 0 1 {name=l35 lab=DIS}
C {lab_pin.sym} 970 -450 0 1 {name=l36 lab=VDD}
T {W=2: DIS rises through three in series} 1010 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -300 0 0 {name=Mdis_latched_p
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
C {lab_pin.sym} 970 -330 0 1 {name=l37 lab=dis_p1}
C {lab_pin.sym} 930 -300 0 0 {name=l38 lab=LATCHED}
C {lab_pin.sym} 970 -270 0 1 {name=l39 lab=dis_p2}
C {lab_pin.sym} 970 -300 0 1 {name=l40 lab=VDD}
T {W=2: DIS rises through three in series} 1010 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -150 0 0 {name=Mdis_trip_p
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
C {lab_pin.sym} 970 -180 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 930 -150 0 0 {name=l42 lab=TRIP}
C {lab_pin.sym} 970 -120 0 1 {name=l43 lab=dis_p1}
C {lab_pin.sym} 970 -150 0 1 {name=l44 lab=VDD}
T {W=1.5: less fight with the slow TRIP edge} 1010 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 0 0 0 {name=Mdis_trip_n
L=0.15
W=1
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
C {lab_pin.sym} 970 -30 0 1 {name=l45 lab=DIS}
C {lab_pin.sym} 930 0 0 0 {name=l46 lab=TRIP}
C {lab_pin.sym} 970 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 970 0 0 1 {name=l48 lab=VSS}
T {W=1: 0.14 ns at slow, lets DIS_B rise first} 890 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1150 0 0 0 {name=Mdis_latched_n
L=0.15
W=0.42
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
C {lab_pin.sym} 1170 -30 0 1 {name=l49 lab=DIS}
C {lab_pin.sym} 1130 0 0 0 {name=l50 lab=LATCHED}
C {lab_pin.sym} 1170 30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1170 0 0 1 {name=l52 lab=VSS}
T {minimum: holds DIS low once latched} 1090 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=Mdis_arm_n
L=0.15
W=0.42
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
C {lab_pin.sym} 1370 -30 0 1 {name=l53 lab=DIS}
C {lab_pin.sym} 1330 0 0 0 {name=l54 lab=ARM_B}
C {lab_pin.sym} 1370 30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1370 0 0 1 {name=l56 lab=VSS}
T {minimum: holds DIS low while idle} 1290 45 0 0 0.2 0.2 {}
T {early copy of DIS for DIS_B} 1700 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -450 0 0 {name=Mearly_arm_p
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
C {lab_pin.sym} 1720 -480 0 1 {name=l57 lab=early_p2}
C {lab_pin.sym} 1680 -450 0 0 {name=l58 lab=ARM_B}
C {lab_pin.sym} 1720 -420 0 1 {name=l59 lab=DIS_EARLY}
C {lab_pin.sym} 1720 -450 0 1 {name=l60 lab=VDD}
T {W=2: sets how late DIS_B falls} 1760 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=Mearly_latched_p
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
C {lab_pin.sym} 1720 -330 0 1 {name=l61 lab=early_p1}
C {lab_pin.sym} 1680 -300 0 0 {name=l62 lab=LATCHED}
C {lab_pin.sym} 1720 -270 0 1 {name=l63 lab=early_p2}
C {lab_pin.sym} 1720 -300 0 1 {name=l64 lab=VDD}
T {W=2: sets how late DIS_B falls} 1760 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -150 0 0 {name=Mearly_trip_p
L=0.15
W=1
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
C {lab_pin.sym} 1720 -180 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1680 -150 0 0 {name=l66 lab=TRIP}
C {lab_pin.sym} 1720 -120 0 1 {name=l67 lab=early_p1}
C {lab_pin.sym} 1720 -150 0 1 {name=l68 lab=VDD}
T {W=1: light TRIP load, little fight} 1760 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=Mearly_trip_n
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
C {lab_pin.sym} 1720 -30 0 1 {name=l69 lab=DIS_EARLY}
C {lab_pin.sym} 1680 0 0 0 {name=l70 lab=TRIP}
C {lab_pin.sym} 1720 30 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1720 0 0 1 {name=l72 lab=VSS}
T {W=4: DIS_B must rise before DIS falls} 1640 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=Mearly_latched_n
L=0.15
W=0.42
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
C {lab_pin.sym} 1920 -30 0 1 {name=l73 lab=DIS_EARLY}
C {lab_pin.sym} 1880 0 0 0 {name=l74 lab=LATCHED}
C {lab_pin.sym} 1920 30 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=l76 lab=VSS}
T {minimum: hold only} 1840 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=Mearly_arm_n
L=0.15
W=0.42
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
C {lab_pin.sym} 2120 -30 0 1 {name=l77 lab=DIS_EARLY}
C {lab_pin.sym} 2080 0 0 0 {name=l78 lab=ARM_B}
C {lab_pin.sym} 2120 30 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l80 lab=VSS}
T {minimum: hold only} 2040 45 0 0 0.2 0.2 {}
T {DIS_B, crossing above VDD/2} 2350 -550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -300 0 0 {name=Mdump_p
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2370 -330 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2330 -300 0 0 {name=l82 lab=DIS_EARLY}
C {lab_pin.sym} 2370 -270 0 1 {name=l83 lab=DIS_B}
C {lab_pin.sym} 2370 -300 0 1 {name=l84 lab=VDD}
T {W=4: fast DIS_B rise} 2290 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 0 0 0 {name=Mdump_n
L=0.15
W=1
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
C {lab_pin.sym} 2370 -30 0 1 {name=l85 lab=DIS_B}
C {lab_pin.sym} 2330 0 0 0 {name=l86 lab=DIS_EARLY}
C {lab_pin.sym} 2370 30 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2370 0 0 1 {name=l88 lab=VSS}
T {W=1: DIS_B falls after DIS rises} 2290 45 0 0 0.2 0.2 {}
T {stop latch} 2600 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -450 0 0 {name=Mhold_p
L=0.15
W=0.84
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
C {lab_pin.sym} 2620 -480 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2580 -450 0 0 {name=l90 lab=LATCHED}
C {lab_pin.sym} 2620 -420 0 1 {name=l91 lab=hold_mid}
C {lab_pin.sym} 2620 -450 0 1 {name=l92 lab=VDD}
T {small: holds LATCH_B high while armed} 2660 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=Mset_trip_p
L=0.15
W=0.84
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
C {lab_pin.sym} 2620 -330 0 1 {name=l93 lab=hold_mid}
C {lab_pin.sym} 2580 -300 0 0 {name=l94 lab=TRIP}
C {lab_pin.sym} 2620 -270 0 1 {name=l95 lab=LATCH_B}
C {lab_pin.sym} 2620 -300 0 1 {name=l96 lab=VDD}
T {small: light TRIP load} 2540 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2850 -300 0 0 {name=Mclear_p
L=0.15
W=0.42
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
C {lab_pin.sym} 2870 -330 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 2830 -300 0 0 {name=l98 lab=ARM}
C {lab_pin.sym} 2870 -270 0 1 {name=l99 lab=LATCH_B}
C {lab_pin.sym} 2870 -300 0 1 {name=l100 lab=VDD}
T {minimum: clear has the low phase} 2790 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=Mset_arm_n
L=0.15
W=1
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
C {lab_pin.sym} 2620 -30 0 1 {name=l101 lab=LATCH_B}
C {lab_pin.sym} 2580 0 0 0 {name=l102 lab=ARM}
C {lab_pin.sym} 2620 30 0 1 {name=l103 lab=set_mid}
C {lab_pin.sym} 2620 0 0 1 {name=l104 lab=VSS}
T {W=1: sets the latch in one stage} 2540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 150 0 0 {name=Mset_trip_n
L=0.15
W=1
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
C {lab_pin.sym} 2620 120 0 1 {name=l105 lab=set_mid}
C {lab_pin.sym} 2580 150 0 0 {name=l106 lab=TRIP}
C {lab_pin.sym} 2620 180 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2620 150 0 1 {name=l108 lab=VSS}
T {W=1: sets the latch in one stage} 2540 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2850 150 0 0 {name=Mhold_n
L=0.15
W=0.42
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
C {lab_pin.sym} 2870 120 0 1 {name=l109 lab=set_mid}
C {lab_pin.sym} 2830 150 0 0 {name=l110 lab=LATCHED}
C {lab_pin.sym} 2870 180 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2870 150 0 1 {name=l112 lab=VSS}
T {minimum: feedback hold only} 2790 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -300 0 0 {name=Mlatch_p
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3120 -330 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 3080 -300 0 0 {name=l114 lab=LATCH_B}
C {lab_pin.sym} 3120 -270 0 1 {name=l115 lab=LATCHED}
C {lab_pin.sym} 3120 -300 0 1 {name=l116 lab=VDD}
T {W=3: fast LATCHED rise into the shaper} 3040 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=Mlatch_n
L=0.15
W=1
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
C {lab_pin.sym} 3120 -30 0 1 {name=l117 lab=LATCHED}
C {lab_pin.sym} 3080 0 0 0 {name=l118 lab=LATCH_B}
C {lab_pin.sym} 3120 30 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 3120 0 0 1 {name=l120 lab=VSS}
T {W=1: LATCHED fall untimed} 3040 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -450 0 0 {name=Marm_armed_p
L=0.15
W=0.42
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
C {lab_pin.sym} 220 -480 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 180 -450 0 0 {name=l130 lab=ARMED}
C {lab_pin.sym} 220 -420 0 1 {name=l131 lab=ARM_B}
C {lab_pin.sym} 220 -450 0 1 {name=l132 lab=VDD}
T {minimum: holds ARM_B only while disarmed} 140 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Marm_armed_n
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l133 lab=arm_low}
C {lab_pin.sym} -20 300 0 0 {name=l134 lab=ARMED}
C {lab_pin.sym} 20 330 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l136 lab=VSS}
T {W=2: third in the stack, keeps the TRIG edge of ARM_B} -60 345 0 0 0.2 0.2 {}
T {arming latch: ARMED = NAND(TRIG, ARMED_B), ARMED_B = NAND(EN, ARMED)} 0 450 0 0 0.3 0.3 {}
T {TRIG low with EN high arms it and EN low disarms it, so EN rising during a trigger starts no delay} 0 480 0 0 0.2 0.2 {}
T {With EN high ARMED holds through TRIG edges. With EN low ARMED follows TRIG, about 1 uA at a 50 MHz trigger.} 0 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=Marmed_trig_p
L=0.15
W=0.42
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
C {lab_pin.sym} 20 620 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} -20 650 0 0 {name=l138 lab=TRIG}
C {lab_pin.sym} 20 680 0 1 {name=l139 lab=ARMED}
C {lab_pin.sym} 20 650 0 1 {name=l140 lab=VDD}
T {minimum: light load on the TRIG pin} -60 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 650 0 0 {name=Marmed_hold_p
L=0.15
W=0.42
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
C {lab_pin.sym} 220 620 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 180 650 0 0 {name=l142 lab=ARMED_B}
C {lab_pin.sym} 220 680 0 1 {name=l143 lab=ARMED}
C {lab_pin.sym} 220 650 0 1 {name=l144 lab=VDD}
T {minimum: static hold} 140 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=Marmed_hold_n
L=0.15
W=0.42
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
C {lab_pin.sym} 20 820 0 1 {name=l145 lab=ARMED}
C {lab_pin.sym} -20 850 0 0 {name=l146 lab=ARMED_B}
C {lab_pin.sym} 20 880 0 1 {name=l147 lab=armed_mid}
C {lab_pin.sym} 20 850 0 1 {name=l148 lab=VSS}
T {minimum, at ARMED so that TRIG edges move no charge on it} -60 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Marmed_trig_n
L=0.15
W=0.42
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
C {lab_pin.sym} 20 970 0 1 {name=l149 lab=armed_mid}
C {lab_pin.sym} -20 1000 0 0 {name=l150 lab=TRIG}
C {lab_pin.sym} 20 1030 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l152 lab=VSS}
T {minimum: light load on the TRIG pin} -60 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 650 0 0 {name=Mdisarm_en_p
L=0.15
W=0.42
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
C {lab_pin.sym} 470 620 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 430 650 0 0 {name=l154 lab=EN}
C {lab_pin.sym} 470 680 0 1 {name=l155 lab=ARMED_B}
C {lab_pin.sym} 470 650 0 1 {name=l156 lab=VDD}
T {minimum: EN is static} 390 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 650 0 0 {name=Mdisarm_armed_p
L=0.15
W=0.42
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
C {lab_pin.sym} 670 620 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 630 650 0 0 {name=l158 lab=ARMED}
C {lab_pin.sym} 670 680 0 1 {name=l159 lab=ARMED_B}
C {lab_pin.sym} 670 650 0 1 {name=l160 lab=VDD}
T {minimum: static hold} 590 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 850 0 0 {name=Mdisarm_en_n
L=0.15
W=0.42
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
C {lab_pin.sym} 470 820 0 1 {name=l161 lab=ARMED_B}
C {lab_pin.sym} 430 850 0 0 {name=l162 lab=EN}
C {lab_pin.sym} 470 880 0 1 {name=l163 lab=disarm_mid}
C {lab_pin.sym} 470 850 0 1 {name=l164 lab=VSS}
T {minimum: EN is static} 390 895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1000 0 0 {name=Mdisarm_armed_n
L=0.15
W=0.42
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
C {lab_pin.sym} 470 970 0 1 {name=l165 lab=disarm_mid}
C {lab_pin.sym} 430 1000 0 0 {name=l166 lab=ARMED}
C {lab_pin.sym} 470 1030 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 470 1000 0 1 {name=l168 lab=VSS}
T {minimum: static hold} 390 1045 0 0 0.2 0.2 {}
