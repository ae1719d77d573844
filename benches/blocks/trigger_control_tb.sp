trigger_control and pulse_shaper testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

.include build/netlist/trigger_control.spice
.include build/netlist/pulse_shaper.spice

* supplies, split so each block's current can be read
Vcontrol vdd_control 0 {vdd}
Vshaper vdd_shaper 0 {vdd}
Vaux vdd_aux 0 {vdd}

Xcontrol trig en trip pre_b dis dis_b latched vdd_control 0 trigger_control
Xshaper latched out vdd_shaper 0 pulse_shaper

* steering pair and precharge gates, sized as in ramp_node
Xdis_load 0 dis 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
Xdis_b_load 0 dis_b 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0
Xpre_b_load vdd_aux pre_b vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* column bus and estimated wires
Cout out 0 200f
Cwire_dis dis 0 2f
Cwire_dis_b dis_b 0 2f
Cwire_pre_b pre_b 0 2f
Cwire_latched latched 0 2f
Cwire_trip trip 0 2f

* eight triggers at 50 MHz, one held for 1 us, then two with EN low
Vtrig trig_source 0 PWL(0 0
+ 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0
+ 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0
+ 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0
+ 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0
+ 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0
+ 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0
+ 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0
+ 165n 0 165.1n {vdd} 1165n {vdd} 1165.1n 0
+ 1190n 0 1190.1n {vdd} 1200n {vdd} 1200.1n 0
+ 1210n 0 1210.1n {vdd} 1220n {vdd} 1220.1n 0)
Rtrig trig_source trig 1k
Ven en_source 0 PWL(0 {vdd} 1175n {vdd} 1175.1n 0)
Ren en_source en 10k

* TRIP stand-in: an inverter whose input falls 5 ns after each trigger and
* rises 3 ns later. During the held trigger it trips twice more, as a
* halted RAMP that leaks back over V_trip would.
Vtrip trip_source 0 PWL(0 {vdd}
+ 10n {vdd} 10.1n 0 13n 0 13.1n {vdd}
+ 30n {vdd} 30.1n 0 33n 0 33.1n {vdd}
+ 50n {vdd} 50.1n 0 53n 0 53.1n {vdd}
+ 70n {vdd} 70.1n 0 73n 0 73.1n {vdd}
+ 90n {vdd} 90.1n 0 93n 0 93.1n {vdd}
+ 110n {vdd} 110.1n 0 113n 0 113.1n {vdd}
+ 130n {vdd} 130.1n 0 133n 0 133.1n {vdd}
+ 150n {vdd} 150.1n 0 153n 0 153.1n {vdd}
+ 170n {vdd} 170.1n 0 173n 0 173.1n {vdd}
+ 400n {vdd} 400.1n 0 403n 0 403.1n {vdd}
+ 700n {vdd} 700.1n 0 703n 0 703.1n {vdd}
+ 1195n {vdd} 1195.1n 0 1198n 0 1198.1n {vdd})
Rtrip trip_source trip_in 1k
Xtrip_n trip trip_in 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0
Xtrip_p trip trip_in vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

.save v(vdd_control) v(trig) v(trip) v(pre_b) v(dis) v(dis_b) v(latched) v(out) i(Vcontrol) i(Vshaper)
.tran 50p 1230n

.control
set num_threads=1
run

