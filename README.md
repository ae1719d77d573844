# dingle-ramp

dingle-ramp is a trimmed delay generator for the column ADCs of a SKY130 image sensor. It places
the sampling pulse 5.0 ns after the trigger edge, after one production trim, from 1.62 to 1.98 V
and from -40 to 85 C, into the 200 fF column bus.

The delay comes from a current-controlled ramp, not from a chain of gates. While TRIG is low the
ramp node RAMP is precharged to VDD. It carries about 196 fF in all at tt: a MIM capacitor of
131 fF to VDD, an nfet_01v8 gate capacitor to VSS, and the trip inverter's gates. When TRIG rises
a cascoded NMOS mirror sinks I(code) = (50 + code) x 0.714 uA from RAMP, so RAMP falls at a
constant slope until the trip inverter switches near VDD/2. The trip sets a stop latch, which
turns the discharge off at once (so the capacitor stays in inversion) and drives OUT high through
the pulse shaper. OUT falls when TRIG falls. The delay is then about C (VDD - V_trip) / I plus a
fixed gate delay of 0.7 to 1.2 ns, and the 5-bit trim code sets I. Once the stop latch is set the
precharge switch turns on again, so RAMP is back at VDD long before TRIG falls and the trip
inverter draws no current while a trigger is held.

Only a TRIG rising edge starts a ramp. A second latch in trigger_control arms the macro while TRIG
is low with EN high and is cleared by EN low, so EN rising while TRIG is already high starts
nothing, and the first delay after EN rises starts at the next TRIG rising edge.

Because most of the ramp capacitance sits between RAMP and VDD, a step of VDD during the ramp
moves RAMP with it, and the delay holds within 0.8 % for a 50 mV step where it moved 2 to 4 % with
the whole capacitance on VSS (`doc/notes/ramp_node-supply_droop.rst`). The static dependence on
supply is that of a capacitor to VSS, because RAMP still falls from VDD to the trip point.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; VSS is the only substrate tie |
| TRIG | input | rising edge starts the delay if EN was high while TRIG was last low; high at least 8 ns, low at least 1 ns (see the recovery row), any longer high gives one pulse; the delay grows with a slower edge (see Trigger edge) |
| IREF | input | 10 uA sunk from the chip's reference, whose source is 5 MOhm with 0.5 pF; the pin sits near 1.1 to 1.2 V |
| EN | input | high enables; low stops the output branches and holds OUT low, the reference stays biased from IREF; EN rising while TRIG is high starts no delay, and the first delay starts at the next TRIG rising edge; wait 200 ns after EN rises. The 200 ns wait does not cover power-up, and triggers in the first 420 ns after VDD and IREF come up were seen to give no pulse or a late one |
| TRIM4..TRIM0 | input | static binary trim code, 16 at mid range; wait 200 ns after a write |
| OUT | output | sampling pulse into the 200 fF column bus; rises 5.0 ns after TRIG, falls after TRIG falls |

The pins are labelled on metal at the edge of the drawn macro: TRIG and OUT on met4 at the bottom
edge, EN, TRIM4..TRIM0 and IREF on met4 at the top edge, VSS on met1 and VDD on met2 in the strip
at the left edge.

Every bench drives IREF from that source (`benches/fixture.spice`), and the 200 ns waits and the
production trim hold with it. The datasheet's Operating range gives what a 2 pF source and
power-up were seen to do, from extracted transients outside the project's benches.

```
        TRIG   EN              TRIM4..0
          |     |                  |
    +-----v-----v-----+   +--------v--------+
    | trigger_control |   |   mirror_trim   |<---- IREF (10 uA in)
    |  (stop latch)   |   +--------+--------+
    +--+----+----+----+            | IOUT
  PRE_B|  DIS| DIS_B|              |
    +--v-----v----v----------------v--+
    |            ramp_node            |  MIM to VDD and MOSCAP on RAMP, dump to VDD
    +----------------+----------------+
                     | RAMP
             +-------v-------+  TRIP   +-----------------+  LATCHED  +--------------+
             | trip_inverter |-------->| trigger_control |---------->| pulse_shaper |--> OUT
             +---------------+         +-----------------+           +--------------+
```

## Results

The figures come from runs at the five corners tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R
and C), fast (ff, 1.98 V, 85 C, low R and C), sf and fs (1.8 V, 27 C). The extracted, model and
logic lines are from the sign-off run of this tree's `.ci/run`. The schematic lines were run on commit
3981b07 and the model's mismatch lines on commit 162830b, which have the same circuits, layout and
benches but for the `en_edges` bench, which the schematic lines do not include. The datasheet (`doc/datasheet.md`) has the same figures by
topic.

