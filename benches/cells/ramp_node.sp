* ramp_node: effective ramp capacitance, 40 uA from VDD to VDD/2
VDD vdd 0 {vdd}
XDUT ramp iout pre_b dis dis_b vdd 0 ramp_node
* trip inverter devices as in trip_inverter
XTRIPP trip ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
XTRIPN trip ramp 0 0 sky130_fd_pr__nfet_01v8 L=0.35 W=4.6 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78 nrd=0.063 nrs=0.063 sa=0 sb=0 sd=0
CTRIP trip 0 13f
ISINK iout 0 40u

* precharge off and discharge on at 2 ns, through the control's drive
VPRE pre_src 0 pwl(0 0 2n 0 2.1n {vdd})
RPRE pre_src pre_b 1k
VDIS dis_src 0 pwl(0 0 2n 0 2.1n {vdd})
RDIS dis_src dis 1k
VDISB dis_b_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
RDISB dis_b_src dis_b 1k
.save v(ramp) v(vdd)
.control
set num_threads=1
tran 5p 12n
let start = v(vdd)[0]*0.9
let stop = v(vdd)[0]/2
meas tran t_start when v(ramp)=$&start fall=1
meas tran t_stop when v(ramp)=$&stop fall=1
let c_ramp_ff = 1e15*40e-6*(t_stop - t_start)/($&start - $&stop)
echo "c_ramp_ff = $&c_ramp_ff"
.endc
.end
