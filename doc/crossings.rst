Corner crossings
================

The five sign-off corners pair slow transistors with low supply and cold, and fast transistors
with high supply and heat. Before the corners were taken as closed we ran each leaf's own
testbench (``benches/cells``) once at the crossings that the operating range also allows, on the
extracted leaves. The runs are kept as the configuration ``signoff/crossings.toml``, which CI runs
with the others, so the table below is renewed by every sign-off run.

Command: ``signoff run signoff/crossings.toml``

==================  =======  ====  =====  ======  ================================
Corner              Process  VDD   Temp   R and C Meaning
==================  =======  ====  =====  ======  ================================
tt                  tt       1.8   27     nominal reference
slow_cold           ss       1.62  -40    high    slow and cold
fast_hot_low_supply ff       1.62  85     low     fast and hot at low supply
slow_low_rc         ss       1.62  -40    low     passives fast against transistors
fast_high_rc        ff       1.98  85     high    passives slow against transistors
==================  =======  ====  =====  ======  ================================

Figures from that run on the extracted leaves. Every one is met.

=========================================  ===========  =====  =========  ============  ===========  ============
Row (leaf)                                 Limit        tt     slow_cold  fast_hot_low  slow_low_rc  fast_high_rc
=========================================  ===========  =====  =========  ============  ===========  ============
Trip point, % of VDD (trip_inverter)       45 to 60     52.4   51.8       55.8          51.8         52.9
Ramp capacitance, fF (ramp_node)           162 to 229   195.7  207.1      182.0         171.7        219.6
OUT rise 10 to 90 %, ps (pulse_shaper)     250 or less  99.0   143.6      102.5         143.6        83.3
TRIP to DIS, ps (trigger_control)          350 or less  163.3  238.8      183.8         238.8        114.0
Output current at code 16, uA (mirror)     44.8 to 49.5 46.06  45.98      46.14         46.07        46.04
=========================================  ===========  =====  =========  ============  ===========  ============

No leaf stopped working at a crossing, so no circuit was changed for them. The ramp capacitance's
window was 150 to 210 fF while the ramp was an nfet_01v8 gate capacitor alone. With the split ramp
most of it is a MIM capacitor, which follows the kit's capacitor corner and not the transistors',
so slow_low_rc (ss with low C) gave 145.5 fF, below that window, and fast_high_rc 188.6 fF. The
window became 140 to 195 fF, the same plus or minus 17 % around the split ramp's 167 fF at tt.
When the mirror's ramp current rose for the jitter, the capacitance rose with it to 196 fF at tt,
and the window moved with it to 162 to 229 fF, again plus or minus 17 %; the output current's
window moved from 38 to 42 uA to 44.8 to 49.5 uA around the new 46.1 uA at code 16
(``doc/notes/jitter-stretch_fast.rst``). The reach that these windows stand for is held by the trim
rows at every corner and by ``mismatch_trim``. The only leaf with a kit resistor is mirror_trim,
and its output current moves by 0.09 uA between slow_cold and slow_low_rc, because the bias
resistor sets only the cascode's headroom. The trip point rises to 55.8 % of VDD at fast and hot
with a low supply, where the lvt PMOS is strongest against the NMOS. The macro's own rows were not
run at the crossings.
