* code_sweep: delay at each of the 32 trim codes
.param code=0
.include $ROOT/spice/delay_generator.spice
.include $ROOT/benches/fixture.spice
VTRIG trig_src 0 pulse(0 {vdd} 2n 100p 100p 12n 30n)
.save v(trig) v(out) v(vdd)
.control
set num_threads=1
let step = 0
while step < 32
  alterparam code = $&step
  reset
  * nothing after OUT's edge is measured, so stop once OUT passes 1.2 V, above half of every supply
  * 10 ps, because 15 ps moved the step ratio 0.2 % at tt (doc/notes/code_sweep-step.rst)
  stop when v(out) > 1.2
  tran 10p 15n
  let half = v(vdd)[0]/2
  * a failed measure keeps its old value, so clear it first
  let td = 0
  meas tran td trig v(trig) val=$&half rise=1 targ v(out) val=$&half rise=1
  let delay_ns = td*1e9
  echo "code_delay $&step $&delay_ns"
  destroy all
  let step = step + 1
end
.endc
.end
