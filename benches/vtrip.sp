* vtrip: trip point of the trip inverter and the ramp swing VDD - V_trip
VDD vdd 0 {vdd}
VRAMP ramp 0 0
XTRIP ramp trip vdd 0 trip_inverter
* real load on TRIP, armed
XLOAD vdd vdd trip pre_b dis dis_b latched vdd 0 trigger_control
.save v(trip) v(vdd)
.control
set num_threads=1

* at the run's own supply and temperature
dc VRAMP 0 2 10m
let half = v(vdd)[0]/2
let supply = v(vdd)[0]
meas dc vtrip_v when v(trip)=$&half cross=1
let swing = supply - vtrip_v
echo "vtrip_v = $&vtrip_v"
echo "swing_v = $&swing"
* vectors stay with their plot, so carry the swing as a variable
set swing_run = $&swing

* reference at 1.8 V and 27 C
alterparam vdd = 1.8
reset
option temp = 27
dc VRAMP 0 2 10m
let half = v(vdd)[0]/2
let supply_ref = v(vdd)[0]
meas dc vtrip_ref when v(trip)=$&half cross=1
let swing_rel_pct = 100*$swing_run/(supply_ref - vtrip_ref)
echo "swing_rel_pct = $&swing_rel_pct"
.endc
.end
