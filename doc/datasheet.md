# dingle-ramp delay generator datasheet

dingle-ramp is a trimmed delay generator, a hard macro on SKY130 for the column ADCs of an image
sensor. Its output pulse rises 5.0 ns after the trigger edge, after one production trim, and the
trimmed delay holds from 1.62 to 1.98 V and from -40 to 85 C into the 200 fF column bus.

A cascoded NMOS mirror sinks I(code) = (48 + code) x 0.625 uA from a precharged nfet_01v8 gate
capacitor of about 160 fF. The ramp falls at a constant slope until the trip inverter switches
near VDD/2, a stop latch ends the discharge, and a two-stage shaper drives OUT. The delay reads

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

The plot and the logic bench's delay tables were drawn from the logs of
`signoff sim signoff/delay_generator.toml code_sweep model --out build/datasheet_run`, which runs
the sign-off run's own code sweep and model benches again on the same extracted netlists, with
`make datasheet tables SPEC=build/datasheet_run/spec`, on tree 7ef5b30, before the benches'
steps were chosen by the step check (`doc/step_check.rst`). They were not drawn again, because the
new steps move no code's delay in the sweep by more than 0.4 ps. The mismatch model's lines come
from the same tree. Every table figure marked extracted, model or logic is from the sign-off run
of this tree's `.ci/run`.

The whole of CI (`.ci/run` from a fresh clone, every configuration with its planted faults) took
13.8 minutes and 77.8 CPU minutes on a machine of the `chip` kind with 8 cores, at commit 9535b91,
against 10.7 minutes and 61.1 CPU minutes for the tree before the trim loop (c5eb1ee) and 20.4
minutes and 124.0 CPU minutes for tree 7ef5b30 on the same machine right after it. The benches'
steps were chosen by the step check, whose record is `doc/step_check.rst`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; VSS is the only substrate tie |
| TRIG | input | rising edge starts the delay; high at least 8 ns, low at least 1 ns; a longer high gives one pulse |
| IREF | input | 10 uA sunk from the chip's reference; the pin sits near 1.1 to 1.2 V |
| EN | input | high enables; low stops the output branches and holds OUT low |
| TRIM4..TRIM0 | input | static binary trim code, 16 at mid range |
| OUT | output | sampling pulse into 200 fF; rises 5.0 ns after TRIG, falls after TRIG falls |

TRIG must stay high for at least 8 ns. A trigger shorter than the delay ends the ramp before the
trip, and with a low phase of only 1 ns after it RAMP is not back at VDD, so the next delay comes 1
to 10 % early.

TRIG and OUT are on met4 at the bottom edge, EN, TRIM4..TRIM0 and IREF on met4 at the top edge,
VSS on met1 and VDD on met2 in the strip at the left edge. `make layout` writes the GDS, the LEF
abstract and a behavioural Verilog view (`views/delay_generator.v`, delays from the model's typical
table, without the 200 ns settling) into `build/layout`.

## Operating range

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| IREF | | 10 | | uA |
| OUT load | | 200 | | fF |
| Trigger rate | | | 50 | MHz |
| Wait after EN rises or a TRIM write | 200 | | | ns |

## Area

| Cell | Size (um) | Area (um2) |
|---|---|---|
| mirror_trim | 42.14 x 45.70 | 1925.8 |
| ramp_node | 9.60 x 14.00 | 134.4 |
| trip_inverter | 3.60 x 14.00 | 50.4 |
| trigger_control | 19.52 x 14.00 | 273.3 |
| pulse_shaper | 6.00 x 14.00 | 84.0 |
| delay_generator (macro) | 51.14 x 63.20 | 3232 |

From the lvs check of each cell's own configuration (`signoff/CELL.toml`) on the drawn layout.

![Delay against code](figures/delay_vs_code.png)

## Delay against code

The plot shows the code sweep (dots, extracted) and the model (lines) at each corner's own supply
and temperature. A square marks the code that the production trim chose there in the model bench,
and the grey band is 4.9 to 5.1 ns. It is drawn by `doc/figures/datasheet_plots.py` (`make
datasheet`).

