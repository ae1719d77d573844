* trigger_control: TRIP rising to DIS at VDD/2, the stop loop's control stage
VDD vdd 0 {vdd}
XDUT trig en trip pre_b dis dis_b latched vdd 0 trigger_control

* the steering pair and precharge gates of ramp_node, and the shaper's input
XDISLOAD 0 dis 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
XDISBLOAD 0 dis_b 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
XPRELOAD vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XLATCHLOAD vdd latched vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.19 nrs=0.19 sa=0 sb=0 sd=0

* TRIG through 1k, TRIP from a trip inverter whose input falls like the ramp
VTRIG trig_src 0 pwl(0 0 2n 0 2.1n {vdd} 20n {vdd} 20.1n 0)
RTRIG trig_src trig 1k
VEN en_src 0 {vdd}
REN en_src en 10k
VRAMP ramp 0 pwl(0 {vdd} 5n {vdd} '5n + vdd/0.2e9' 0)
* trip inverter devices as in trip_inverter
XTRIPP trip ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
XTRIPN trip ramp 0 0 sky130_fd_pr__nfet_01v8 L=0.35 W=4.6 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78 nrd=0.063 nrs=0.063 sa=0 sb=0 sd=0
.save v(trip) v(dis) v(vdd)
.control
set num_threads=1
tran 5p 20n
let half = v(vdd)[0]/2
meas tran trip_to_dis trig v(trip) val=$&half rise=1 targ v(dis) val=$&half fall=1
let trip_to_dis_ps = trip_to_dis*1e12
echo "trip_to_dis_ps = $&trip_to_dis_ps"
.endc
.end
