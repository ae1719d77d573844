* model noise: output current noise of the mirror, IOUT held at its level during the ramp
* The 1k sense resistor is noiseless, so the noise on iout is the mirror's alone times 1k.
.param code=16 vout=1.1
.func trimbit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}
.options sparse
VDD vdd 0 {vdd}
IREF 0 iref dc 10u ac 1
RIREF iref 0 5meg
CIREF iref 0 0.5p
VTRIM4 trim4 0 {vdd*trimbit(code,4)}
VTRIM3 trim3 0 {vdd*trimbit(code,3)}
VTRIM2 trim2 0 {vdd*trimbit(code,2)}
VTRIM1 trim1 0 {vdd*trimbit(code,1)}
VTRIM0 trim0 0 {vdd*trimbit(code,0)}
XMIRROR iref iout vdd trim4 trim3 trim2 trim1 trim0 vdd 0 mirror_trim
RSENSE iout sense 1k noisy=0
VSENSE sense 0 {vout}

.control
set num_threads=1
noise v(iout) IREF dec 20 1k 100g
setplot noise1
wrdata noise_spectrum onoise_spectrum
.endc
.end