| Figure | tt | slow | fast | sf | fs | Netlist |
|---|---|---|---|---|---|---|
| Delay at code 16, untrimmed (ns) | 5.27 | | | | | extracted |
| Model delay at the trimmed code (ns) | 4.98 | 4.96 | 4.98 | 5.00 | 4.94 | model |
| Transistors at that code (ns) | 5.01 | 5.02 | 5.01 | 5.03 | 4.98 | extracted |
| Model error (%) | 0.59 | 1.07 | 0.66 | 0.52 | 0.81 | model against extracted |
| Model error without Q_iout (%) | -5.1 | -2.3 | -8.5 | -7.0 | -3.2 | model against extracted |
| Smallest code step (ps) | 45.7 | 40.7 | 51.4 | 49.9 | 41.8 | extracted |
| Largest step over the mean step | 1.61 | 1.60 | 1.61 | 1.61 | 1.61 | extracted |
| Largest step as a share of the delay (%) | 1.80 | 1.60 | 1.88 | 1.82 | 1.77 | extracted |

The model's rows are at each corner's own supply and temperature, at the code that the production
trim chose on the transistors there (20, 22, 25, 26 and 15). The model's parts at tt, code 20, are
t_start 412 ps, Q_ramp 136.3 fC and Q_iout 9.4 fC over I = 41.6 uA (3505 ps), t_lag 704 ps,
t_latch 252 ps and t_shaper 112 ps. The model reads low by 0.5 to 1.1 % at every corner.

## Trim

The trim runs at 1.8 V and 27 C. Its code is then kept over the whole supply and temperature
range.

| Figure | tt | slow | fast | sf | fs | Limit |
|---|---|---|---|---|---|---|
| Code chosen | 20 | 24 | 18 | 26 | 15 | |
| Delay at that code, 1.8 V, 27 C (ns) | 5.01 | 5.00 | 4.98 | 5.03 | 4.98 | 4.9 to 5.1 |
| Same code over 1.62 to 1.98 V and -40 to 85 C (ns) | 4.56 to 5.49 | 4.63 to 5.42 | 4.48 to 5.50 | 4.60 to 5.48 | 4.53 to 5.49 | 4.1 to 5.9 |

All figures are extracted, from the trim bench of the sign-off run.

## Mismatch

| Figure | Value | Source |
|---|---|---|
| 50 samples at slow, each trimmed there (ns) | 4.966 to 5.033 | extracted, sign-off run |
| Codes chosen for those samples | 20 to 25 | extracted, sign-off run |
| Block spread, I(16) and V_trip (1 sigma) | 0.94 % and 4.5 mV | extracted leaves, 200 samples |
| Untrimmed delay spread at code 16 (1 sigma) | 32 ps | model, mismatch |
| 10,000 draws, each trimmed (ns) | 4.958 to 5.043, mean 5.001, sigma 16 ps | model, mismatch |
| Codes chosen for those draws | 19 to 23 | model, mismatch |
| Draws outside 4.85 to 5.15 ns | 0 | model, mismatch |

The mismatch model fits a normal distribution to the trip point and to the base and bit currents of
the 200 block samples, moves the model's slow delay table by each draw, and runs the production
trim on it. It leaves out the change of the trip lag with slope. Its codes sit about one lower than
the transistors' because the model reads 1.1 % low at slow.

## Supply current, jitter and timing

| Figure | tt | slow | fast | sf | fs | Netlist |
|---|---|---|---|---|---|---|
| Supply current, 50 MHz trigger (uA) | 84.9 | | | | | extracted |
| Delay spread over a 50 MHz train (ps) | 1.5 | | | | | extracted |
| Code of the trim at 1.8 V, 27 C | 20 | 24 | 18 | 26 | 15 | extracted |
| RMS jitter at that code, estimate from .noise, jitter bench (ps) | 4.34 | 3.42 | 5.26 | 4.24 | 4.31 | extracted |
| RMS jitter at code 16, estimate from .noise, jitter bench (ps) | 4.62 | 3.82 | 5.42 | 4.91 | 4.24 | extracted |
| RMS jitter at the model bench's trimmed code, estimate from .noise (ps) | 4.18 | 3.42 | 4.51 | 4.09 | 4.21 | model |
| Wake-up after EN rises (ns) | 165 | 165 | 145 | 165 | 165 | extracted |
| Settle after a TRIM write (ns) | 145 | 145 | 145 | 145 | 145 | extracted |
| Shortest TRIG low time (ns) | 1.0 | 1.0 | 0.5 | 1.0 | 1.0 | extracted |
| Output swing into 200 fF (% of VDD) | 100.0 | 100.0 | 99.99 | 100.0 | 100.0 | extracted |

