* model trip point: the trip inverter's static threshold with trigger_control on TRIP
VDD vdd 0 {vdd}
XTRIP vin trip vdd 0 trip_inverter
XTRIPLOAD vdd vdd trip load_pre_b load_dis load_dis_b load_latched vdd 0 trigger_control
VIN vin 0 dc 0

@WIRES@

.control
set num_threads=1
dc VIN 0 2 1m
let half = v(vdd)[0]/2
meas dc vtrip_v when v(trip)=$&half cross=1
.endc
.end