- extracted: the whole sign-off run, `signoff run signoff/delay_generator.toml`, on the flat
  extraction of the drawn macro (capacitance only), with the drawn wiring between the leaves;
- model: the `model` bench of the same run, whose block benches simulate the extracted leaves
  with the macro's top-level wiring, and for the mismatch lines `make model-mismatch`;
- logic and flow: the `logic_bench`, `logic_reset` and `flow` benches of the same run;
- schematic: `signoff sim signoff/delay_generator.toml BENCH --schematic` for each bench, on the
  schematic netlists with junction areas and the estimated wire loads of `spice/wire_estimates.spice`.

| Row | Limit | Netlist | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|---|---|
| Untrimmed delay at code 16 (ns) | 4.0 to 6.0, tt only | schematic | 4.43 | | | | |
| | | extracted | 4.87 | | | | |
| Trimmed delay at 1.8 V, 27 C (ns) | 4.9 to 5.1 | schematic | 5.03 | 5.03 | 5.00 | 5.00 | 5.02 |
| | | extracted | 4.99 | 5.01 | 4.98 | 4.98 | 4.99 |
| Code chosen by that trim | | schematic | 7 | 15 | 1 | 12 | 3 |
| | | extracted | 14 | 23 | 7 | 20 | 9 |
| Delay with that code over 1.62 to 1.98 V and -40 to 85 C (ns) | 4.1 to 5.9 | schematic | 4.52 to 5.57 | 4.56 to 5.52 | 4.45 to 5.56 | 4.52 to 5.50 | 4.50 to 5.60 |
| | | extracted | 4.55 to 5.47 | 4.65 to 5.43 | 4.48 to 5.51 | 4.57 to 5.42 | 4.55 to 5.50 |
| 50 mismatch samples, each trimmed at slow (ns) | 4.85 to 5.15 | schematic | | 4.96 to 5.03 | | | |
| | | extracted | | 4.98 to 5.03 | | | |
| | | model, 10,000 draws | | 4.96 to 5.04 | | | |
| Codes chosen for those samples (none at 31) | | schematic | | 10 to 13 | | | |
| | | extracted | | 19 to 23 | | | |
| | | model, 10,000 draws | | 18 to 22 | | | |
| Lowest ramp above the capacitor threshold, codes 0 and 31 (mV) | 0 or more | schematic | 320 | 102 | 516 | 289 | 344 |
| | | extracted | 323 | 95 | 514 | 289 | 348 |
| Smallest code step (ps) | 0 or more | schematic | 39.0 | 38.1 | 40.1 | 42.0 | 36.2 |
| | | extracted | 41.6 | 40.4 | 43.2 | 45.2 | 38.2 |
| Largest step over the mean step | 2 or less | schematic | 1.59 | 1.58 | 1.59 | 1.59 | 1.58 |
| | | extracted | 1.59 | 1.58 | 1.59 | 1.59 | 1.58 |
| Largest step as a share of the delay (%) | 3 or less | schematic | 1.78 | 1.66 | 1.84 | 1.79 | 1.76 |
| | | extracted | 1.73 | 1.58 | 1.81 | 1.75 | 1.71 |
| Supply current, 50 MHz trigger (uA) | 150 or less, tt only | schematic | 93.1 | | | | |
| | | extracted | 98.7 | | | | |
| Delay spread over a 50 MHz train (ps) | 10 or less, tt only | schematic | 0.46 | | | | |
| | | extracted | 1.08 | | | | |
| Triggers without exactly one output pulse | 0 | schematic | 0 | 0 | 0 | 0 | 0 |
| | | extracted | 0 | 0 | 0 | 0 | 0 |
| Output swing into 200 fF (% of VDD) | 90 or more | schematic | 100.0 | 100.0 | 99.98 | 100.0 | 100.0 |
| | | extracted | 100.0 | 100.0 | 99.99 | 100.0 | 100.0 |
| RMS jitter at the code trimmed at 1.8 V, 27 C, the larger of the two integrals, estimate from .noise (ps) | 5 or less, stretch | schematic | 4.42 | 3.38 | **5.12** | 4.24 | 4.46 |
| | | extracted | 3.79 | 2.98 | 4.67 | 3.65 | 3.83 |
| | | extracted, before (bd4dd74) | 4.47 | 3.43 | **5.52** | 4.30 | 4.50 |
| The same by the band from 1/(2 pi^2 T_ramp) (ps) | | schematic | 4.35 | 3.25 | 5.10 | 4.21 | 4.34 |
| | | extracted | 3.76 | 2.86 | 4.67 | 3.64 | 3.75 |
| The same by the ramp's window over the whole spectrum (ps) | | schematic | 4.42 | 3.38 | 5.12 | 4.24 | 4.46 |
| | | extracted | 3.79 | 2.98 | 4.65 | 3.65 | 3.83 |
| Code of that trim | | schematic | 7 | 15 | 1 | 12 | 3 |
| | | extracted | 14 | 23 | 7 | 20 | 9 |
| RMS jitter at code 16, the larger integral (ps) | | schematic | 3.82 | 3.33 | 4.09 | 3.99 | 3.58 |
| | | extracted | 3.69 | 3.27 | 4.05 | 3.87 | 3.43 |
| RMS jitter at the model bench's own trimmed code (ps) | | model | 3.61 | 2.95 | 4.00 | 3.53 | 3.66 |
| Model delay at the transistors' trimmed code, own supply and temperature (ns) | | model | 4.97 | 4.96 | 5.00 | 4.96 | 4.95 |
| | | extracted | 4.99 | 4.99 | 5.03 | 4.98 | 4.99 |
| Model against transistors at that code (%) | 3 or less | model | 0.53 | 0.73 | 0.62 | 0.48 | 0.78 |
| The same without Q_iout (%), for P1 | | model | -4.6 | -1.8 | -8.3 | -6.4 | -2.9 |
| Trim search testbench failures, 90 cases | 0 | logic | 0 | | | | |
| Unknown outputs after reset, 504 checks | 0 | logic | 0 | | | | |
| Route violations of the trim search | 0 | flow | 0 | | | | |
| Worst setup slack, slow and fast, 5 % derate (ns) | 0 or more | flow | 13.78 | | | | |
| Worst hold slack, slow and fast, 5 % derate (ns) | 0 or more | flow | 0.299 | | | | |
| Code found by the trim search closed on the macro, own supply and temperature | | extracted | 14 | 21 | 13 | 19 | 9 |
| Code of the Python procedure, same netlist and condition | | extracted | 14 | 21 | 13 | 20 | 9 |
| Difference of those codes, project row | 1 or less | extracted | 0 | 0 | 0 | 1 | 0 |
| Delay of the third trigger after done, at the code found (ns), project row | 4.9 to 5.1 | extracted | 4.99 | 4.99 | 5.03 | 5.04 | 4.99 |
| Delay at the Python procedure's code (ns) | | extracted | 4.99 | 4.99 | 5.03 | 4.98 | 4.99 |
| Triggers from start to done | | extracted | 72 | 72 | 72 | 72 | 72 |
| Held-phase current above the rest current (uA), project row | 5 or less | schematic | 0.00 | 0.00 | -1.23 | 0.00 | -0.01 |
| | | extracted | 0.00 | 0.00 | -1.25 | 0.00 | -0.01 |
| Shortest TRIG low time, codes 0 and 31 (ns), project row | 1 or less | schematic | 0.5 | 1.0 | 0.5 | 0.5 | 0.5 |
| | | extracted | 1.0 | 1.0 | 0.5 | 1.0 | 1.0 |
| Wake-up after EN rises, code 16 (ns), project row | 200 or less | schematic | 105 | 65 | 125 | 105 | 85 |
| | | extracted | 165 | 185 | 145 | 165 | 165 |
| Settle after a TRIM write, 15 to 16 and 8 to 24 (ns), project row | 200 or less | schematic | 105 | 105 | 85 | 85 | 105 |
| | | extracted | 165 | 165 | 145 | 145 | 165 |
| Bias resistor's share of the ramp noise at the trimmed code (%), project row | 0.1 or more | schematic | 2.38 | 2.40 | 2.36 | 2.60 | 2.15 |
| | | extracted | 2.43 | 2.40 | 2.53 | 2.62 | 2.26 |
| Ramp swing relative to 1.8 V, 27 C (%), project row | 87 to 113 | schematic | **85.5 to 114.4** | **85.7 to 114.2** | **85.3 to 114.6** | **86.4 to 113.6** | **84.4 to 115.4** |
| | | extracted | **85.4 to 114.5** | **85.6 to 114.3** | **85.2 to 114.8** | **86.4 to 113.6** | **84.2 to 115.7** |
| Halt depth below V_trip (mV), project row | 60 or less | schematic | **76** | **103** | **61** | **83** | **72** |
| | | extracted | **83** | **118** | **73** | **91** | **80** |
| Delay change for a 50 mV step of VDD from mid-ramp, either sign, code 16 (%), project row | 1 or less | schematic | 0.98 | 0.23 | 0.89 | 0.95 | 0.86 |
| | | extracted | 0.69 | 0.76 | 0.66 | 0.68 | 0.54 |
| | | extracted, before the split ramp (9535b91) | **2.46** | **4.08** | **2.09** | **2.24** | **2.88** |
| Delay change for a 50 mV step of the macro's VSS, either sign (%) | | schematic | 0.11 | 1.24 | 0.18 | 0.23 | 0.56 |
| | | extracted | 0.13 | 1.31 | 0.08 | 0.26 | 0.39 |
| | | extracted, before the split ramp (9535b91) | 3.22 | 4.77 | 2.83 | 2.73 | 3.90 |
| OUT pulses that no TRIG rising edge with EN high started, EN raised while TRIG is high and lowered during a ramp, project row | 0 | extracted | 0 | 0 | 0 | 0 | 0 |
| | | extracted, before the arming latch (26cbb44) | **2** | **2** | **2** | **2** | **2** |
| TRIG rising edges with EN high around them that gave no pulse, project row | 0 | extracted | 0 | 0 | 0 | 0 | 0 |
| Delay of the first trigger 5 ns after EN rises with TRIG low, code 16 (ns) | | extracted | 4.37 | 8.70 | 4.29 | 11.08 | 4.11 |
| Supply current with EN low, TRIG static / toggling at 50 MHz (uA) | | extracted | 0.012 / 1.08 | 0.0001 / 0.94 | 2.83 / 4.03 | 0.001 / 1.06 | 0.37 / 1.44 |
| | | extracted, before the arming latch (26cbb44) | 0.012 / 0.012 | 0.0001 / 0.0007 | 2.85 / 2.85 | 0.001 / 0.002 | 0.37 / 0.37 |
| Delay change for 300 ps / 500 ps / 1 ns TRIG edges against 100 ps, code 16, 1.8 V, 27 C (%) | | extracted | 0.86 / 1.62 / 2.98 | 0.82 / 1.61 / 3.12 | 0.87 / 1.57 / 2.72 | 0.72 / 1.32 / 2.26 | 1.00 / 1.93 / 3.77 |
| Change of the 300 ps edges' term over 1.62 to 1.98 V and -40 to 85 C against 1.8 V, 27 C (ps), project row on its magnitude | 9.5 or less | extracted | -5.7 to +7.4 | -5.8 to +7.5 | -5.5 to +7.7 | -5.5 to +7.0 | -5.8 to +7.6 |

