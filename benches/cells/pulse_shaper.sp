* pulse_shaper: OUT rise, 10 to 90 %, into the 200 fF column bus
VDD vdd 0 {vdd}
VIN in_src 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0)
RIN in_src latched 1k
XDUT latched out vdd 0 pulse_shaper
COUT out 0 200f
.save v(out) v(latched) v(vdd)
.control
set num_threads=1
tran 2p 10n
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9
meas tran t_low when v(out)=$&low rise=1
meas tran t_high when v(out)=$&high rise=1
let rise_ps = 1e12*(t_high - t_low)
echo "rise_ps = $&rise_ps"
.endc
.end
