* model levels: mirror current and IOUT levels against code, RAMP at the mean and the trip point
* The model bench fills in the wire loads, the codes and the two RAMP levels.
VDD vdd 0 {vdd}

* mirror and ramp node, RAMP forced
IREF 0 iref 10u
RIREF iref 0 5meg
CIREF iref 0 0.5p
XMIRROR iref iout vdd trim4 trim3 trim2 trim1 trim0 vdd 0 mirror_trim
XRAMP ramp iout pre_b dis dis_b vdd 0 ramp_node
VRAMP ramp 0 dc {vdd}
VPRE pre_b 0 {vdd}
VDIS dis 0 0
VDISB dis_b 0 {vdd}
VTRIM4 trim4 0 dc 0
VTRIM3 trim3 0 dc 0
VTRIM2 trim2 0 dc 0
VTRIM1 trim1 0 dc 0
VTRIM0 trim0 0 dc 0

@WIRES@

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

set vtrip = "@VTRIP@"
set vmean = "@VMEAN@"

* dump level, IOUT at the start, current at the mean ramp voltage, IOUT at the trip point
foreach code @CODES@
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

  alter vdis dc = 0
  alter vdisb dc = $supply
  alter vramp dc = $supply
  op
  let volts = v(iout)
  echo "vdump_$code = $&volts"

  alter vdis dc = $supply
  alter vdisb dc = 0
  op
  let volts = v(iout)
  echo "vstart_$code = $&volts"

  alter vramp dc = $vmean
  op
  let current = -i(vramp)
  echo "current_$code = $&current"

  alter vramp dc = $vtrip
  op
  let volts = v(iout)
  echo "vfinal_$code = $&volts"
end

.endc
.end
