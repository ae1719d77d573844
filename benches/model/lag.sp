* model lag: a current into the ramp capacitor until the trip inverter, the latch and the shaper switch
* CX stands in for IOUT's capacitance at the trip point, so the slope there is the macro's.
.param itest=40u cx=50f t0=3n
VDD vdd 0 {vdd}

* trigger armed from 1 ns, ramp released at t0
VTRIG trig_src 0 pwl(0 0 1n 0 1.1n {vdd})
RTRIG trig_src trig 1k
VEN en_src 0 {vdd}
REN en_src en 10k
ITEST ramp 0 pwl(0 0 {t0} 0 {t0+10p} {itest})
CX ramp 0 {cx}

* ramp node with its steering switch off, the real trip inverter, control and shaper
XRAMP ramp ramp_iout vdd 0 vdd vdd 0 ramp_node
VRAMPIOUT ramp_iout 0 1.1
XTRIP ramp trip vdd 0 trip_inverter
XCONTROL trig en trip pre_b dis dis_b latched vdd 0 trigger_control
XSHAPER latched out vdd 0 pulse_shaper
COUT out 0 200f

* the control's own load, a second ramp node
XLOADRAMP load_ramp load_iout pre_b dis dis_b vdd 0 ramp_node
VLOADIOUT load_iout 0 1.1

@WIRES@

.ic v(ramp)={vdd}
.save v(ramp) v(trip) v(latched) v(out) v(vdd)
.control
set num_threads=1
tran 5p 12n
let half = v(vdd)[0]/2
meas tran trip_s when v(trip)=$&half rise=1
meas tran latched_s when v(latched)=$&half rise=1
meas tran out_s when v(out)=$&half rise=1
.endc
.end