Figures in bold miss their limit. Every locked binding row is met on the extracted macro at every
corner, the model agrees with it within 0.8 %, the logic rows are met, and so is every project row
but the swing and the halt, which stand in `signoff/pending` for the review's findings R1 and R2,
each after three recorded attempts (`doc/notes/trip_inverter-swing_attempts.rst`,
`doc/notes/trip_inverter-halt_depth.rst`). The stretch jitter row is met on the extracted macro at
every corner, 4.67 ps at fast being the worst. It is judged there, because the schematic, without
the drawn wiring, trims every corner 6 to 8 codes lower, at fast down to code 1, and reads 5.12 ps
there. The line marked bd4dd74 is the same jitter bench run outside CI on the flat extraction of
that commit, the macro before the mirror and ramp were resized for the jitter
(`doc/notes/jitter-stretch_fast.rst`). The recovery, wake-up and settle times are found on a grid:
low phases of 3, 2, 1 and 0.5 ns, and triggers every 20 ns from 5 ns after the event, so a wake-up
of 165 ns means that the ninth trigger after EN is the first that stays within a quarter step. At
slow the trigger 165 ns after EN lies 15.2 ps from the enabled run against a quarter step of
15.0 ps, so wake-up there reads 185 ns.

Extraction lengthens the untrimmed delay by 10 % at tt (4.43 to 4.87 ns), because the drawn
wiring adds capacitance on IOUT (27.1 fF with its coupling, against a budget of about 20 fF), on
TRIP and on the control's nets, and the MIM's plate adds about 6 fF from RAMP to VDD, so every
corner trims 6 to 8 codes higher than on the schematic.

