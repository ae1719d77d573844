* delay: one trigger at code 16, TRIG at 50 % to OUT at 50 %
.param code=16
.include $ROOT/spice/delay_generator.spice
.include $ROOT/benches/fixture.spice
VTRIG trig_src 0 pulse(0 {vdd} 2n 100p 100p 12n 30n)
.save v(trig) v(out) v(vdd)
.control
set num_threads=1
* nothing after OUT's edge is measured, so stop once OUT passes 1.2 V, above half of every supply
stop when v(out) > 1.2
tran 30p 15n
let half = v(vdd)[0]/2
meas tran td trig v(trig) val=$&half rise=1 targ v(out) val=$&half rise=1
let delay_ns = td*1e9
echo "delay_ns = $&delay_ns"
.endc
.end
