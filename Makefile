# dingle-ramp delay generator
PYTHON ?= python3
CONFIG = signoff/delay_generator.toml
# every configuration, the macro's rows first; limits files are only included
CONFIGS = $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml)))
CELLS = mirror_trim ramp_node trip_inverter trigger_control pulse_shaper
NETLISTS = $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup netlists layout figures datasheet tables model-mismatch delay step-check test pytest signoff sim-%

all: delay

setup:
	scripts/setup.sh

netlists: $(NETLISTS) build/netlist/delay_generator.spice build/netlist/delay_generator_wired.spice

xschem/mirror_trim.sch: xschem/gen_mirror_trim.py
	$(PYTHON) xschem/gen_mirror_trim.py

build/netlist/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $< build/netlist

# the top with its leaves, as LVS of the drawn macro reads it, and a copy with the
# estimated wire loads for schematic runs
build/netlist/delay_generator.spice: $(NETLISTS) spice/delay_generator.spice
	cat $^ > $@

build/netlist/delay_generator_wired.spice: $(NETLISTS) spice/delay_generator.spice spice/wire_estimates.spice
	cat $(NETLISTS) > $@
	sed '/^\.ends delay_generator/e cat spice/wire_estimates.spice' spice/delay_generator.spice >> $@

# each leaf, then the top that places them, with the macro's LEF and Verilog view beside its GDS
layout: $(CELLS:%=build/layout/%.gds) build/layout/delay_generator.gds build/layout/delay_generator.v

build/layout/delay_generator.v: views/delay_generator.v
	mkdir -p build/layout
	cp $< $@

build/layout/delay_generator.gds: $(CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl scripts/magic.sh
	scripts/magic.sh $<

build/layout/ramp_node.gds build/layout/trip_inverter.gds build/layout/pulse_shaper.gds: layout/row_cell.tcl

# the committed picture of the macro
figures: doc/figures/delay_generator_layout.png

doc/figures/delay_generator_layout.png: build/layout/delay_generator.gds scripts/layout_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r scripts/layout_png.py

# from a whole sign-off run of $(CONFIG): the datasheet's plot, the logic bench's delay
# tables and the Verilog view, each written by its committed generator
SPEC = build/signoff/delay_generator/spec

datasheet:
	$(PYTHON) doc/figures/datasheet_plots.py $(SPEC) doc/figures/delay_vs_code.png

tables:
	$(PYTHON) -m delaygen.model_tables $(SPEC)/model

# trimmed delay over 10,000 draws at slow, from 200 block mismatch samples and the model
model-mismatch: netlists layout
	signoff sim $(CONFIG) model --corner slow --out build/model_slow
	signoff sim $(CONFIG) trim --corner slow --samples 2 --out build/trim_slow
	$(PYTHON) -m benches.model_mismatch build/model_slow/spec/model/slow/command.log \
	  build/trim_slow/spec/trim/slow_sample_1 --samples 200 --draws 10000 > build/model_mismatch.txt
	cat build/model_mismatch.txt

# typical delay at mid code
delay: netlists layout
	signoff sim $(CONFIG) delay --corner tt

# one bench at typical while designing, e.g. make sim-code_sweep
sim-%: netlists layout
	signoff sim $(CONFIG) $* --corner tt

# every bench whose step was chosen by the check; trim builds its decks from benches/delay.sp
STEP_CHECK_BENCHES = vtrip trim recovery inversion delay code_sweep pulse_train jitter trim_loop

step-check: netlists layout
	$(PYTHON) scripts/step_check.py --corners tt,slow --record doc/step_check_record.rst $(STEP_CHECK_BENCHES)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff
