# dingle-ramp delay generator datasheet

dingle-ramp is a trimmed delay generator, a hard macro on SKY130 for the column ADCs of an image
sensor. Its output pulse rises 5.0 ns after the trigger edge, after one production trim, and the
trimmed delay holds from 1.62 to 1.98 V and from -40 to 85 C into the 200 fF column bus.

A cascoded NMOS mirror sinks I(code) = (50 + code) x 0.714 uA from the precharged ramp node, about
196 fF at tt, of which a MIM capacitor to VDD carries 131 fF and an nfet_01v8 gate capacitor to VSS
and the trip inverter's gates the rest. The ramp falls at a constant slope until the trip
inverter switches near VDD/2, a stop latch ends the discharge, and a two-stage shaper drives OUT.
The delay reads

    t_d(code) = t_start + (Q_ramp + Q_iout) / I(code) + t_lag(slope) + t_latch + t_shaper

and the 5-bit code TRIM sets I(code). The macro has no feedback amplifier and no self-biased block.
The mirror's reference leg is biased from the IREF pin and every other node is driven, so there is
no loop whose stability needs a margin and no second operating point that a start-up circuit has
to leave.

## Sources of the figures

Every figure below names the run that made it and the netlist it ran on:

- **extracted**: `signoff run signoff/delay_generator.toml`, on the flat extraction of the drawn
  macro (capacitance only), at the five corners tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R
  and C), fast (ff, 1.98 V, 85 C, low R and C), sf and fs (1.8 V, 27 C);
- **model**: the `model` bench of the same run, whose block benches run on the extracted leaves
  with the macro's top-level wiring;
- **model, mismatch**: `make model-mismatch`, 200 block mismatch samples and 10,000 draws at slow;
- **logic**: the `logic_bench`, `logic_reset` and `flow` benches of the same run.

The plot and the logic bench's delay tables were drawn with `make datasheet tables` from a whole
`signoff run signoff/delay_generator.toml` of commit 162830b, which has this tree's circuits and
layout and every bench but `en_edges`. The mismatch model's lines come from `make model-mismatch`
on the same commit, and the `en_edges` lines from `signoff sim` of that bench at each corner on
commit 6a16420, whose fixture adds EN edges with defaults that leave every other bench's sources as
they were. Every table figure marked extracted, model or logic is from the sign-off run of this
tree's `.ci/run`, and the other figures printed by the same benches from that run's logs.

The whole of CI (`.ci/run` from a fresh clone, every configuration with its planted faults) took
13.6 minutes and 89.8 CPU minutes (user plus system) at commit 5d32eb7 on a machine of the `chip`
kind with 8 cores, where the rows of `delay_generator.toml` took 714 s of wall time. The history of
CI times and the choice of the benches' steps are in `doc/step_check.rst`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; VSS is the only substrate tie |
| TRIG | input | rising edge starts the delay if EN was high while TRIG was last low; high at least 8 ns, low at least 1 ns; a longer high gives one pulse |
| IREF | input | 10 uA sunk from the chip's reference, whose source is 5 MOhm with 0.5 pF; the pin sits near 1.1 to 1.2 V |
| EN | input | high enables; low stops the output branches and holds OUT low; EN rising while TRIG is high starts no delay |
| TRIM4..TRIM0 | input | static binary trim code, 16 at mid range |
| OUT | output | sampling pulse into 200 fF; rises 5.0 ns after TRIG, falls after TRIG falls |

TRIG must stay high for at least 8 ns. A trigger shorter than the delay ends the ramp before the
trip, and with a low phase of only 1 ns after it RAMP is not back at VDD, so the next delay comes 1
to 10 % early.

TRIG and OUT are on met4 at the bottom edge, EN, TRIM4..TRIM0 and IREF on met4 at the top edge,
VSS on met1 and VDD on met2 in the strip at the left edge. `make layout` writes the GDS, the LEF
abstract and a behavioural Verilog view (`views/delay_generator.v`, delays from the model's typical
table, without the 200 ns settling and without the arming latch, so an EN low pulse inside a delay
still gives OUT in the view where the macro gives none) into `build/layout`. With TRIG rising at
25 ns and EN low from 27 to 29 ns at code 16, the view drives OUT high at 29.84 ns in Icarus, and
the flat extraction gives no pulse at any of the five corners (OUT stays under 0.4 mV, in a transient
of the delay deck at commit f7a3c45 with the fixture's en_fall and en_rise at 27 and 29 ns).

## Operating range

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| IREF | | 10 | | uA |
| IREF source | | 5 MOhm with 0.5 pF | | |
| OUT load | | 200 | | fF |
| Trigger rate | | | 50 | MHz |
| Wait after EN rises or a TRIM write | 200 | | | ns |

The 200 ns waits and the production trim hold with this source. With 2 pF on the IREF line the
wake-up and the settle after a write were seen to take longer than 200 ns, and the trim at fast
was seen to pick one code too high. When EN rises or a TRIM bit changes, the line switches draw
charge from VC, which is the IREF pin, and the source's capacitance adds to VC's own, so VC
recovers more slowly. The `wake_settle` bench with the fixture's CIREF at 2 pF gave a wake-up of
325, 345 and 305 ns and a settle of 245, 265 and 245 ns at tt, slow and fast. The production trim
at fast, 1.8 V and 27 C, was run as one transient from code 16, with each probe 205 ns after its
write (8, then 24). With 2 pF the delay at code 8 read 63 ps above its settled value and the fit
picked code 8, whose delay is 4.908 ns. With 0.5 pF it read 11 ps above and the fit picked code 7
(4.983 ns), as the trim bench does on settled delays.

The 200 ns wait does not cover power-up. Triggers in the first 420 ns after VDD and IREF come up
were seen to give no pulse or a late one, because the 10 uA must first charge the IREF pin and the
reference's own nodes. With VDD, IREF, EN and TRIM (code 16) ramped up together in 5 ns and the
fixture's source, every corner behaved alike. Triggers up to 140 ns after the ramp gave no pulse,
150 ns after the ramp the pin was still 0.16 to 0.23 V under its final level, the trigger at
260 ns came 0.28 to 0.35 ns late, and the delay came within 9.5 ps (a quarter of the smallest code
step) of its final value only from the trigger 420 ns after the ramp (440 ns at fs). The figures of
the last two paragraphs are extracted, from transients of the flat extraction at commit f7a3c45
that were run outside the project's benches, and no row of the sign-off checks them.

## Area

| Cell | Size (um) | Area (um2) |
|---|---|---|
| mirror_trim | 41.51 x 47.80 | 1984.2 |
| ramp_node | 9.84 x 14.00 | 137.8 |
| trip_inverter | 3.60 x 14.00 | 50.4 |
| trigger_control | 20.29 x 14.00 | 284.1 |
| pulse_shaper | 6.00 x 14.00 | 84.0 |
| delay_generator (macro) | 50.51 x 65.30 | 3298 |

From the lvs check of each cell's own configuration (`signoff/CELL.toml`) on the drawn layout.

![Delay against code](figures/delay_vs_code.png)

## Delay against code

The plot shows the code sweep (dots, extracted) and the model (lines) at each corner's own supply
and temperature. A square marks the code that the production trim chose there in the model bench,
and the grey band is 4.9 to 5.1 ns. It is drawn by `doc/figures/datasheet_plots.py` (`make
datasheet`).

| Figure | tt | slow | fast | sf | fs | Netlist |
|---|---|---|---|---|---|---|
| Delay at code 16, untrimmed (ns) | 4.87 | | | | | extracted |
| Model delay at the trimmed code (ns) | 4.97 | 4.96 | 5.00 | 4.96 | 4.95 | model |
| Transistors at that code (ns) | 4.99 | 4.99 | 5.03 | 4.98 | 4.99 | extracted |
| Model error (%) | 0.53 | 0.73 | 0.62 | 0.48 | 0.78 | model against extracted |
| Model error without Q_iout (%) | -4.6 | -1.8 | -8.3 | -6.4 | -2.9 | model against extracted |
| Smallest code step (ps) | 41.6 | 40.4 | 43.2 | 45.2 | 38.2 | extracted |
| Largest step over the mean step | 1.59 | 1.58 | 1.59 | 1.59 | 1.58 | extracted |
| Largest step as a share of the delay (%) | 1.73 | 1.58 | 1.81 | 1.75 | 1.71 | extracted |

The model's rows are at each corner's own supply and temperature, at the code that the production
trim chose on the transistors there (14, 21, 13, 20 and 9). The model's parts at tt, code 14, are
t_start 411 ps, Q_ramp 143.9 fC and Q_iout 9.0 fC over I = 44.7 uA (3422 ps), t_lag 787 ps,
t_latch 236 ps and t_shaper 112 ps. The model reads low by 0.5 to 0.8 % at every corner. Its
capacitance bench holds VDD as an AC ground, so Q_ramp takes in the MIM.

## Trim

The trim runs at 1.8 V and 27 C. Its code is then kept over the whole supply and temperature
range.

| Figure | tt | slow | fast | sf | fs | Limit |
|---|---|---|---|---|---|---|
| Code chosen | 14 | 23 | 7 | 20 | 9 | |
| Delay at that code, 1.8 V, 27 C (ns) | 4.99 | 5.01 | 4.98 | 4.98 | 4.99 | 4.9 to 5.1 |
| Same code over 1.62 to 1.98 V and -40 to 85 C (ns) | 4.55 to 5.47 | 4.65 to 5.43 | 4.48 to 5.51 | 4.57 to 5.42 | 4.55 to 5.50 | 4.1 to 5.9 |

All figures are extracted, from the trim bench of the sign-off run. The MIM follows the kit's
capacitor corner (about 11 % high at slow and low at fast) while the gate capacitor does not, so
the codes spread wider than the transistors alone would set them, from 7 at fast to 23 at slow.

## Mismatch

| Figure | Value | Source |
|---|---|---|
| 50 samples at slow, each trimmed there (ns) | 4.976 to 5.030 | extracted, sign-off run |
| Codes chosen for those samples | 19 to 23 | extracted, sign-off run |
| Block spread, I(16) and V_trip (1 sigma) | 0.81 % and 3.3 mV | extracted leaves, 200 samples |
| Untrimmed delay spread at code 16 (1 sigma) | 31 ps | model, mismatch |
| 10,000 draws, each trimmed (ns) | 4.961 to 5.042, mean 5.001, sigma 16 ps | model, mismatch |
| Codes chosen for those draws | 18 to 22 | model, mismatch |
| Draws outside 4.85 to 5.15 ns | 0 | model, mismatch |

The mismatch model fits a normal distribution to the trip point and to the base and bit currents of
the 200 block samples, moves the model's slow delay table by each draw, and runs the production
trim on it. It leaves out the change of the trip lag with slope. Its codes sit about one lower than
the transistors' because the model reads 0.7 % low at slow. The wider trip inverter of the split
ramp took the trip point's spread from 4.5 to 3.3 mV. The block samples draw their mismatch in netlist order, and
trigger_control, the trip inverter's load, stands ahead of the mirror, so its ten new devices
moved every later draw of the same seeds: I(16)'s spread went from 0.88 to 0.81 % with no change
to the mirror.

## Supply current, jitter and timing

| Figure | tt | slow | fast | sf | fs | Netlist |
|---|---|---|---|---|---|---|
| Supply current, 50 MHz trigger (uA) | 98.7 | | | | | extracted |
| Delay spread over a 50 MHz train (ps) | 1.1 | | | | | extracted |
| Code of the trim at 1.8 V, 27 C | 14 | 23 | 7 | 20 | 9 | extracted |
| RMS jitter at that code, the larger integral, jitter bench (ps) | 3.79 | 2.98 | 4.67 | 3.65 | 3.83 | extracted |
| The same by the band from 1/(2 pi^2 T_ramp) (ps) | 3.76 | 2.86 | 4.67 | 3.64 | 3.75 | extracted |
| The same by the ramp's window over the whole spectrum (ps) | 3.79 | 2.98 | 4.65 | 3.65 | 3.83 | extracted |
| RMS jitter at code 16, the larger integral, jitter bench (ps) | 3.69 | 3.27 | 4.05 | 3.87 | 3.43 | extracted |
| RMS jitter at the model bench's trimmed code (ps) | 3.61 | 2.95 | 4.00 | 3.53 | 3.66 | model |
| Wake-up after EN rises (ns) | 165 | 185 | 145 | 165 | 165 | extracted |
| Settle after a TRIM write (ns) | 165 | 165 | 145 | 145 | 165 | extracted |
| Shortest TRIG low time (ns) | 1.0 | 1.0 | 0.5 | 1.0 | 1.0 | extracted |
| Output swing into 200 fF (% of VDD) | 100.0 | 100.0 | 99.99 | 100.0 | 100.0 | extracted |

Every jitter figure is an estimate from .noise, because ngspice has no periodic noise analysis and
its devices are silent in transient. The jitter bench first runs the production trim at 1.8 V and
27 C, since that code is the one the macro runs at, and then estimates at that code and at code 16,
at the corner's own supply and temperature. It holds RAMP at the trip point and takes its noise
spectrum from 100 Hz to 10 GHz. The band figure integrates it from 1/(2 pi^2 T_ramp) upward. The
window figure integrates all of it weighted by 4 sin^2(pi f T_ramp), the window of a ramp of
length T_ramp, and so keeps noise that lies below the band. Each is divided by the slope at the
trip point, and the stretch row reads the larger, which is the window at every corner but fast.
Starting the window a decade higher moves it by less than 0.00002 %. The stretch goal of 5 ps is
met at every corner, with 0.33 ps to spare at fast.

The noise power at the trimmed code splits by device group as follows (extracted, band / window,
in %). The groups add up to the total.

| Group | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| Output units, channel noise | 74.3 / 72.1 | 71.5 / 67.0 | 74.6 / 74.0 | 72.7 / 71.5 | 75.6 / 71.7 |
| Reference units, through VB | 18.7 / 17.4 | 20.4 / 19.2 | 19.1 / 17.3 | 20.5 / 18.6 | 16.9 / 16.6 |
| Cascodes | 1.7 / 3.3 | 1.5 / 2.8 | 1.6 / 3.1 | 1.6 / 3.3 | 1.6 / 3.2 |
| Bias resistor | 2.4 / 1.3 | 2.4 / 1.2 | 2.5 / 1.3 | 2.6 / 1.4 | 2.3 / 1.2 |
| Flicker, every device | 2.0 / 4.1 | 2.7 / 7.0 | 1.6 / 3.0 | 2.0 / 4.1 | 1.9 / 4.4 |
| Rest | 0.9 / 1.7 | 1.5 / 2.7 | 0.7 / 1.3 | 0.6 / 1.1 | 1.6 / 3.0 |

The model's figure is at the code that the model bench's own trim chose at the corner's own supply
and temperature (14, 21, 13, 20 and 9), so at fast its code carries more current than the jitter
bench's code 7. The model integrates the mirror's output current noise over the ramp time and
adds the precharge's kT/C, sigma_t = sqrt(sigma_Q^2 / I^2 + (kT/C) / slope^2), and so leaves out
the trip inverter's own noise. Wake-up, settle and the shortest low time are found on a grid
(triggers every 20 ns, low phases of 3, 2, 1 and 0.5 ns). Wake-up at slow reads 185 ns because the
trigger at 165 ns lies 15.2 ps from the enabled run, just outside the quarter step of 15.0 ps.

## Supply and ground steps

RAMP hangs mostly on the MIM capacitor to VDD, so a step of VDD during the ramp moves it with the
supply, as the trip point and the gates after it move. The droop bench triggers once cleanly and
then again with a 50 mV step of VDD, or of the macro's VSS, from the middle of the ramp through the
trip (100 ps edge), at code 16, and prints the change of the delay.

| Step of 50 mV, delay change (%) | tt | slow | fast | sf | fs | Netlist |
|---|---|---|---|---|---|---|
| VDD down | -0.63 | +0.76 | -0.65 | -0.62 | -0.43 | extracted |
| VDD up | +0.69 | -0.33 | +0.66 | +0.68 | +0.54 | extracted |
| Largest VDD change, row supply_droop (1 or less) | 0.69 | 0.76 | 0.66 | 0.68 | 0.54 | extracted |
| VSS up | -0.02 | +1.31 | 0.00 | -0.21 | +0.39 | extracted |
| VSS down | +0.13 | -0.86 | +0.08 | +0.26 | -0.19 | extracted |
| VDD down, ramp capacitor on VSS only, tree 9535b91 | +2.46 | +4.08 | +2.07 | +2.24 | +2.88 | extracted |
| VSS up, ramp capacitor on VSS only, tree 9535b91 | +3.22 | +4.77 | +2.83 | +2.73 | +3.90 | extracted |

The last two rows are the same bench on the flat extraction of the macro before the split ramp. No
row bounds the VSS step, which still moves the slow delay by more than 1 %. We put that down to the
gates after the trip, which slow down with the smaller supply, while RAMP no longer follows VSS.
The bench does not separate the two parts.

## EN and the trigger's edge

Only a TRIG rising edge with EN high starts a delay. An arming latch in trigger_control is set
while TRIG is low with EN high and cleared by EN low, and the ramp starts only when TRIG rises with
the latch set. EN rising while TRIG is high therefore starts nothing, and the first delay starts at
the next TRIG rising edge. EN falling during a ramp stops it with no output pulse and no runt, and
triggers while EN is low give nothing. The `en_edges` bench runs all of these cases in one
transient at code 16, from an EN-low operating point.

| Figure | tt | slow | fast | sf | fs | Netlist |
|---|---|---|---|---|---|---|
| OUT pulses that no TRIG rising edge with EN high started, row spurious_pulses (0) | 0 | 0 | 0 | 0 | 0 | extracted |
| The same before the arming latch (tree 26cbb44) | 2 | 2 | 2 | 2 | 2 | extracted |
| Enabled TRIG edges that gave no pulse, row missed_pulses (0) | 0 | 0 | 0 | 0 | 0 | extracted |
| Delay of the first trigger 5 ns after EN rises with TRIG low (ns) | 4.37 | 8.70 | 4.29 | 11.08 | 4.11 | extracted |
| Supply current, EN low, TRIG static (uA) | 0.012 | 0.0001 | 2.83 | 0.001 | 0.37 | extracted |
| Supply current, EN low, TRIG at 50 MHz (uA) | 1.08 | 0.94 | 4.03 | 1.06 | 1.44 | extracted |

With EN low the arming latch follows TRIG, which costs about 1 uA at a 50 MHz trigger on top of the
leakage. A trigger inside the wake-up can come late or not at all: 5 ns after EN rises the delay
reads 8.70 ns at slow and 11.08 ns at sf, and at sf a trigger only 10 ns high ends before the ramp
trips. Triggers must come 200 ns or more after EN rises.

The delay is counted from TRIG at 50 %, and a slower TRIG edge adds delay. The `trigger_edge` bench
drives TRIG from a source with a straight 0 to 100 % ramp through the fixture's 1 kOhm (its 10 to
90 % time is 0.8 of the figure given) and measures the delay at code 16, at 1.8 V and 27 C at
every corner. Both tables below are extracted, from that bench in the sign-off run.

| Delay with 100 ps edges (ns) | 4.868 | 5.442 | 4.394 | 5.234 | 4.550 |
| Change with 200 ps edges (%) | +0.43 | +0.41 | +0.44 | +0.37 | +0.50 |
| Change with 300 ps edges (%) | +0.86 | +0.82 | +0.87 | +0.72 | +1.00 |
| Change with 500 ps edges (%) | +1.62 | +1.61 | +1.57 | +1.32 | +1.93 |
| Change with 700 ps edges (%) | +2.24 | +2.28 | +2.10 | +1.77 | +2.75 |
| Change with 1000 ps edges (%) | +2.98 | +3.12 | +2.72 | +2.26 | +3.77 |

The production trim takes this term out when the tester drives TRIG with the same edge as the
chip does. What it then leaves is the change of the term with supply and temperature. The term
that 300 ps edges add against 100 ps edges, in ps, at code 16:

| Supply, temperature | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| 1.62 V, -40 C | 49.2 | 52.1 | 45.7 | 44.9 | 53.0 |
| 1.62 V, 27 C | 47.0 | 49.7 | 43.8 | 43.0 | 50.6 |
| 1.62 V, 85 C | 45.2 | 47.6 | 42.6 | 41.4 | 48.8 |
| 1.8 V, -40 C | 43.5 | 46.7 | 39.1 | 39.3 | 47.3 |
| 1.8 V, 27 C | 41.8 | 44.6 | 38.0 | 37.9 | 45.4 |
| 1.8 V, 85 C | 40.4 | 43.0 | 37.4 | 36.8 | 43.9 |
| 1.98 V, -40 C | 37.7 | 41.6 | 32.8 | 33.7 | 41.7 |
| 1.98 V, 27 C | 36.7 | 40.1 | 32.5 | 33.0 | 40.5 |
| 1.98 V, 85 C | 36.1 | 38.8 | 32.8 | 32.3 | 39.6 |
| Move against 1.8 V, 27 C | -5.7 to +7.4 | -5.8 to +7.5 | -5.5 to +7.7 | -5.5 to +7.0 | -5.8 to +7.6 |

The row `trigger_edge_residual` holds the largest move within 9.5 ps, a quarter of the smallest
code step. The rule for the tester follows from the curve. The delay grows by at most 23 ps for
each 100 ps of slower edge (fs, between 100 and 300 ps), so the tester's TRIG edge must lie within
40 ps of the edge that the chip's clock tree gives the pin, both taken as a source behind 1 kOhm
as above, and the trim then holds within a quarter step. A trim with 100 ps edges and use with 300 ps edges leaves the whole
term, 38 to 45 ps (0.7 to 1.0 %), and 1 ns edges leave 2.3 to 3.8 %.

## Using the trim

A tester trims each macro once. It writes code 8, waits 200 ns, and measures the delay from TRIG
at 50 % to OUT at 50 %. It does the same at code 24, fits t_d = a + b / (50 + code) through the
two delays, and programs the code whose predicted delay is nearest 5.0 ns. The program is
`delaygen/trim.py`, the one program of the product that a tester runs, for example:

```
python3 -m delaygen.trim 5.428 4.427
code = 14
```

### Trimming on chip

The on-chip alternative is the trim search `rtl/trim_search.sv`, clocked by a reference edge that
the tester places 4.945 ns after each TRIG rise, one trigger every 20 ns. A flip-flop samples OUT
at that edge. OUT already high means the delay is short, so the bit under test is cleared. After
start the search decides one bit per trigger, MSB first. Each decision takes the trigger that
begins 215 ns after its TRIM write, so that the delay has settled. After the last decision it waits
ten triggers more, so done rises 220 ns after the last write and 71 reference edges after start,
and the macro is ready to use when done rises. It lands on the highest code whose delay still
reaches the sampling flip-flop after the edge, so it can sit up to one step (57 to 68 ps) above
that threshold, where the Python procedure picks the nearer code. The reference edge is placed
before 5.0 ns because the flop's clock insertion delay less its setup time and the data path from
OUT puts its threshold 11 to 32 ps after the edge at the slow and fast libraries of the routed
search.

