* inversion: lowest ramp of a cycle against the ramp capacitor's threshold, codes 0 and 31
.param code=0
.include $ROOT/spice/delay_generator.spice
.include $ROOT/benches/fixture.spice
VTRIG trig_src 0 pulse(0 {vdd} 2n 100p 100p 12n 30n)

* copy of the trip inverter for its static trip point, with its real load
VSWEEP sweep 0 0
XVTRIP sweep vtrip_out vdd 0 trip_inverter
XVLOAD vdd vdd vtrip_out vload_pre_b vload_dis vload_dis_b vload_latched vdd 0 trigger_control

.save v(trig) v(vdd) v(xdut.ramp) v(xdut.dis) v(vtrip_out) @m.xdut.xramp.xm1.msky130_fd_pr__nfet_01v8[vth]
.control
set num_threads=1

* static trip point
dc VSWEEP 0 2 1m
let half = v(vdd)[0]/2
meas dc vtrip_v when v(vtrip_out)=$&half cross=1
echo "vtrip_v = $&vtrip_v"
set vtrip_run = $&vtrip_v
destroy all

foreach step 0 31
  alterparam code = $step
  reset
  tran 20p 15n
  let half = v(vdd)[0]/2
  meas tran t_start when v(trig)=$&half rise=1
  meas tran t_stop when v(trig)=$&half fall=1
  meas tran ramp_min min v(xdut.ramp) from=t_start to=t_stop
  meas tran t_min min_at v(xdut.ramp) from=t_start to=t_stop
  meas tran cap_vth find @m.xdut.xramp.xm1.msky130_fd_pr__nfet_01v8[vth] at=t_min
  meas tran t_cross when v(xdut.ramp)=$vtrip_run fall=1
  meas tran t_dis when v(xdut.dis)=$&half fall=1
  let margin = 1e3*(ramp_min - cap_vth)
  let halt = 1e3*($vtrip_run - ramp_min)
  let cross_to_dis_ps = 1e12*(t_dis - t_cross)
  echo "ramp_min_v_code$step = $&ramp_min"
  echo "cap_vth_v_code$step = $&cap_vth"
  echo "margin_mv_code$step = $&margin"
  echo "halt_mv_code$step = $&halt"
  echo "cross_to_dis_ps_code$step = $&cross_to_dis_ps"
  destroy all
end
.endc
.end
