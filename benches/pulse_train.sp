* pulse_train: eight triggers at 50 MHz, one held high for 1 us, then 0.5 us at rest
.param code=16
.include $ROOT/spice/delay_generator.spice
.include $ROOT/benches/fixture.spice
VTRIG trig_src 0 pwl(0 0
+ 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0
+ 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0
+ 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0
+ 65n 0 65.1n {vdd} 75n {vdd} 75.1n 0
+ 85n 0 85.1n {vdd} 95n {vdd} 95.1n 0
+ 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0
+ 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0
+ 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0
+ 165n 0 165.1n {vdd} 1165n {vdd} 1165.1n 0)
.save v(trig) v(out) v(vdd) i(vdd) v(xdut.ramp) v(xdut.trip)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the train alone, at a step fine enough for the spread of its delays
tran 20p 170n
wrdata pulse_train_train.dat v(trig) v(out) v(vdd) i(vdd)
destroy all

* the whole record, for the pulse count, the swing and the slow levels of the hold
tran 200p 1.665u
wrdata pulse_train.dat v(trig) v(out) v(vdd) i(vdd) v(xdut.ramp) v(xdut.trip)
.endc
.end
