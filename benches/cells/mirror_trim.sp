* mirror_trim: output current at code 16 into 0.9 V, the ramp's mean level
VDD vdd 0 {vdd}
VOUT iout 0 0.9
XDUT iref iout en trim4 trim3 trim2 trim1 trim0 vdd 0 mirror_trim

* reference with its source impedance, pins through 10k at code 16
IREF 0 iref 10u
RIREF iref 0 5meg
CIREF iref 0 0.5p
VEN en_src 0 {vdd}
REN en_src en 10k
VTRIM4 trim4_src 0 {vdd}
RTRIM4 trim4_src trim4 10k
RTRIM3 trim3 0 10k
RTRIM2 trim2 0 10k
RTRIM1 trim1 0 10k
RTRIM0 trim0 0 10k
.save i(vout)
.control
set num_threads=1
op
let iout_ua = -i(vout)*1e6
echo "iout_ua = $&iout_ua"
.endc
.end