The flow maps the sampler to the kit's `sky130_fd_sc_hd__dfrtp_1`, clocked through
`sky130_fd_sc_hd__clkbuf_8`. The `trim_loop` bench runs the whole loop on the drawn macro at each
corner's own supply and temperature: the search's state machine in Icarus inside ngspice, that
flip-flop and clock buffer at transistor level with D straight from OUT, and the tester's TRIG,
reference edge, reset and start through 1 kOhm with 100 ps edges. It measures the third trigger
after done, and runs the Python procedure on the same netlist and condition beside it.

| Trim loop figure | tt | slow | fast | sf | fs | Netlist |
|---|---|---|---|---|---|---|
| Code found by the search | 14 | 21 | 13 | 19 | 9 | extracted |
| Code of the Python procedure | 14 | 21 | 13 | 20 | 9 | extracted |
| Delay of the third trigger after done (ns) | 4.99 | 4.99 | 5.03 | 5.04 | 4.99 | extracted |
| Delay at the Python procedure's code (ns) | 4.99 | 4.99 | 5.03 | 4.98 | 4.99 | extracted |
| Triggers from start to done | 72 | 72 | 72 | 72 | 72 | extracted |

Slow and fast here trim at 1.62 V, -40 C and 1.98 V, 85 C, so their codes differ from those of the
production trim at 1.8 V and 27 C in the Trim section. The search's code, and so the delay it
leaves, is that of the condition at which it runs. The trigger count includes the trigger on whose
reference edge start is taken.

| Logic figure | Value | Run |
|---|---|---|
| Testbench cases, failures | 90, 0 | logic_bench |
| Delay landed over those cases (ns) | 4.957 to 5.041 | logic_bench |
| Code found at zero offset, slow and fast sampler (tt, slow, fast, sf, fs) | 14 13, 21 20, 13 13, 20 19, 8 8 | logic_bench |
| Python procedure's code on the same tables | 13, 20, 13, 19, 8 | model tables |
| Unknown outputs after reset | 0 of 504 checks | logic_reset |
| Route violations | 0 | flow |
| Worst setup and hold slack, slow and fast, 5 % derate (ns) | 13.78 and 0.299 | flow |
| Die, core utilisation | 50.0 x 50.0 um, 50 % | flow |

The testbench runs the search against a behavioural model of the macro whose delay against code is
the model's table at each corner (`rtl/tb/delay_tables.csv`), with gain offsets of 0 and ±2 % and
shifts of 0 and ±30 ps, and with the sampler's setup, clock insertion and data delays that the flow
reports for the routed trim search at the slow and fast libraries. A case also fails where done
rises less than 200 ns after the last TRIM write.