The jitter figure is an estimate from `.noise`, because ngspice has no periodic noise analysis
and its devices are silent in transient. The jitter bench first runs the production trim at 1.8 V
and 27 C on the same netlist, because the macro runs at the code that this trim picks, and then
estimates at that code and at code 16, at the corner's own supply and temperature. The ramp is
held at the static trip point and its noise spectrum is taken from 100 Hz to 10 GHz. The bench
integrates it twice: over the band from 1/(2 pi^2 T_ramp) upward, and over the whole spectrum
weighted by the ramp's own window 4 sin^2(pi f T_ramp), which is what a ramp of length T_ramp
does to a noise current. For a white current both give S_i T_ramp / (2 C^2), but noise moved below
the band drops out of the band figure and stays in the window's. Each is divided by the ramp
slope at the trip point, and the row reads the larger. Starting the window a decade higher moves
it by less than 0.00002 %, and the bench fails if it moves by 0.1 % or more. The noise of the trip
inverter itself is not included. The model's jitter line is also an estimate from `.noise`: the
mirror's output current noise integrated over the ramp time, with the precharge's kT/C added.

The bench splits the noise power at the trimmed code by device group, from the per-device spectra
of the same run. The groups are found by their connection in the mirror's netlist: a unit sits on
VSS under a cascode whose drain is VB (reference) or IOUT (output). Flicker noise of every device
is one group, and the rest holds everything else (the ramp node, the trip inverter and its load,
the pin resistors). The shares below are extracted, band / window, in %, and add up to 100.