Both jitter figures are estimates from .noise, because ngspice has no periodic noise analysis and
its devices are silent in transient. The jitter bench first runs the production trim at 1.8 V and
27 C, since that code is the one the macro runs at, and then estimates at that code and at code 16,
at the corner's own supply and temperature. It holds RAMP at the trip point and divides its
integrated noise voltage by the slope there. The model's figure is at the code that the model
bench's own trim chose at the corner's own supply and temperature (20, 22, 25, 26 and 15), so at
fast its code carries more current than the jitter bench's code 18. The model integrates the mirror's output current noise
over the ramp time and adds the precharge's kT/C, sigma_t = sqrt(sigma_Q^2 / I^2 + (kT/C) / slope^2), and so
leaves out the trip inverter's own noise. The stretch goal of 5 ps is missed at fast by the jitter
bench, by 0.26 ps at the trimmed code. Wake-up, settle and the shortest low time are found on a grid (triggers every 20 ns, low
phases of 3, 2, 1 and 0.5 ns).

## Using the trim

A tester trims each macro once. It writes code 8, waits 200 ns, and measures the delay from TRIG
at 50 % to OUT at 50 %. It does the same at code 24, fits t_d = a + b / (48 + code) through the
two delays, and programs the code whose predicted delay is nearest 5.0 ns. The program is
`delaygen/trim.py`, for example:

```
python3 -m delaygen.trim 5.893 4.783
code = 20
```

### Trimming on chip

The on-chip alternative is the trim search `rtl/trim_search.sv`, clocked by a reference edge that
the tester places 4.945 ns after each TRIG rise, one trigger every 20 ns. A flip-flop samples OUT
at that edge. OUT already high means the delay is short, so the bit under test is cleared. After
start the search decides one bit per trigger, MSB first. Each decision takes the trigger that
begins 215 ns after its TRIM write, so that the delay has settled. After the last decision it waits
ten triggers more, so done rises 220 ns after the last write and 71 reference edges after start,
and the macro is ready to use when done rises. It lands on the highest code whose delay still
reaches the sampling flip-flop after the edge, so it can sit up to one step (60 to 75 ps) above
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
| Code found by the search | 20 | 22 | 25 | 26 | 15 | extracted |
| Code of the Python procedure | 20 | 22 | 25 | 26 | 15 | extracted |
| Delay of the third trigger after done (ns) | 5.01 | 5.01 | 5.01 | 5.02 | 4.98 | extracted |
| Delay at the Python procedure's code (ns) | 5.01 | 5.02 | 5.01 | 5.03 | 4.98 | extracted |
| Triggers from start to done | 72 | 72 | 72 | 72 | 72 | extracted |

Slow and fast here trim at 1.62 V, -40 C and 1.98 V, 85 C, so their codes differ from those of the
production trim at 1.8 V and 27 C in the Trim section. The search's code, and so the delay it
leaves, is that of the condition at which it runs. The trigger count includes the trigger on whose
reference edge start is taken.

| Logic figure | Value | Run |
|---|---|---|
| Testbench cases, failures | 90, 0 | logic_bench |
| Delay landed over those cases (ns) | 4.959 to 5.044 | logic_bench |
| Code found at zero offset, slow and fast sampler (tt, slow, fast, sf, fs) | 20 20, 22 21, 25 25, 26 26, 14 14 | logic_bench |
| Python procedure's code on the same tables | 20, 21, 25, 26, 14 | model tables |
| Unknown outputs after reset | 0 of 504 checks | logic_reset |
| Route violations | 0 | flow |
| Worst setup and hold slack, slow and fast, 5 % derate (ns) | 13.78 and 0.299 | flow |
| Die, core utilisation | 50.0 x 50.0 um, 50 % | flow |

The testbench runs the search against a behavioural model of the macro whose delay against code is
the model's table at each corner (`rtl/tb/delay_tables.csv`), with gain offsets of 0 and ±2 % and
shifts of 0 and ±30 ps, and with the sampler's setup, clock insertion and data delays that the flow
reports for the routed trim search at the slow and fast libraries. A case also fails where done
rises less than 200 ns after the last TRIM write.
