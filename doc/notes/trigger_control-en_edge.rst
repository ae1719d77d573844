trigger_control: EN rising during a trigger started a delay
===========================================================

ARM_B was NAND(TRIG, EN), so a rising EN edge while TRIG was already high
looked like a trigger edge. We ran a deck outside the project on the flat
extraction of the drawn macro, in the bench fixture at code 16. TRIG rises
with EN low, EN rises 4 ns later (through its 10 kOhm, 100 ps edge) and TRIG
stays high for 30 ns. OUT rose with no TRIG edge, while the mirror was still
waking, and stayed high until TRIG fell:

======  ====================  ======================
Corner  EN to OUT, 50 % (ns)  TRIG to OUT, 50 % (ns)
======  ====================  ======================
tt      7.77                  11.93
slow    12.29                 16.44
fast    5.96                  10.13
======  ====================  ======================

The same deck found the other two EN cases already clean: EN falling 2.5 ns
into a ramp gave no pulse and no runt, and triggers with EN low gave nothing.

The cause is that nothing in the control remembered whether TRIG had been low
while EN was high. A small NAND latch now does, with ARMED = NAND(TRIG,
ARMED_B) and ARMED_B = NAND(EN, ARMED). TRIG low with EN high sets ARMED, and
EN low clears it. ARM_B becomes NAND3(TRIG, EN, ARMED), so after EN rises
during a trigger ARMED stays low until TRIG falls, and the first delay starts
at the next TRIG rising edge. EN stays in the NAND3, so EN falling during a
ramp stops it in one gate as before. With EN high ARMED holds through every
TRIG edge. With EN low it follows TRIG, which costs about 1 uA at a 50 MHz
trigger (extracted, tt).

We kept EN in the NAND3 on purpose. NAND(TRIG, ARMED) alone would drop the EN
devices from the stack, but with EN low ARMED follows TRIG one gate late, and
every TRIG rise would pull ARM_B low for that gate delay.

TRIG's NMOS stays at ARM_B, and the EN and ARMED devices below it are on
whenever the macro is armed, so the stack rests at VSS. On the schematic with
the estimated wire loads, TRIG rising to ARM_B falling took:

==========================  =========  ===========
Stack under TRIG            tt (ps)    slow (ps)
==========================  =========  ===========
EN W=1 alone (before)       61.8       70.9
EN W=1, ARMED W=1           76.5
EN W=1, ARMED W=2           66.0       79.5
EN W=2, ARMED W=2 (drawn)   60.7       69.4
==========================  =========  ===========

The latch devices are all 0.42 um, since none of them is on the delay path.
In the layout the cell grew from 19.52 to 20.29 um (284.1 um2). Gates with only
a supply contact or a series node between them now sit 0.5 um apart, the left
NOR stacks are mirrored so that they share a VSS contact with the DIS_EARLY
strip, and the 3 um LATCHED PMOS is one finger grown up into the free space
under the n-tap. TRIP to DIS in the cell's own bench is 163 ps at tt, 239 ps at
slow and 114 ps at fast (164, 238 and 117 ps before).

The same deck on the new extraction:

======  ===============  ================  ==============  ===========
Corner  EN rise in a     Next trigger,     EN falls in a   Triggers
        trigger          TRIG to OUT (ns)  ramp            with EN low
======  ===============  ================  ==============  ===========
tt      no pulse         4.870 (4.869)     no pulse        none
slow    no pulse         5.274 (5.270)     no pulse        none
fast    no pulse         4.831 (4.830)     no pulse        none
======  ===============  ================  ==============  ===========

The delays in parentheses are those of the old macro in the same deck. OUT
stayed below 0.5 mV in every case without a pulse. At tt the untrimmed delay
bench gives 4.870 ns against 4.869 ns, and the 50 MHz supply current is
98.7 uA against 98.5 uA.
