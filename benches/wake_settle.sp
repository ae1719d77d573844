* wake_settle: delay after EN rises and after TRIM writes 15 to 16 and 8 to 24, 50 MHz trigger
.param code=16
.include $ROOT/spice/delay_generator.spice
.include $ROOT/benches/fixture.spice
VTRIG trig_src 0 pulse(0 {vdd} 20n 100p 100p 9.9n 20n)
.save v(trig) v(out) v(vdd) v(en_src) v(trim4_src)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* steady references in the new state
foreach step 16 24
  alterparam code = $step
  reset
  tran 20p 220n
  set record = steady_code$step
  wrdata $record v(trig) v(out) v(vdd)
  destroy all
end

* EN rises from an EN-low operating point
alterparam code = 16
alterparam en_at = 95n
reset
tran 20p 600n
wrdata wake_code16 v(trig) v(out) v(vdd) v(en_src)
destroy all

* TRIM writes between triggers
alterparam en_at = 0
alterparam write_at = 95n
alterparam code_from = 15
reset
tran 20p 600n
wrdata write_15_16 v(trig) v(out) v(vdd) v(trim4_src)
destroy all
alterparam code = 24
alterparam code_from = 8
reset
tran 20p 600n
wrdata write_8_24 v(trig) v(out) v(vdd) v(trim4_src)
.endc
.end
