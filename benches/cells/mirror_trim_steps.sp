* mirror_trim_steps: output current at each of the 32 codes into 0.9 V, the ramp's mean level
VDD vdd 0 {vdd}
VOUT iout 0 0.9
XDUT iref iout en trim4 trim3 trim2 trim1 trim0 vdd 0 mirror_trim

* reference with its source impedance, pins through 10k
IREF 0 iref 10u
RIREF iref 0 5meg
CIREF iref 0 0.5p
VEN en_src 0 {vdd}
REN en_src en 10k
VTRIM4 trim4_src 0 0
VTRIM3 trim3_src 0 0
VTRIM2 trim2_src 0 0
VTRIM1 trim1_src 0 0
VTRIM0 trim0_src 0 0
RTRIM4 trim4_src trim4 10k
RTRIM3 trim3_src trim3 10k
RTRIM2 trim2_src trim2 10k
RTRIM1 trim1_src trim1 10k
RTRIM0 trim0_src trim0 10k
.save i(vout) v(vdd)
.control
set num_threads=1
op
let supply = v(vdd)
* vectors stay with their plot, so carry the supply as a variable
set supply_run = $&supply
destroy all

* the trim pins are static, so each code is one operating point
let step = 0
while step < 32
  let level4 = $supply_run*(floor(step/16) - 2*floor(step/32))
  let level3 = $supply_run*(floor(step/8) - 2*floor(step/16))
  let level2 = $supply_run*(floor(step/4) - 2*floor(step/8))
  let level1 = $supply_run*(floor(step/2) - 2*floor(step/4))
  let level0 = $supply_run*(step - 2*floor(step/2))
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  let current_ua = -i(vout)*1e6
  echo "code_current $&step $&current_ua"
  destroy all
  let step = step + 1
end
.endc
.end
