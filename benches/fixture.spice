* Bench fixture around delay_generator. The deck sets code and drives trig_src.

* EN rises at en_at and TRIM steps from code_from to code at write_at; the defaults hold both static
.param en_at=0 write_at=1 code_from=code
.func trimbit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

* EN drops again from en_fall to en_rise and from en_fall2 to en_rise2; the defaults lie past every run
.param en_fall=1 en_rise=2 en_fall2=3 en_rise2=4

* VDD steps by droop and the macro's VSS by ground at droop_at, with 100 ps edges; the defaults hold both
.param droop=0 ground=0 droop_at=1

* supply and reference
VDD vdd 0 pwl(0 {vdd} {droop_at} {vdd} {droop_at+100p} {vdd+droop})
VSS vss 0 pwl(0 0 {droop_at} 0 {droop_at+100p} {ground})
IREF 0 iref 10u
RIREF iref 0 5meg
CIREF iref 0 0.5p

* static pins through 10k
VEN en_src 0 pwl(0 {vdd*(en_at<=0)} {en_at+1p} {vdd*(en_at<=0)} {en_at+101p} {vdd}
+ {en_fall} {vdd} {en_fall+100p} 0 {en_rise} 0 {en_rise+100p} {vdd}
+ {en_fall2} {vdd} {en_fall2+100p} 0 {en_rise2} 0 {en_rise2+100p} {vdd})
REN en_src en 10k
VTRIM4 trim4_src 0 pwl(0 {vdd*trimbit(code_from,4)} {write_at} {vdd*trimbit(code_from,4)} {write_at+100p} {vdd*trimbit(code,4)})
VTRIM3 trim3_src 0 pwl(0 {vdd*trimbit(code_from,3)} {write_at} {vdd*trimbit(code_from,3)} {write_at+100p} {vdd*trimbit(code,3)})
VTRIM2 trim2_src 0 pwl(0 {vdd*trimbit(code_from,2)} {write_at} {vdd*trimbit(code_from,2)} {write_at+100p} {vdd*trimbit(code,2)})
VTRIM1 trim1_src 0 pwl(0 {vdd*trimbit(code_from,1)} {write_at} {vdd*trimbit(code_from,1)} {write_at+100p} {vdd*trimbit(code,1)})
VTRIM0 trim0_src 0 pwl(0 {vdd*trimbit(code_from,0)} {write_at} {vdd*trimbit(code_from,0)} {write_at+100p} {vdd*trimbit(code,0)})
RTRIM4 trim4_src trim4 10k
RTRIM3 trim3_src trim3 10k
RTRIM2 trim2_src trim2 10k
RTRIM1 trim1_src trim1 10k
RTRIM0 trim0_src trim0 10k

* trigger through the clock buffer's 1k, column bus load
RTRIG trig_src trig 1k
COUT out 0 200f

XDUT trig en trim4 trim3 trim2 trim1 trim0 iref out vdd vss delay_generator
