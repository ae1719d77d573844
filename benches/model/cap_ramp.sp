* model capacitance: RAMP alone, the ramp node with its steering switch off
* The model bench fills in the wire load and the points, in volts below VDD.
VDD vdd 0 {vdd}
XRAMP ramp ramp_iout vdd 0 vdd vdd 0 ramp_node
VRAMP ramp 0 dc {vdd} ac 1
VRAMPIOUT ramp_iout 0 dc 1.1

@WIRES@

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
foreach below @POINTS@
  let volts = $supply - $below
  set volts = "$&volts"
  alter vramp dc = $volts
  ac lin 1 100meg 100meg
  let cap = -imag(i(vramp))/(2*pi*100e6)
  echo "cramp = $volts $&cap"
end
.endc
.end
