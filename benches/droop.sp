* droop: delay at code 16 with a 50 mV step of VDD or of the macro's VSS from mid-ramp
.param code=16
.include $ROOT/spice/delay_generator.spice
.include $ROOT/benches/fixture.spice
VTRIG trig_src 0 pulse(0 {vdd} 2n 100p 100p 12n 30n)
.save v(trig) v(out) v(vdd) v(vss) v(xdut.dis) v(xdut.trip)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every run at 10 ps, the step check's reference, since 30 ps moved a figure by up to 0.03 points at tt

* clean trigger
* nothing after OUT's edge is measured, so stop once OUT passes 1.2 V, above half of every supply
stop when v(out) > 1.2
tran 10p 15n
let half = v(vdd)[0]/2
meas tran t_start when v(xdut.dis)=$&half rise=1
meas tran t_trip when v(xdut.trip)=$&half rise=1
wrdata droop_clean v(trig) v(out) v(vdd) v(vss)

* step edge centred between the ramp's start and the trip
let droop_at = (t_start + t_trip)/2 - 50e-12
set droop_at_run = $&droop_at
destroy all

* VDD down and up
alterparam droop_at = $droop_at_run
alterparam droop = -0.05
reset
stop when v(out) > 1.2
tran 10p 15n
wrdata droop_vdd_dip v(trig) v(out) v(vdd) v(vss)
destroy all

alterparam droop = 0.05
reset
stop when v(out) > 1.2
tran 10p 15n
wrdata droop_vdd_rise v(trig) v(out) v(vdd) v(vss)
destroy all

* the macro's VSS up and down
alterparam droop = 0
alterparam ground = 0.05
reset
stop when v(out) > 1.2
tran 10p 15n
wrdata droop_vss_rise v(trig) v(out) v(vdd) v(vss)
destroy all

alterparam ground = -0.05
reset
stop when v(out) > 1.2
tran 10p 15n
wrdata droop_vss_dip v(trig) v(out) v(vdd) v(vss)
.endc
.end
