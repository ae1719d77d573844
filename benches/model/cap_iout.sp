* model capacitance: IOUT alone, both steering switches off, at one code
* The model bench fills in the wire loads and the points, in volts.
.param code=16
.func trimbit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
VDD vdd 0 {vdd}
IREF 0 iref 10u
RIREF iref 0 5meg
CIREF iref 0 0.5p
VTRIM4 trim4 0 {vdd*trimbit(code,4)}
VTRIM3 trim3 0 {vdd*trimbit(code,3)}
VTRIM2 trim2 0 {vdd*trimbit(code,2)}
VTRIM1 trim1 0 {vdd*trimbit(code,1)}
VTRIM0 trim0 0 {vdd*trimbit(code,0)}
XMIRROR iref iout vdd trim4 trim3 trim2 trim1 trim0 vdd 0 mirror_trim
XRAMP vdd iout vdd 0 0 vdd 0 ramp_node
VIOUT iout 0 dc 1.1 ac 1

@WIRES@

.control
set num_threads=1
foreach volts @POINTS@
  alter viout dc = $volts
  ac lin 1 100meg 100meg
  let cap = -imag(i(viout))/(2*pi*100e6)
  echo "ciout = $volts $&cap"
end
.endc
.end