* first trigger
let vdd_level = v(vdd_control)[0]
let half = vdd_level/2
let low10 = 0.1*vdd_level
let high90 = 0.9*vdd_level
meas tran t_trig_rise when v(trig)=$&half rise=1
meas tran t_pre_b_rise when v(pre_b)=$&half rise=1
meas tran t_dis_rise when v(dis)=$&half rise=1
meas tran t_dis_b_fall when v(dis_b)=$&half fall=1
meas tran t_trip_rise when v(trip)=$&half rise=1
meas tran t_trip_10 when v(trip)=$&low10 rise=1
meas tran t_trip_90 when v(trip)=$&high90 rise=1
meas tran t_dis_fall when v(dis)=$&half fall=1
meas tran t_dis_b_rise when v(dis_b)=$&half rise=1
meas tran t_out_rise when v(out)=$&half rise=1
meas tran t_out_10 when v(out)=$&low10 rise=1
meas tran t_out_90 when v(out)=$&high90 rise=1
meas tran t_out_fall_90 when v(out)=$&high90 fall=1
meas tran t_out_fall_10 when v(out)=$&low10 fall=1
let trig_to_pre_b_rise_ps = (t_pre_b_rise - t_trig_rise)*1e12
let trig_to_dis_rise_ps = (t_dis_rise - t_trig_rise)*1e12
let pre_b_lead_ps = (t_dis_rise - t_pre_b_rise)*1e12
let dis_b_fall_lag_ps = (t_dis_b_fall - t_dis_rise)*1e12
let trip_rise_10_90_ps = (t_trip_90 - t_trip_10)*1e12
let trip_to_dis_fall_ps = (t_dis_fall - t_trip_rise)*1e12
let trip_to_dis_b_rise_ps = (t_dis_b_rise - t_trip_rise)*1e12
let trip_to_out_rise_ps = (t_out_rise - t_trip_rise)*1e12
let out_rise_10_90_ps = (t_out_90 - t_out_10)*1e12
let out_fall_90_10_ps = (t_out_fall_10 - t_out_fall_90)*1e12

* steering pair crossings
meas tran dis_off_cross_v find v(dis) when v(dis)=v(dis_b) fall=1
meas tran dis_on_cross_v find v(dis) when v(dis)=v(dis_b) rise=1
let dis_off_cross_margin_v = dis_off_cross_v - half
let dis_on_cross_margin_v = dis_on_cross_v - half

* supply current over seven periods at 50 MHz
meas tran i_control avg i(Vcontrol) from=25n to=165n
meas tran i_shaper avg i(Vshaper) from=25n to=165n
let control_current_ua = -i_control*1e6
let shaper_current_ua = -i_shaper*1e6
let supply_current_ua = control_current_ua + shaper_current_ua

* OUT rising edges over the nine triggers with EN high
let out_high = v(out) gt half
let points = length(out_high)
let steps = out_high[1,points-1] - out_high[0,points-2]
let out_edges = mean(steps gt 0)*(points-1)
let out_edges_per_trigger = out_edges/9
let held = (time gt 165e-9)*(time lt 1170e-9)
let held_steps = steps*held[1,points-1]
let out_edges_held = mean(held_steps gt 0)*(points-1)
meas tran out_max_v max v(out) from=25n to=165n
meas tran out_min_v min v(out) from=25n to=165n

* held trigger, after the first trip
meas tran held_out_min_v min v(out) from=180n to=1160n
meas tran held_dis_max_v max v(dis) from=180n to=1160n
meas tran held_dis_b_min_v min v(dis_b) from=180n to=1160n

* EN low
meas tran en_low_pre_b_max_v max v(pre_b) from=1185n to=1230n
meas tran en_low_dis_max_v max v(dis) from=1185n to=1230n
meas tran en_low_dis_b_min_v min v(dis_b) from=1185n to=1230n
meas tran en_low_latched_max_v max v(latched) from=1185n to=1230n
meas tran en_low_out_max_v max v(out) from=1185n to=1230n

echo "trig_to_pre_b_rise_ps = $&trig_to_pre_b_rise_ps"
echo "trig_to_dis_rise_ps = $&trig_to_dis_rise_ps"
echo "pre_b_lead_ps = $&pre_b_lead_ps"
echo "dis_b_fall_lag_ps = $&dis_b_fall_lag_ps"
echo "trip_rise_10_90_ps = $&trip_rise_10_90_ps"
echo "trip_to_dis_fall_ps = $&trip_to_dis_fall_ps"
echo "trip_to_dis_b_rise_ps = $&trip_to_dis_b_rise_ps"
echo "trip_to_out_rise_ps = $&trip_to_out_rise_ps"
echo "out_rise_10_90_ps = $&out_rise_10_90_ps"
echo "out_fall_90_10_ps = $&out_fall_90_10_ps"
echo "dis_off_cross_margin_v = $&dis_off_cross_margin_v"
echo "dis_on_cross_margin_v = $&dis_on_cross_margin_v"
echo "out_edges_per_trigger = $&out_edges_per_trigger"
echo "out_edges_held = $&out_edges_held"
echo "control_current_ua = $&control_current_ua"
echo "shaper_current_ua = $&shaper_current_ua"
echo "supply_current_ua = $&supply_current_ua"
quit
.endc
.end
