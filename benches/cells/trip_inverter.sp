* trip_inverter: static trip point as a share of VDD
VDD vdd 0 {vdd}
VRAMP ramp 0 0
XDUT ramp trip vdd 0 trip_inverter
CLOAD trip 0 5f
.save v(trip) v(vdd)
.control
set num_threads=1
dc VRAMP 0 2 1m
let half = v(vdd)[0]/2
meas dc vtrip_v when v(trip)=$&half cross=1
let vtrip_pct = 100*vtrip_v/v(vdd)[0]
echo "vtrip_pct = $&vtrip_pct"
.endc
.end
