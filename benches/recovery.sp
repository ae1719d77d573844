* recovery: next delay after short TRIG low phases, at codes 0 and 31
.param code=0
.include $ROOT/spice/delay_generator.spice
.include $ROOT/benches/fixture.spice

* each pair is a full trigger, a low phase of 3, 2, 1 or 0.5 ns, a test trigger and 30 ns of rest
VTRIG trig_src 0 pwl(0 0
+ 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 18n 0 18.1n {vdd} 28n {vdd} 28.1n 0
+ 58n 0 58.1n {vdd} 68n {vdd} 68.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0
+ 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0 121n 0 121.1n {vdd} 131n {vdd} 131.1n 0
+ 161n 0 161.1n {vdd} 171n {vdd} 171.1n 0 171.5n 0 171.6n {vdd} 181.5n {vdd} 181.6n 0)
.save v(trig) v(out) v(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach step 0 31
  alterparam code = $step
  reset
  tran 20p 212n
  set record = recovery_code$step
  wrdata $record v(trig) v(out) v(vdd)
  destroy all
end
.endc
.end
