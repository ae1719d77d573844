* ramp_node with trip_inverter: ramp capacitance, ramp time, precharge, steering
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include build/netlist/ramp_node.spice
.include build/netlist/trip_inverter.spice

vsupply vdd 0 {vdd}

* ramp under test
xramp ramp iout pre_b dis dis_b vdd 0 ramp_node
xtrip ramp trip vdd 0 trip_inverter
ctrip trip 0 5f
isink iout 0 40u

vpre pre_src 0 pwl(0 0 1n 0 1.1n {vdd})
rpre pre_src pre_b 1k
vdis dis_src 0 pwl(0 0 1n 0 1.1n {vdd})
rdis dis_src dis 1k
vdis_b dis_b_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rdis_b dis_b_src dis_b 1k

* trip point reference copy
vsweep sweep 0 0
xtrip_dc sweep trip_dc vdd 0 trip_inverter

* threshold of one capacitor finger, same W and L as XM1 in ramp_node
vcap_gate cap_gate 0 0.7
xcap_finger 0 cap_gate 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=3.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vdd) v(ramp) v(iout) v(trip) v(pre_b) v(dis) v(trip_dc) v(sweep)

* capacitor threshold at Vds = 0
op
let cap_vth = @m.xcap_finger.msky130_fd_pr__nfet_01v8[vth]
echo "moscap_vth = $&cap_vth"
let vdd = v(vdd)
set vdd = "$&vdd"
let half = $vdd / 2
set half = "$&half"
destroy all

dc vsweep 0 $vdd 1m
meas dc vtrip find v(sweep) when v(trip_dc)=$half
set vtrip = "$&vtrip"
echo "vtrip = $vtrip"
let vlow = vtrip - 0.06
set vlow = "$&vlow"
destroy all

* 40 uA ramp
tran 2p 12n
meas tran iout_dump find v(iout) at=0.9n
meas tran t_start when v(dis)=$half rise=1
meas tran t_16 when v(ramp)=1.6 fall=1
meas tran t_10 when v(ramp)=1.0 fall=1
meas tran t_trip when v(ramp)=$vtrip fall=1
meas tran t_trip_out when v(trip)=$half rise=1
let c_ramp = 40e-6 * (t_10 - t_16) / 0.6
let t_ramp = t_trip - t_start
let t_ramp_out = t_trip_out - t_start
let t_iout = t_start + 0.3n
meas tran iout_discharge find v(iout) at=$&t_iout
echo "c_ramp_40u = $&c_ramp"
echo "ramp_time_40u = $&t_ramp"
echo "start_to_trip_40u = $&t_ramp_out"
echo "iout_dump_40u = $&iout_dump"
echo "iout_discharge_40u = $&iout_discharge"
destroy all

* 49.4 uA ramp, free running to find the halt time
alter isink dc=49.4u
tran 2p 12n
meas tran t_start when v(dis)=$half rise=1
meas tran t_halt when v(ramp)=$vlow fall=1
meas tran t_16 when v(ramp)=1.6 fall=1
meas tran t_10 when v(ramp)=1.0 fall=1
meas tran t_trip when v(ramp)=$vtrip fall=1
meas tran iout_dump find v(iout) at=0.9n
let c_ramp = 49.4e-6 * (t_10 - t_16) / 0.6
let t_ramp = t_trip - t_start
echo "c_ramp_49u4 = $&c_ramp"
echo "ramp_time_49u4 = $&t_ramp"
echo "iout_dump_49u4 = $&iout_dump"
let t_stop = t_halt - 0.05n
set t_stop = "$&t_stop"
let t_stop_end = t_halt + 0.05n
set t_stop_end = "$&t_stop_end"
let t_pre = t_halt + 2n
set t_pre = "$&t_pre"
let t_pre_end = t_halt + 2.1n
set t_pre_end = "$&t_pre_end"
destroy all

* halt at V_trip - 60 mV, then precharge
alter @vdis[pwl] = [ 0 0 1n 0 1.1n $vdd $t_stop $vdd $t_stop_end 0 ]
alter @vdis_b[pwl] = [ 0 $vdd 1n $vdd 1.1n 0 $t_stop 0 $t_stop_end $vdd ]
alter @vpre[pwl] = [ 0 0 1n 0 1.1n $vdd $t_pre $vdd $t_pre_end 0 ]
tran 2p 16n
meas tran ramp_low min v(ramp)
meas tran t_stop_mid when v(dis)=$half fall=1
meas tran drop_ramp find v(ramp) at=$t_stop
meas tran drop_iout find v(iout) at=$t_stop
meas tran t_pre_mid when v(pre_b)=$half fall=1
let t_check = t_pre_mid + 3n
meas tran ramp_recovered find v(ramp) at=$&t_check
let dis_drop = drop_ramp - drop_iout
let recovery_short = $vdd - ramp_recovered
echo "ramp_lowest_49u4 = $&ramp_low"
echo "dis_drop_49u4 = $&dis_drop"
echo "precharge_short_3ns = $&recovery_short"
.endc
.end
