* model start: trigger_control, driven through the trigger's 1k, turns the discharge on
* TRIP is held low, so the ramp runs on past the measure point.
.param code=16
.func trimbit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
VDD vdd 0 {vdd}

* trigger and static pins as the macro's fixture drives them
VTRIG trig_src 0 pwl(0 0 2n 0 2.1n {vdd})
RTRIG trig_src trig 1k
VEN en_src 0 {vdd}
REN en_src en 10k
VTRIP trip 0 0
VTRIM4 trim4 0 {vdd*trimbit(code,4)}
VTRIM3 trim3 0 {vdd*trimbit(code,3)}
VTRIM2 trim2 0 {vdd*trimbit(code,2)}
VTRIM1 trim1 0 {vdd*trimbit(code,1)}
VTRIM0 trim0 0 {vdd*trimbit(code,0)}
IREF 0 iref 10u
RIREF iref 0 5meg
CIREF iref 0 0.5p

XCONTROL trig en trip pre_b dis dis_b latched vdd 0 trigger_control
XRAMP ramp iout pre_b dis dis_b vdd 0 ramp_node
XMIRROR iref iout en trim4 trim3 trim2 trim1 trim0 vdd 0 mirror_trim
XSHAPER latched out vdd 0 pulse_shaper
COUT out 0 200f

@WIRES@

.save v(trig) v(ramp) v(iout) v(vdd)
.control
set num_threads=1
tran 5p 5n
let half = v(vdd)[0]/2
let mark = v(vdd)[0] - 0.3
meas tran trig_s when v(trig)=$&half rise=1
meas tran mark_s when v(ramp)=$&mark fall=1
meas tran iout_mark_v find v(iout) at=mark_s
echo "mark_v = $&mark"
.endc
.end