| Group | tt | slow | fast | sf | fs |
|---|---|---|---|---|---|
| Output units, channel noise | 74.3 / 72.1 | 71.5 / 67.0 | 74.6 / 74.0 | 72.7 / 71.5 | 75.6 / 71.7 |
| Reference units, through VB | 18.7 / 17.4 | 20.4 / 19.2 | 19.1 / 17.3 | 20.5 / 18.6 | 16.9 / 16.6 |
| Cascodes | 1.7 / 3.3 | 1.5 / 2.8 | 1.6 / 3.1 | 1.6 / 3.3 | 1.6 / 3.2 |
| Bias resistor | 2.4 / 1.3 | 2.4 / 1.2 | 2.5 / 1.3 | 2.6 / 1.4 | 2.3 / 1.2 |
| Flicker, every device | 2.0 / 4.1 | 2.7 / 7.0 | 1.6 / 3.0 | 2.0 / 4.1 | 1.9 / 4.4 |
| Rest | 0.9 / 1.7 | 1.5 / 2.7 | 0.7 / 1.3 | 0.6 / 1.1 | 1.6 / 3.0 |

The output units carry most of the noise, so the mirror has 14 reference units and 50 base units
of 0.42 x 4.4 um. Against 16 and 48 units of 0.5 x 4 um, the ramp current is 18 % higher at the
same code and the units run at a higher inversion level with a lower g_m/I, which took fast from
5.52 to 4.66 ps. The ramp capacitance rose with the current, the supply current by 6.8 uA, and
VB's time constant with the longer units, which is why VB has three decaps instead of four.

## EN and the trigger's edge

A delay starts only from a TRIG rising edge with EN high. trigger_control holds an arming latch,
ARMED = NAND(TRIG, ARMED_B) with ARMED_B = NAND(EN, ARMED), and the gate that starts the ramp is
ARM_B = NAND3(TRIG, EN, ARMED). TRIG low with EN high sets the latch and EN low clears it, so EN
rising while TRIG is high leaves it clear until TRIG falls. With EN high the latch sits set and
does not switch on TRIG's edges. With EN low it follows TRIG, which costs about 1 uA at a 50 MHz
trigger. A latch that holds still with EN low needs EN inverted and a complex gate, two devices
and a net more than the NAND pair, and the cell has 5.9 um2 left of its 290 um2, so we kept the
pair (`doc/notes/trigger_control-en_edge.rst`).

The `en_edges` bench runs one 500 ns transient at code 16 from an EN-low operating point. TRIG first
toggles at 50 MHz with EN low, for the supply current. Then TRIG rises and EN rises 4 ns later, and
plain triggers follow. A held trigger has EN fall 2.5 ns into its ramp and rise again 17.5 ns later
while TRIG is still high. Three triggers come with EN low, and finally EN rises with TRIG low and
four triggers follow. The bench counts OUT pulses (any excursion above 10 % of VDD) that no TRIG
rising edge with EN high started, and enabled edges that gave no pulse. Every figure in this section
is extracted, from the sign-off run (the lines before the latch from the same bench on the macro of
26cbb44). Before the latch, EN's rise during a trigger started a pulse 7.8, 12.3, 6.0, 14.4 and 6.0
ns after EN at tt, slow, fast, sf and fs, and the rise after the cut ramp another. The first trigger
5 ns after EN rises still comes inside the wake-up, so its delay reads 8.70 ns at slow and 11.08 ns
at sf, and with a 10 ns high phase the sf trigger ends before the ramp trips
(`doc/notes/en_edges-wake_trigger.rst`). Inside the wake-up a delay can therefore be late or
missing, not only early, and a trigger must come 200 ns or more after EN rises.

