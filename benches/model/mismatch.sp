* model mismatch: the trip point, and the mirror current of the base and of each trim bit alone
* The model bench's mismatch run fills in the wire loads and the mean ramp voltage.
VDD vdd 0 {vdd}

* trip inverter with trigger_control on TRIP
XTRIP vin trip vdd 0 trip_inverter
XTRIPLOAD vdd vdd trip load_pre_b load_dis load_dis_b load_latched vdd 0 trigger_control
VIN vin 0 dc 0

* mirror and ramp node, discharging into RAMP held at its mean voltage
IREF 0 iref 10u
RIREF iref 0 5meg
CIREF iref 0 0.5p
XMIRROR iref iout vdd trim4 trim3 trim2 trim1 trim0 vdd 0 mirror_trim
XRAMP ramp iout vdd vdd 0 vdd 0 ramp_node
VRAMP ramp 0 dc @VMEAN@
VTRIM4 trim4 0 dc 0
VTRIM3 trim3 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM0 trim0 0 dc 0

@WIRES@

.control
set num_threads=1
dc VIN 0 2 1m
let half = v(vdd)[0]/2
meas dc vtrip_v when v(trip)=$&half cross=1
let supply = v(vdd)[0]
set supply = "$&supply"

op
let current = -i(vramp)
echo "current_0 = $&current"
foreach bit 0 1 2 3 4
  alter vtrim$bit dc = $supply
  op
  let current = -i(vramp)
  echo "current_bit$bit = $&current"
  alter vtrim$bit dc = 0
end
.endc
.end
