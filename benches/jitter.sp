* jitter: ramp time and slope at V_trip from one trigger of the macro
* The jitter is an estimate from .noise, because ngspice has no periodic noise
* analysis and its devices are silent in transient. benches/jitter_bench.py divides
* the held ramp's noise (benches/jitter_noise.sp) by the slope measured here, and
* sets vtrip before the control lines run.
.param code=16
.include $ROOT/spice/delay_generator.spice
.include $ROOT/benches/fixture.spice
VTRIG trig_src 0 pulse(0 {vdd} 2n 100p 100p 12n 30n)
.save v(trig) v(vdd) v(xdut.ramp)
.control
tran 20p 12n
let half = v(vdd)[0]/2
meas tran t_start when v(trig)=$&half rise=1
meas tran t_cross when v(xdut.ramp)=$vtrip fall=1
let ramp_slope = deriv(v(xdut.ramp))
meas tran slope_v_per_s find ramp_slope at=t_cross
let t_ramp_ns = (t_cross - t_start)*1e9
let slope_v_per_ns = -slope_v_per_s*1e-9
echo "t_ramp_ns = $&t_ramp_ns"
echo "slope_v_per_ns = $&slope_v_per_ns"
.endc
.end
