Jitter stretch row missed at fast
=================================

With the split ramp (MIM and MOSCAP) the fast corner trims at code 8, and the
jitter bench gave 5.51 ps there against the stretch row's 5 ps. Fast combines
the kit's low capacitor corner, which makes the trim pick a low code and so a
low ramp current, with 85 C. The jitter of a ramp integrating a white current
noise S_i for T_ramp is sqrt(S_i T_ramp / 2) / I, so at a fixed delay it falls
only with more current or with less noise per unit of current. At fast 75 % of
the band's noise power was the channel noise of the output units, 19 % the
reference units' noise reaching VB, 2.1 % the bias resistor, 1.6 % the
cascodes, 1.5 % the flicker of all devices and 0.7 % the rest.

The bench now integrates the held ramp's spectrum twice, over the band from
1/(2 pi^2 T_ramp) upward and over the whole spectrum with the ramp's window
4 sin^2(pi f T_ramp), and the row reads the larger. Before the change below
the two gave, on the flat extraction of bd4dd74 at the trimmed code:

========  =====  =====  =====  =====  =====
integral  tt     slow   fast   sf     fs
========  =====  =====  =====  =====  =====
band      4.46   3.31   5.52   4.30   4.43
window    4.47   3.43   5.46   4.29   4.50
========  =====  =====  =====  =====  =====

Sizing trials
-------------

Each trial edited the device lines of that flat extraction and ran the jitter
bench (its own trim at 1.8 V and 27 C, then both integrals at the corner's
supply and temperature) and, where listed, the wake_settle bench. Figures are
the larger integral at the trimmed code, in ps, with wake-up and settle in ns
(limits 5 ps, 200 ns and 200 ns; both times are found on the 20 ns grid of the
50 MHz trigger). Before: 4.47, 3.43 and 5.52 ps, wake-up 165, 165 and 145 ns,
settle 145 ns at tt, slow and fast.

1. Fourteen reference units instead of 16 and 50 base units instead of 48,
   with the MIM at 8.2 um: 18 % more ramp current at the same codes. Jitter
   4.04, 3.15 and 5.02 ps (codes 14, 24, 6), wake-up and settle unchanged.
   Fast still misses, because it now trims at code 6.
2. Output and reference units of W = 0.42 um and L = 4.4 um instead of 0.5 by
   4 um, nothing else changed, so that they run at a higher inversion level
   and a lower g_m/I. Jitter 4.17, 3.19 and 5.13 ps. Misses at fast.
3. Both together, with units of 0.42 by 4.0 um: 3.91, 3.04 and 4.78 ps,
   wake-up 165, 185 and 165 ns, settle 165, 165 and 145 ns.
4. Both together, with units of 0.42 by 4.4 um: 3.76, 2.92 and 4.59 ps. The
   supply step moved the delay by 0.88 % at tt, because the larger MIM took a
   larger share of the ramp capacitance. A unit's g_m/I at fast, read at the
   trip point, fell from 8.3 to 6.8 per volt and its saturation margin from
   0.18 to 0.17 V. Wake-up at slow grew to 185 ns and
   settle to 165 ns, as VB's time constant grew with the lower g_m of the
   reference units.
5. As 4, with the MIM at 7.9 um and the MOSCAP at W = 0.72 um, which keeps
   the MIM's share: supply step 0.68, 0.76, 0.65, 0.67 and 0.52 % at the five
   corners, jitter 3.75, 2.94 and 4.59 ps, wake-up still 185 ns at slow.
6. As 5, with three VB decaps instead of four: jitter 3.79, 2.98, 4.67, 3.70
   and 3.83 ps at the five corners (codes 14, 23, 7, 19 and 9), wake-up 165,
   165 and 145 ns, settle 165, 165 and 145 ns. The capacitor's inversion margin
   at slow was 97 mV against 98 mV before.

Units of L = 8 um were not tried, because the mirror would grow past its own
limit of 2000 um2. More decoupling on VB was not tried either, because VB's
recovery from the charge that trim writes and EN couple in sets wake-up and
settle, which trial 4 already brought to 185 ns.

Fix
---

Trial 6 was drawn: 14 reference and 50 base units of 0.42 by 4.4 um, three
VB decaps, the MIM at 62.4 um2 and the MOSCAP at 0.72 by 3.8 um. The trim's
fit now counts 50 base units.

Result on the drawn macro
-------------------------

The sign-off run of commit 226e07d (extracted macro, the tree of this fix)
gives the larger integral at the trimmed code as 3.79, 2.98, 4.66, 3.65 and
3.83 ps at tt, slow, fast, sf and fs (codes 14, 23, 7, 20 and 9), so the row
is met at every corner, with 0.34 ps to spare at fast. The band integral is
the larger at fast (4.66 against 4.64 ps), the window at the other corners.
Wake-up reads 165, 185, 145, 165 and 165 ns and settle 165, 165, 145, 145 and
165 ns. At slow the trigger 165 ns after EN lies 15.2 ps from the enabled
run against a quarter step of 15.0 ps, so wake-up there falls to the next
point of the 20 ns grid; trial 6 on the extraction before the redraw had it
just inside. The mirror is 41.51 by 47.80 um (1984.2 um2) and the supply
current 98.5 uA at tt against 91.7 uA before.
