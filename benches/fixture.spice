* Bench fixture around delay_generator. The deck sets code and drives trig_src.

* supply and reference
VDD vdd 0 {vdd}
IREF 0 iref 10u
RIREF iref 0 5meg
CIREF iref 0 0.5p

* static pins through 10k
VEN en_src 0 {vdd}
REN en_src en 10k
VTRIM4 trim4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
VTRIM3 trim3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
VTRIM2 trim2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
VTRIM1 trim1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTRIM0 trim0_src 0 {vdd*(code-2*floor(code/2))}
RTRIM4 trim4_src trim4 10k
RTRIM3 trim3_src trim3 10k
RTRIM2 trim2_src trim2 10k
RTRIM1 trim1_src trim1 10k
RTRIM0 trim0_src trim0 10k

* trigger through the clock buffer's 1k, column bus load
RTRIG trig_src trig 1k
COUT out 0 200f

XDUT trig en trim4 trim3 trim2 trim1 trim0 iref out vdd 0 delay_generator
