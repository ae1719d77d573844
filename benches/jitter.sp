* jitter: rms delay jitter at code 16, an estimate from .noise on the ramp
* ngspice has no periodic noise analysis and its devices are silent in transient,
* so the ramp is held at V_trip and its noise voltage, integrated from
* 1/(2 pi^2 T_ramp) upward, is divided by the ramp slope at the trip point.
.param code=16
.param vhold=0.9
.param lhold=1n
.options sparse
.include $ROOT/spice/delay_generator.spice
.include $ROOT/benches/fixture.spice
VTRIG trig_src 0 pulse(0 {vdd} 2n 100p 100p 12n 30n)

* noise copy: mirror and ramp node with the discharge on, RAMP held at V_trip
* through an inductor. It is a plain short for the transient, which a large one
* would make very slow, and 1 kH for .noise, a short at DC and open across the band.
INREF 0 niref 10u
RNREF niref 0 5meg
CNREF niref 0 0.5p
XNMIRROR niref nout en trim4 trim3 trim2 trim1 trim0 vdd 0 mirror_trim
XNRAMP nramp nout npre_b ndis ndis_b vdd 0 ramp_node
XNTRIP nramp ntrip vdd 0 trip_inverter
XNLOAD vdd vdd ntrip nload_pre_b nload_dis nload_dis_b nload_latched vdd 0 trigger_control
VNPRE npre_src 0 {vdd}
RNPRE npre_src npre_b 1k
VNDIS ndis_src 0 {vdd}
RNDIS ndis_src ndis 1k
VNDISB ndisb_src 0 0
RNDISB ndisb_src ndis_b 1k
VNHOLD nhold 0 dc {vhold} ac 1
LNHOLD nhold nramp {lhold}

.save v(trig) v(vdd) v(xdut.ramp) v(ntrip)
.control
set num_threads=1

* static trip point, sweeping the held ramp of the noise copy
dc VNHOLD 0 2 1m
let half = v(vdd)[0]/2
meas dc vtrip_v when v(ntrip)=$&half cross=1
set vtrip_run = $&vtrip_v
destroy all

* ramp time and slope where one trigger of the whole macro crosses the trip point
tran 5p 15n
let half = v(vdd)[0]/2
meas tran t_start when v(trig)=$&half rise=1
meas tran t_cross when v(xdut.ramp)=$vtrip_run fall=1
let ramp_slope = deriv(v(xdut.ramp))
meas tran slope_v_per_s find ramp_slope at=t_cross
let t_ramp = t_cross - t_start
let f_low = 1/(2*pi*pi*t_ramp)
let slope_v_per_ns = abs(slope_v_per_s)*1e-9
let t_ramp_ns = t_ramp*1e9
echo "vtrip_v = $vtrip_run"
echo "t_ramp_ns = $&t_ramp_ns"
echo "slope_v_per_ns = $&slope_v_per_ns"
set slope_run = $&slope_v_per_s
set flow_run = $&f_low

* noise of the held ramp over the band that a ramp of t_ramp integrates
alterparam vhold = $vtrip_run
alterparam lhold = 1k
reset
save all
noise v(nramp) VNHOLD dec 20 $flow_run 10g 1
setplot noise2
* every contribution, for the bias resistor's share
set filetype=ascii
write noise2.raw
let sigma_v = onoise_total
let rms_ps = 1e12*sigma_v/abs($slope_run)
let noise_uv = sigma_v*1e6
echo "noise_uv = $&noise_uv"
echo "rms_ps = $&rms_ps"
.endc
.end
