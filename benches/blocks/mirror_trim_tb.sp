mirror_trim testbench: output current, compliance, bias lines, supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlist/mirror_trim.spice
.param vdd=1.8
.temp 27

* Trapezoidal integration leaves a false microsecond tail in I(IOUT) after a TRIM write.
.options method=gear

Xdut iref iout en trim4 trim3 trim2 trim1 trim0 vdd 0 mirror_trim

* supply and output
Vdd vdd 0 {vdd}
Vout iout 0 0.9

* reference current with its source impedance
Iref 0 iref 10u
Rref iref 0 5meg
Cref iref 0 0.5p

* static pins through 10k, with a TRIM write 15 -> 16 at 100 ns for the transient
Ven en_tie 0 {vdd}
Ren en_tie en 10k
Vtrim4 trim4_tie 0 dc 0 pwl(0 0 100n 0 100.1n {vdd})
Vtrim3 trim3_tie 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Vtrim2 trim2_tie 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Vtrim1 trim1_tie 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Vtrim0 trim0_tie 0 dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Rtrim4 trim4_tie trim4 10k
Rtrim3 trim3_tie trim3 10k
Rtrim2 trim2_tie trim2 10k
Rtrim1 trim1_tie trim1 10k
Rtrim0 trim0_tie trim0 10k

.control
set num_threads=1
save i(vout) i(vdd) v(vdd) v(iref) v(xdut.vb) v(iout) v(xdut.mid_base0)
save @m.xdut.xmmirror_base0.msky130_fd_pr__nfet_01v8[vdsat]
set unit = "_ua"

op
let supply = v(vdd)
set supply = "$&supply"

* output current at codes 0, 16 and 31
foreach code 0 16 31
  let bits = $code
  let bit = 0
  while bit < 5
    let level = $supply * (floor(bits / 2) * 2 ne bits)
    let bits = floor(bits / 2)
    set level = "$&level"
    set source = "vtrim$&bit"
    alter $source dc = $level
    let bit = bit + 1
  end
  op
  let current = -i(vout) * 1e6
  set iout$code = "$&current"
  echo iout_code$code$unit = $&current
end
let ratio = $iout31 / $iout0
echo "ratio_31_0 = $&ratio"

* bias lines and supply current, EN high, code 31
op
let vc = v(iref)
let vb = v(xdut.vb)
let idd = -i(vdd) * 1e9
let margin = v(xdut.mid_base0) - @m.xdut.xmmirror_base0.msky130_fd_pr__nfet_01v8[vdsat]
echo "vc_v = $&vc"
echo "vb_v = $&vb"
echo "idd_en_high_na = $&idd"
echo "mirror_vds_over_vdsat_v = $&margin"

* compliance and output resistance at code 31
dc vout 0.2 $supply 0.005
meas dc current_0v9 find i(vout) at=0.9
let current_vdd = i(vout)[length(i(vout)) - 1]
let target = 0.99 * current_0v9
meas dc compliance_v find v(iout) when i(vout) = $&target cross=last
let increase = (current_vdd / current_0v9 - 1) * 100
echo "compliance_v = $&compliance_v"
echo "iout_rise_0v9_to_vdd_pct = $&increase"

* EN low
alter ven dc = 0
op
let vc = v(iref)
let vb = v(xdut.vb)
let idd = -i(vdd) * 1e9
let current = -i(vout) * 1e9
echo "vc_en_low_v = $&vc"
echo "vb_en_low_v = $&vb"
echo "idd_en_low_na = $&idd"
echo "iout_en_low_na = $&current"
alter ven dc = $supply

* settle after the TRIM write, which starts from the PWL values at 0 s
tran 0.1n 600n
let current = -i(vout)
let final = current[length(current) - 1] * 1e6
let step = ($iout16 - $iout0) / 16
let error = abs(current * 1e6 - $iout16) / step
meas tran settle_end when error = 0.25 cross=last
let settle = (settle_end - 100.1e-9) * 1e9
echo "iout_600ns_ua = $&final"
echo "settle_quarter_step_ns = $&settle"
.endc

.end