The delay is counted from TRIG at 50 %, and a slower edge adds delay because each gate from TRIG to
ARM_B switches later on a slower input. The `trigger_edge` bench measures the delay at code 16
for source edges of 100 ps to 1 ns (0 to 100 % ramps through the fixture's 1 kOhm) at 1.8 V and
27 C, and the term that 300 ps edges add against 100 ps edges at the nine points of 1.62 to 1.98 V
and -40 to 85 C. The term is 38 to 45 ps at 1.8 V and 27 C and moves by -5.8 to +7.7 ps over the
range. The production trim takes the term out when the tester drives TRIG with the edge that the
chip's clock tree gives, so what it leaves is that move, which the row `trigger_edge_residual`
holds within a quarter of the smallest code step (9.5 ps). An edge that differs between trim and
use shifts the delay by up to 23 ps for each 100 ps of difference (fs, near 100 to 300 ps), so the
tester's edge at the source must match the chip's within 40 ps to keep that shift under a
quarter step. The bench runs at 10 ps, because the delay deck's 30 ps step misread the term by
2.3 ps (`doc/notes/trigger_edge-step.rst`). The datasheet has the curve at every corner.

## Model

`delaygen/model.py` computes t_d(code) = t_start + (Q_ramp + Q_iout) / I(code) + t_lag(slope) +
t_latch + t_shaper. The `model` bench (`benches/model_bench.py`) takes every term from block decks
in `benches/model/` at the corner's own supply and temperature, on the extracted leaves with the
top-level wire loads that the macro's flat extraction adds to them:

| Term | Block deck |
|---|---|
| I(code), IOUT's dump level and its level at the trip | `levels.sp`: mirror_trim and ramp_node, RAMP held at the mean ramp voltage and at V_trip, every code |
| V_trip | `trip_point.sp`: trip_inverter with trigger_control on TRIP |
| Q_ramp, Q_iout | `cap_ramp.sp`, `cap_node.sp`, `cap_iout.sp`: small-signal capacitance of RAMP alone, of the discharging node and of IOUT alone, integrated |
| t_start | `start.sp`: trigger_control driven through the trigger's 1k, loaded by ramp_node and the mirror |
| t_lag, t_latch, t_shaper | `lag.sp`: a current into the ramp capacitor at the currents of codes 0, 16 and 31, with the real trip inverter, control and shaper, fitted against 1/sqrt(slope) |
| jitter | `noise.sp`: the mirror's output current noise |

The bench then trims the drawn macro with the production procedure at the same condition,
evaluates the model at that code, and prints `error_pct`. No term is fitted to the macro's own
delay. `make model-mismatch` runs the mismatch model at slow.

## Trim search logic

`rtl/trim_search.sv` searches TRIM from the MSB down, one decision per trigger, clocked by the
tester's reference edge 4.945 ns after TRIG. The flip-flop that samples OUT is a module of its own,
`rtl/trim_sampler.sv`. After the last decision the search waits ten more triggers before done rises,
so that the last TRIM write has settled by then (`doc/notes/trim_search-done_before_settle.rst`).
`rtl/tb/logic_bench.sv` runs it against a behavioural model of the macro built from the model's delay
tables of every corner, with mismatch offsets and with the sampler delays that the flow reports at
slow and fast, and checks the code found, the final delay and that done comes at least 200 ns after
the last write. `rtl/tb/reset_test.sv` checks that no output is unknown after reset. `flow/run.sh`
takes the design through the stock OpenROAD flow on sky130hd and reports the route violations and
the derated slacks at slow and fast. The out port's hold check is cut in the constraints, because
OUT's edge moves against the clock by design (`doc/notes/trim_search-sampler_hold_pad.rst`).

The `trim_loop` bench closes the search on the drawn macro at every corner, at the corner's own
supply and temperature. The state machine runs in Icarus inside ngspice (`d_cosim`), with
`benches/trim_loop_sampler.sv` in the sampler's place. The sampler is the cell that the flow maps it
to, the kit's `sky130_fd_sc_hd__dfrtp_1`, clocked through `sky130_fd_sc_hd__clkbuf_8`, the buffer
that drives its clock in the routed netlist. `flow/run.sh` fails if the routed netlist maps them to
other cells. Both cells are extracted from the kit's own layouts in each run folder
(`benches/trim_loop_cells.tcl`, capacitance only), because the kit's SPICE netlists carry no
junction areas. D comes straight from OUT with its 200 fF, the tester's TRIG, reference edge, reset
and start come through 1 kOhm with 100 ps edges, and the bridges into and out of Icarus take 1 ps.
TRIM leaves the state machine with 100 ps edges into the fixture's 10 kOhm pins. Three triggers
after done the bench measures the delay, and it runs the Python procedure on the same netlist and
condition beside it. The routed netlist also puts a `clkdlybuf4s15_1` input buffer ahead of D and
a second `clkbuf_8` ahead of the clock. The bench leaves both out, because the sampler is meant
to sit next to OUT.

The loop's codes in the results are those of each corner's own supply and temperature, so slow
and fast trim at 1.62 V, -40 C and 1.98 V, 85 C, and their codes differ from those of the
production trim at 1.8 V and 27 C. The search lands on the highest code whose delay still reaches
the sampler after the edge, and the Python procedure on the code nearest 5.0 ns. Both found the
same code at four corners. At sf the search stopped at code 19 (5.039 ns) and the procedure took
code 20 (4.982 ns), because 5.0 ns lies nearer code 20 while code 19's delay still reaches the
sampler after the edge, within the row's one code. Where the codes agree, the loop's delay lies 0.5
to 5.0 ps below the Python procedure's, which is the first trigger from rest at a static code. The bench runs at the trim
bench's step of 30 ps, because 100 ps read the slow delay 25 ps short
(`doc/notes/trim_loop-step.rst`).

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and each
must make a check fail that passes without it. The mirror fault is aimed at the mirror's own bench, which
steps the extracted mirror through the 32 codes at 32 operating points. Its row bounds the
largest current step to 1.25 times the mean step, because with equal current steps the delay's
largest step is already 1.6 times its mean, against the limit of 2. The fault's double step also
fails `step_ratio` of the code sweep, a bench sixty times longer.

| Patch | Slip | Caught by | In the last run |
|---|---|---|---|
| `ramp_capacitor_width.patch` | ramp MOSCAP entered 7.2 um wide instead of 0.72 um in the schematic | LVS of ramp_node | caught |
| `ramp_via_missing.patch` | via2 from RAMP to the trip inverter's pad left out of the macro | LVS of the macro | caught |
| `mirror_unit_wrong_bit.patch` | one base unit of the mirror map typed as a TRIM3 unit, which moves the model's I(code) | row `current_step_ratio` of mirror_trim, 1.94 at tt, slow and fast | caught |
| `trim_search_lsb_skipped.patch` | the search stops after bit 1 | row `logic_bench`, 42 failures | caught |

The logic fault was also run once through the `trim_loop` bench at tt, outside CI. The search then
found code 20, the code it finds without the fault, because the boundary code at tt is even. Done
came after 60 triggers instead of 72, and both loop rows held (5.011 ns, code difference 0). The
fault stays aimed at `logic_bench`, whose cases with odd boundary codes catch it.

## Layout

![The drawn macro](doc/figures/delay_generator_layout.png)

The four row cells (ramp_node, trip_inverter, trigger_control, pulse_shaper, left to right) share
14 um rails under the mirror. The ramp's MIM capacitor (7.3 x 8.55 um) lies over ramp_node's
devices, with RAMP on its top plate and its met3 bottom plate tied to the VDD rail. Other met3 must
keep 1.34 um from the MIM, so the plate stands 0.24 um past the cell's left edge, over the free
strip of the macro, which makes ramp_node 9.84 um wide in its bounding box. IOUT runs straight
up from ramp_node to the mirror's lower-left corner, and the nets between the row cells are
straight met3 and met4 wires. trigger_control places its gates 0.5 um apart where only a supply
contact or a series node lies between them, which makes room for the arming latch's eight
0.42 um devices within the cell's 290 um2. The figure is drawn by `scripts/layout_png.py` from
`build/layout/delay_generator.gds` (`make figures`).

| Cell | Size (um) | Area (um2) | Own row on its extraction, tt, slow and fast |
|---|---|---|---|
| mirror_trim | 41.51 x 47.80 | 1984.2 | output current at code 16, 45.98 to 46.14 uA; largest current step over the mean step, 1.000 |
| ramp_node | 9.84 x 14.00 | 137.8 | ramp capacitance, 184 to 207 fF |
| trip_inverter | 3.60 x 14.00 | 50.4 | trip point, 51.8 to 52.9 % of VDD |
| trigger_control | 20.29 x 14.00 | 284.1 | TRIP to DIS, 114 to 239 ps (with the wider trip inverter's edge) |
| pulse_shaper | 6.00 x 14.00 | 84.0 | OUT rise 10 to 90 %, 83 to 144 ps |
| delay_generator | 50.51 x 65.30 | 3298 | untrimmed delay at code 16, 4.83 to 5.27 ns |

The sizes come from the lvs check of each cell's own configuration (`signoff/CELL.toml`), and the
rows from the same runs. Every drawn cell is DRC-clean in Magic's full rules and in the kit's
KLayout deck, and matches its schematic in LVS. The mirror's 95 units (0.42 x 4.4 um, at a pitch
of 1.17 x 5.95 um) and their ring of dummies
are placed in common centroid by the group map typed in `layout/mirror_trim.tcl`, which
`tests/test_mirror_map.py` checks. The line switches whose body is IREF sit in an n-well tied to
IREF.

## Running it

The project needs `signoff`, the sign-off tool installed on the machine image, together with
ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`. Only a run whose
last line is `SIGNOFF PASS` is signed off. Today the run of `signoff/delay_generator.toml` ends
`SIGNOFF OPEN`, because rows and parts stand in `signoff/pending`.

| Command | What it does |
|---|---|
| `make setup all` | installs the Python packages, netlists the schematics, draws the layout and runs the typical delay bench |
| `make setup test` | installs, runs the pytest tests, then `signoff run`, whole, on every configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | draws every cell and the macro in batch Magic into `build/layout`, with the macro's LEF and its Verilog view beside its GDS |
| `make datasheet` | redraws `doc/figures/delay_vs_code.png` from the last sign-off run's logs |
| `make tables` | rewrites the logic bench's delay tables and the Verilog view from the last sign-off run's model bench |
| `make step-check` | each bench whose step was chosen by the accuracy check, at tt and slow, against the same decks at a 10 ps step, written to `doc/step_check_record.rst` |
| `make model-mismatch` | the model's trimmed delay over 10,000 mismatch draws at slow, from 200 block mismatch samples |

`make sim-BENCH` runs one bench at typical while designing (for example `make sim-code_sweep`).
`.ci/run` from a fresh clone with an empty HOME took 13.6 minutes and 89.8 CPU minutes (user plus
system) at commit 5d32eb7 on a machine of the `chip` kind with 8 cores, where the rows of
`delay_generator.toml` took 714 s of wall time. The history of CI times and the choice of each
bench's step are in `doc/step_check.rst`.

The configurations are `delay_generator.toml` (every row of the locked limits and the project's rows, on the extracted macro), `delay_generator_macro.toml` and one per leaf (the drawn
cell's DRC, LVS and own rows), and `crossings.toml` (each leaf's own bench at the crossings of the
operating range, see `doc/crossings.rst`).

## Trim procedure

The tester measures the delay at codes 8 and 24, fits t_d = a + b / (50 + code), and programs the
code whose predicted delay is nearest 5.0 ns. The same program runs in the trim bench:

```
python3 -m delaygen.trim 5.428 4.427
code = 14
predicted_ns = 4.9940
```

The probes above are those of the extracted macro at tt in the sign-off run. The procedure
waits 200 ns after each TRIM write, which covers the settle time of at most 165 ns after the writes
15 to 16 and 8 to 24 on the extracted macro at every corner (wake_settle bench), and the tester
must wait as long after EN rises (at most 185 ns). A measurement that is missing, not a number, or
a delay that does not fall with the code stops the procedure with an error.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the five leaf schematics and symbols; `mirror_trim.sch` is generated by `gen_mirror_trim.py` |
| `spice/delay_generator.spice` | the hand-written top level, as LVS reads it |
| `spice/wire_estimates.spice` | estimated wire loads of the top, inserted only into the copy that schematic runs simulate |
| `layout/` | one Magic Tcl script per cell and one for the macro |
| `delaygen/` | the product's Python: the tester's trim procedure (`trim.py`), the delay model (`model.py`), the model over mismatch draws (`mismatch_model.py`), the delay tables and Verilog view (`model_tables.py`), and the reader of the printed figures that the model and the tables take (`figures.py`) |
| `benches/` | the sign-off benches (plain ngspice decks, and for the trim loop its sampler stand-in and the kit cells' extraction script), `cells/` with each drawn cell's own bench, `blocks/`, the leaves' design benches, and `model/`, the model's block benches; beside the decks, the benches' Python: the ngspice session, the drivers of the trim, model, jitter, trigger edge and trim loop benches and of `make model-mismatch`, the waveform and noise figures, and the flow report reader |
| `scripts/` | set-up, netlisting, Magic and logic wrappers, the layout picture, and the step check (`step_check.py`) |
| `rtl/` | the trim search (`trim_search.sv`) and its sampling flip-flop (`trim_sampler.sv`), and in `tb/` its testbench, reset test, behavioural macro model and the model's delay tables |
| `flow/` | the stock OpenROAD flow's design configuration, constraints and run script for the trim search |
| `views/` | the macro's behavioural Verilog view, generated from the model's typical table |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the Python code and the mirror map, and the planted fault patches |
| `doc/` | the datasheet, the design review, the crossings, the step check's record, the figures with their generators, and a note for each design failure met |
