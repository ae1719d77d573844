* inversion: lowest ramp of a cycle against the ramp capacitor's threshold, codes 0 and 31
.param code=0
.include $ROOT/spice/delay_generator.spice
.include $ROOT/benches/fixture.spice
VTRIG trig_src 0 pulse(0 {vdd} 2n 100p 100p 12n 30n)

* copy of the trip inverter for its static trip point, with its real load
VSWEEP sweep 0 0
XVTRIP sweep vtrip_out vdd 0 trip_inverter
XVLOAD vdd vdd vtrip_out vload_pre_b vload_dis vload_dis_b vload_latched vdd 0 trigger_control

* bench copy of the ramp MOSCAP at its drawn size, biased at the lowest ramp of
* each run, because a flat extraction renumbers the macro's own devices
VCAP capgate 0 0
XCAP 0 capgate 0 0 sky130_fd_pr__nfet_01v8 L=3.8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

.save v(trig) v(vdd) v(xdut.ramp) v(xdut.dis) v(vtrip_out) @m.xcap.msky130_fd_pr__nfet_01v8[vth]
.control
set num_threads=1

* static trip point
dc VSWEEP 0 2 10m
let half = v(vdd)[0]/2
meas dc vtrip_v when v(vtrip_out)=$&half cross=1
echo "vtrip_v = $&vtrip_v"
set vtrip_run = $&vtrip_v
destroy all

foreach step 0 31
  alterparam code = $step
  reset
  tran 10p 15n
  let half = v(vdd)[0]/2
  meas tran t_start when v(trig)=$&half rise=1
  meas tran t_stop when v(trig)=$&half fall=1
  meas tran ramp_min min v(xdut.ramp) from=t_start to=t_stop
  meas tran t_cross when v(xdut.ramp)=$vtrip_run fall=1
  meas tran t_dis when v(xdut.dis)=$&half fall=1
  let halt = 1e3*($vtrip_run - ramp_min)
  let cross_to_dis_ps = 1e12*(t_dis - t_cross)
  echo "ramp_min_v_code$step = $&ramp_min"
  echo "halt_mv_code$step = $&halt"
  echo "cross_to_dis_ps_code$step = $&cross_to_dis_ps"
  set ramp_min_run = $&ramp_min
  destroy all

  * threshold of the capacitor copy at that level
  alter VCAP dc = $ramp_min_run
  op
  let cap_vth = @m.xcap.msky130_fd_pr__nfet_01v8[vth]
  let margin = 1e3*($ramp_min_run - cap_vth)
  echo "cap_vth_v_code$step = $&cap_vth"
  echo "margin_mv_code$step = $&margin"
  destroy all
end
.endc
.end
