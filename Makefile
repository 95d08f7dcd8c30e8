PYTHON ?= python3
JOBS ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM = xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

CELLS = ota cmfb bias tg_sig tg_lvt tg_small clkgen capint1 capint2 capsec
NETLISTS = $(CELLS:%=build/netlist/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LOCKED_CORNERS = tt,ss_cold,ss_hot,ff_hot
CROSSINGS = ff_cold,ff_hot_low,ss_rc_low,ff_rc_high
BLOCK_BENCHES = clkgen ota_ac ota_step tg_ron
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist synthesis schematics stimulus filter layout extracted blocks crossings mismatch sequencer model logic flow datasheet check test signoff clean

all: synthesis netlist filter

# SYNTHESIS
synthesis: build/synthesis.json

build/synthesis.json: kelbiq/synth.py
	mkdir -p build
	$(PYTHON) -m kelbiq.synth --json $@

# GENERATED SCHEMATICS
# typed out by their scripts and committed; tests/test_generated.py holds them equal
schematics: build/synthesis.json
	$(PYTHON) xschem/capint_gen.py --units build/synthesis.json
	$(PYTHON) xschem/ota_gen.py
	$(PYTHON) xschem/clkgen_gen.py

stimulus: build/synthesis.json
	$(PYTHON) -m kelbiq.stimulus tests/cases

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	test -s $@

# FILTER AT TYPICAL
filter: netlist
	signoff sim signoff/kelbiq.toml tone --corner tt --samples 0
	signoff sim signoff/kelbiq.toml sweep --corner tt --samples 0

# LAYOUT
layout: build/layout/int1.gds

build/layout/int1.gds: layout/int1.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/int1.tcl > build/layout/int1.log 2>&1 || (tail -20 build/layout/int1.log; exit 1)
	test -s $@

# EXTRACTED FIRST INTEGRATOR
# the models configuration simulates Magic's extraction with each transistor's fingers
# joined into one instance, which runs about 1.5 times as fast as one device a finger
extracted: build/extracted/int1.fingers.spice

build/extracted/int1.fingers.spice: build/layout/int1.gds $(NETLISTS)
	signoff extract signoff/int1.toml int1
	$(PYTHON) -m kelbiq.fingers build/extracted/int1.spice $@

# BLOCK BENCHES
# figures only, outside CI: at the locked corners, then the shortest whole-filter benches at
# the crossings beyond them
blocks: netlist build/synthesis.json
	signoff sim benches/blocks/blocks.toml $(BLOCK_BENCHES) --corner $(LOCKED_CORNERS),$(CROSSINGS) \
	  -j $(JOBS) --out build/blocks

crossings: netlist extracted sequencer build/synthesis.json
	signoff sim benches/blocks/blocks.toml $(BLOCK_BENCHES) loop startup tone3 sweep3 startup3 --corner $(CROSSINGS) \
	  -j $(JOBS) --out build/crossings
	signoff sim benches/blocks/top.toml startup_top ratio -j $(JOBS) --out build/crossings_top

# the loop margin and both ratio readings over the sign-off's mismatch samples at tt
mismatch: netlist extracted build/synthesis.json
	signoff sim benches/blocks/mismatch.toml loop ratio -j $(JOBS) --out build/mismatch

# REAL-NUMBER MODEL
comma := ,

build/model/ideal.params: build/synthesis.json kelbiq/model_bench.py
	$(PYTHON) -m kelbiq.model_bench ideal $@

# the model bench at the locked corners, then each corner's response and THD spectrum
model: netlist extracted build/synthesis.json
	signoff sim signoff/kelbiq.toml model --corner $(LOCKED_CORNERS) -j 4 --samples 0 --out build/model/runs
	for corner in $(subst $(comma), ,$(LOCKED_CORNERS)); do \
	  $(PYTHON) -m kelbiq.model_bench datasheet build/model/runs/spec/model/$$corner/model.params build/model/$$corner || exit 1; \
	done

# SEQUENCER
# synthesised onto the kit's cells for the top's transistor benches
sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv kelbiq/cellnet.py kelbiq/cellnet.tcl
	$(PYTHON) -m kelbiq.cellnet rtl/sequencer.sv build/sequencer

logic:
	bash rtl/logic.sh

flow:
	bash flow/run.sh

# DATASHEET
# the model's curves at every corner and the top's start-up at tt, then the plots
datasheet: model sequencer
	signoff sim signoff/kelbiq.toml startup_top --corner tt --samples 0 --out build/datasheet
	$(PYTHON) doc/plots/datasheet_png.py

# CHECKS
check: test signoff

test: build/synthesis.json
	$(PYTHON) -m pytest -q tests

signoff: netlist layout extracted sequencer build/model/ideal.params
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config -j $(JOBS) > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

clean:
	rm -rf build
