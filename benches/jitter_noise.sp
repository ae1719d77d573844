* jitter noise: noise copy of the mirror and ramp node, RAMP held at V_trip
* The jitter is an estimate from .noise, because ngspice has no periodic noise
* analysis and its devices are silent in transient. The held ramp's noise spectrum,
* integrated from 1/(2 pi^2 T_ramp) upward and over the whole spectrum with the ramp's
* window 4 sin^2(pi f T_ramp), is divided by the ramp slope at the trip point that
* benches/jitter.sp measures on the whole macro.
.param code=16
.param vhold=0.9
.func trimbit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

* KLU breaks .noise
.options sparse

* supply and static pins through 10k, as in the fixture
VDD vdd 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 10k
VTRIM4 trim4_src 0 {vdd*trimbit(code,4)}
VTRIM3 trim3_src 0 {vdd*trimbit(code,3)}
VTRIM2 trim2_src 0 {vdd*trimbit(code,2)}
VTRIM1 trim1_src 0 {vdd*trimbit(code,1)}
VTRIM0 trim0_src 0 {vdd*trimbit(code,0)}
RTRIM4 trim4_src trim4 10k
RTRIM3 trim3_src trim3 10k
RTRIM2 trim2_src trim2 10k
RTRIM1 trim1_src trim1 10k
RTRIM0 trim0_src trim0 10k

* reference
INREF 0 niref 10u
RNREF niref 0 5meg
CNREF niref 0 0.5p

* mirror and ramp node with the discharge on
XNMIRROR niref nout en trim4 trim3 trim2 trim1 trim0 vdd 0 mirror_trim
XNRAMP nramp nout npre_b ndis ndis_b vdd 0 ramp_node
VNPRE npre_src 0 {vdd}
RNPRE npre_src npre_b 1k
VNDIS ndis_src 0 {vdd}
RNDIS ndis_src ndis 1k
VNDISB ndisb_src 0 0
RNDISB ndisb_src ndis_b 1k

* trip inverter under its real load, armed
XNTRIP nramp ntrip vdd 0 trip_inverter
XNLOAD vdd vdd ntrip nload_pre_b nload_dis nload_dis_b nload_latched vdd 0 trigger_control

* RAMP held through 1 kH, a short at DC and open above about 12 kHz with the ramp's
* capacitance; the window integral has stopped moving well above that (the bench
* checks the decade above the spectrum's start)
VNHOLD nhold 0 dc {vhold} ac 1
LNHOLD nhold nramp 1k

.save v(ntrip) v(vdd)

* Static trip point of the copy's own trip inverter, held ramp swept. The 20 mV
* sweep only brackets the crossing, and the 1 mV sweep across it resolves it.
* The bench runs this once and then .noise at each code with vhold at V_trip.
.control
dc vnhold 0 2 20m
let half = v(vdd)[0]/2
meas dc vtrip_coarse when v(ntrip)=$&half cross=1
let fine_from = 0.02*floor(vtrip_coarse/0.02) - 1m
let fine_to = fine_from + 22m
set fine_from = $&fine_from
set fine_to = $&fine_to
destroy all
dc vnhold $fine_from $fine_to 1m
let half = v(vdd)[0]/2
meas dc vtrip when v(ntrip)=$&half cross=1
echo "vtrip_v = $&vtrip"
destroy all
.endc
.end
