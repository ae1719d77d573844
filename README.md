# dingle-ramp

dingle-ramp is a trimmed delay generator for the column ADCs of a SKY130 image sensor. It places
the sampling pulse 5.0 ns after the trigger edge, after one production trim, from 1.62 to 1.98 V
and from -40 to 85 C, into the 200 fF column bus.

The delay comes from a current-controlled ramp, not from a chain of gates. While TRIG is low the
ramp node RAMP, an nfet_01v8 gate capacitor of about 180 fF, is precharged to VDD. When TRIG rises
a cascoded NMOS mirror sinks I(code) = (48 + code) x 0.625 uA from RAMP, so RAMP falls at a
constant slope until the trip inverter switches near VDD/2. The trip sets a stop latch, which
turns the discharge off at once (so the capacitor stays in inversion) and drives OUT high through
the pulse shaper. OUT falls when TRIG falls. The delay is then about C (VDD - V_trip) / I plus a
fixed gate delay of 0.7 to 1.2 ns, and the 5-bit trim code sets I.

```
        TRIG   EN              TRIM4..0
          |     |                  |
    +-----v-----v-----+   +--------v--------+
    | trigger_control |   |   mirror_trim   |<---- IREF (10 uA in)
    |  (stop latch)   |   +--------+--------+
    +--+----+----+----+            | IOUT
  PRE_B|  DIS| DIS_B|              |
    +--v-----v----v----------------v--+
    |            ramp_node            |  MOSCAP on RAMP, dump to VDD
    +----------------+----------------+
                     | RAMP
             +-------v-------+  TRIP   +-----------------+  LATCHED  +--------------+
             | trip_inverter |-------->| trigger_control |---------->| pulse_shaper |--> OUT
             +---------------+         +-----------------+           +--------------+
```

## Results

Every figure below comes from one whole sign-off run of this commit,
`signoff run signoff/delay_generator.toml`, on the schematic netlists with estimated wire loads.
Nothing is drawn or extracted yet and the Python model is not built, so there are no extracted or
model figures. Corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C), fast (ff,
1.98 V, 85 C, low R and C), sf and fs (1.8 V, 27 C).

| Row | Limit | tt | slow | fast | sf | fs | From |
|---|---|---|---|---|---|---|---|
| Untrimmed delay at code 16 (ns) | 4.0 to 6.0, tt only | 4.93 | | | | | schematic, sign-off run |
| Trimmed delay at 1.8 V, 27 C (ns) | 4.9 to 5.1 | 4.99 | 4.98 | 5.00 | 5.02 | 5.00 | schematic, sign-off run |
| Code chosen by that trim | | 15 | 18 | 13 | 20 | 10 | schematic, sign-off run |
| Delay with that code over 1.62 to 1.98 V and -40 to 85 C (ns) | 4.1 to 5.9 | 4.48 to 5.52 | 4.52 to 5.47 | 4.45 to 5.56 | 4.54 to 5.54 | 4.47 to 5.57 | schematic, sign-off run |
| 50 mismatch samples, each trimmed at slow (ns) | 4.85 to 5.15 | | 4.97 to 5.04 | | | | schematic, sign-off run |
| Codes chosen for those samples (none at 31) | | | 12 to 15 | | | | schematic, sign-off run |
| Lowest ramp above the capacitor threshold, codes 0 and 31 (mV) | 0 or more | 303 | 75 | 512 | 256 | 342 | schematic, sign-off run |
| Smallest code step (ps) | 0 or more | 44.0 | 39.1 | 48.1 | 46.9 | 40.5 | schematic, sign-off run |
| Largest step over the mean step | 2 or less | 1.61 | 1.60 | 1.67 | 1.61 | 1.61 | schematic, sign-off run |
| Largest step as a share of the delay (%) | 3 or less | 1.84 | 1.68 | 2.00 | 1.85 | 1.82 | schematic, sign-off run |
| Supply current, 50 MHz trigger (uA) | 150 or less, tt only | 89.8 | | | | | schematic, sign-off run |
| Delay spread over a 50 MHz train (ps) | 10 or less, tt only | 3.6 | | | | | schematic, sign-off run |
| Triggers without exactly one output pulse | 0 | 0 | 0 | 0 | 0 | 0 | schematic, sign-off run |
| Output swing into 200 fF (% of VDD) | 90 or more | 100.0 | 100.0 | 99.98 | 100.0 | 100.0 | schematic, sign-off run |
| RMS jitter, estimate from .noise (ps) | 5 or less, stretch | 4.85 | 3.92 | **5.61** | **5.16** | 4.42 | schematic, sign-off run |
| Model against transistors (%) | 3 or less | | | | | | not built |
| Trim search logic and its flow | | | | | | | not built |
| Ramp swing relative to 1.8 V, 27 C (%), project row | 87 to 113 | **85.4 to 114.5** | **85.5 to 114.4** | **85.2 to 114.7** | **86.3 to 113.7** | **84.2 to 115.6** | schematic, sign-off run |
| Halt depth below V_trip (mV), project row | 60 or less | **99** | **145** | **62** | **107** | **96** | schematic, sign-off run |

Figures in bold miss their limit. The last two rows are the project's own, for the review's
findings R1 and R2, and both stand in `signoff/pending`. Every locked binding row that the schematic
can show is met at every corner. The stretch jitter row, which gates nothing, misses at fast and sf.

The jitter figure is an estimate from `.noise`, because ngspice has no periodic noise analysis
and its devices are silent in transient. The ramp is held at the static trip point, its noise
voltage is integrated from 1/(2 pi^2 T_ramp) to 10 GHz and divided by the ramp slope at the trip
point. The noise of the trip inverter itself is not included.

The project's own rows (outside the locked limits) and every part not yet built are listed, with
their reasons, in `signoff/pending`, which CI prints.

## Running it

The project needs `signoff`, the sign-off tool installed on the machine image, together with
ngspice, xschem and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. Today the run ends `SIGNOFF OPEN`, because rows and parts stand in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make setup all` | installs the Python packages, netlists the schematics and runs the typical delay bench |
| `make setup test` | installs, runs the pytest tests, then `signoff run` on `signoff/delay_generator.toml`, whole, and prints `signoff/pending` |

`make sim-BENCH` runs one bench at typical while designing (for example `make sim-code_sweep`).
A whole sign-off run took 7.6 minutes on 8 cores (38 CPU minutes).

## Trim procedure

The tester measures the delay at codes 8 and 24, fits t_d = a + b / (48 + code), and programs the
code whose predicted delay is nearest 5.0 ns. The same program runs in the trim bench:

```
python3 -m delaygen.trim 5.524 4.460
code = 15
predicted_ns = 4.9920
```

It waits 200 ns after each TRIM write, which covers the 98 ns settle time of the mirror after a
write from 15 to 16 at tt (mirror_trim block bench, schematic). Wake-up after EN and the other
writes are not simulated yet. A measurement that is missing, not a number,
or a delay that does not fall with the code stops the procedure with an error.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | the five leaf schematics and symbols; `mirror_trim.sch` is generated by `gen_mirror_trim.py` |
| `spice/delay_generator.spice` | the hand-written top level with estimated wire loads |
| `benches/` | the sign-off benches (plain ngspice decks) and `blocks/`, each leaf's own bench |
| `delaygen/` | the trim procedure, the trim bench and the waveform figures |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the Python code and the planted fault patch |
| `doc/` | the design review and a note for each design failure met |
