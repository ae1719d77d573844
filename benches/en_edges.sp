* en_edges: output pulses as EN rises and falls around TRIG's edges, code 16, from an EN-low operating point
.param code=16

* phase starts, ahead of the fixture because its EN times are set from them
.param held=200n cut=295n asleep=350n woken=410n
.include $ROOT/spice/delay_generator.spice
.include $ROOT/benches/fixture.spice

VTRIG trig_src 0 pwl(0 0
* 50 MHz with EN low for the supply current, whose period the held trigger continues
+ 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0
+ 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0
+ 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0
+ 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0
+ 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0
+ 140n 0 140.1n {vdd} 150n {vdd} 150.1n 0
+ 160n 0 160.1n {vdd} 170n {vdd} 170.1n 0
+ 180n 0 180.1n {vdd} 190n {vdd} 190.1n 0
* held for 30 ns, then plain triggers
+ {held} 0 {held+0.1n} {vdd} {held+30n} {vdd} {held+30.1n} 0
+ {held+35n} 0 {held+35.1n} {vdd} {held+45n} {vdd} {held+45.1n} 0
+ {held+55n} 0 {held+55.1n} {vdd} {held+65n} {vdd} {held+65.1n} 0
+ {held+75n} 0 {held+75.1n} {vdd} {held+85n} {vdd} {held+85.1n} 0
* held for 50 ns
+ {cut} 0 {cut+0.1n} {vdd} {cut+50n} {vdd} {cut+50.1n} 0
* EN low
+ {asleep+5n} 0 {asleep+5.1n} {vdd} {asleep+15n} {vdd} {asleep+15.1n} 0
+ {asleep+25n} 0 {asleep+25.1n} {vdd} {asleep+35n} {vdd} {asleep+35.1n} 0
+ {asleep+45n} 0 {asleep+45.1n} {vdd} {asleep+55n} {vdd} {asleep+55.1n} 0
* EN high again, the first trigger 5 ns after it
* the mirror is still waking then, and at sf a 10 ns trigger ends before the ramp trips, so it is held 20 ns
+ {woken+5n} 0 {woken+5.1n} {vdd} {woken+25n} {vdd} {woken+25.1n} 0
+ {woken+35n} 0 {woken+35.1n} {vdd} {woken+45n} {vdd} {woken+45.1n} 0
+ {woken+55n} 0 {woken+55.1n} {vdd} {woken+65n} {vdd} {woken+65.1n} 0
+ {woken+75n} 0 {woken+75.1n} {vdd} {woken+85n} {vdd} {woken+85.1n} 0)
.save v(trig) v(en) v(out) v(vdd) i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* EN's edges
* EN falls 2.5 ns into the cut trigger, inside every corner's ramp, and rises 17.5 ns later, so that a
* pulse from its rise comes past the 20 ns in which the post-processing lets a TRIG edge start one
alterparam en_at = {held+4n}
alterparam en_fall = {cut+2.5n}
alterparam en_rise = {cut+20n}
alterparam en_fall2 = {asleep}
alterparam en_rise2 = {woken}
reset

tran 20p 500n
wrdata en_edges v(trig) v(en) v(out) v(vdd) i(vdd)
.endc
.end
