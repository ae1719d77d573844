trim_bench: extracted leaves under the plain top
================================================

The trim bench writes its own decks and includes ``spice/delay_generator.spice``, the plain top.
It listed only the five leaves, so signoff gave it their extractions and the decks simulated them
under the plain top, without the drawn top-level wiring. The deck benches, whose include signoff
replaces, simulated the macro's flat extraction. At tt the two differed by 0.7 % at codes 8 and 24
(5.850 against 5.893 ns at code 8).

The trim bench now lists delay_generator as well. When signoff's netlist holds the macro, the
bench drops the include of the plain top, so every trimmed row runs on the flat extraction with
its top-level wiring, and every schematic run of it simulates the copy of the top with the
estimated wire loads. The trimmed code at tt stayed at 20 (5.012 ns). slow, fast and fs now trim
one code higher (24, 18 and 15), and the schematic's codes moved from 12, 14, 10, 17 and 8 to 14,
17, 12, 19 and 9.
