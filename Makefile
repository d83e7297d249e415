PYTHON ?= python3
CONFIG := signoff/sampler.toml
# project root of the sign-off run that make datasheet reads
RUN ?= .
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all run test layout signoff check pending crossings mismatch powerup absmax seq-bench model-check datasheet

all: check

# five input levels and the ground and reference samples at tt, held outputs against the ideal line
run: layout
	signoff sim $(CONFIG) track --corner tt
	@sed -n '/^held samples/,$$p' build/signoff/sampler.sim.track/spec/track/tt/post.log

# sequencer cases around the real-number model and the reset test, in Icarus
seq-bench:
	$(PYTHON) -m measure.seq

test: layout
	$(PYTHON) -m pytest -q tests

# drawn switch core, always redrawn (a second)
layout:
	rm -rf build/layout
	mkdir -p build
	$(MAGIC) layout/bsw_core.tcl < /dev/null > build/bsw_core_layout.log 2>&1 || (tail -20 build/bsw_core_layout.log; exit 1)
	test -s build/layout/bsw_core.gds

# every configuration, each to its verdict, before make fails
# The crossings run beside the sampler on a quarter of the cores and the sampler on the rest, so that neither
# waits behind the other: a run starved for half an hour hits the sign-off's time-out. Each log is printed
# once its run is over.
CORES := $(shell nproc)
CROSSING_CORES := $(shell echo $$(( $(CORES) / 4 > 0 ? $(CORES) / 4 : 1 )))
SAMPLER_CORES := $(shell echo $$(( $(CORES) - $(CROSSING_CORES) > 0 ? $(CORES) - $(CROSSING_CORES) : 1 )))
signoff: layout
	mkdir -p build
	status=0; \
	signoff run $(CONFIG) -j $(SAMPLER_CORES) > build/sampler.log 2>&1 & sampler=$$!; \
	signoff run signoff/crossings.toml -j $(CROSSING_CORES) > build/crossings.log 2>&1 & crossings=$$!; \
	wait $$sampler || status=1; \
	cat build/sampler.log; \
	wait $$crossings || status=1; \
	cat build/crossings.log; \
	signoff run signoff/bsw.toml || status=1; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

# the crossings configuration alone, as CI runs it
crossings: layout
	signoff run signoff/crossings.toml
	@cat build/signoff/crossings/spec/table.md

# runs outside CI, recorded in doc/crossings.rst
mismatch: layout
	signoff run mismatch/mismatch.toml -j 4
	@cat build/signoff/mismatch/spec/table.md

powerup: layout
	signoff run powerup/powerup.toml -j 2
	@cat build/signoff/powerup/spec/table.md

# The levels past the rating may stop ngspice, so the table of every run is printed whatever the verdict.
absmax: layout
	status=0; signoff run absmax/absmax.toml -j 2 || status=1; \
	$(PYTHON) tools/absmax_table.py || status=1; \
	exit $$status

# README table, datasheet tables and curves, and the crossings table, from the sign-off run in RUN
datasheet:
	$(PYTHON) tools/readme_table.py $(RUN)
	$(PYTHON) tools/datasheet_table.py $(RUN)
	$(PYTHON) tools/datasheet_plots.py $(RUN)
	$(PYTHON) tools/crossings_table.py $(RUN)

# outside CI: the transistors and the model on the same 64-sample sine at tt
model-check: layout
	signoff sim model_check/model_check.toml model_check --corner tt --out build/signoff/model_check
	@grep -E '^(transistors|model with)' build/signoff/model_check/spec/model_check/tt/command.log

.PHONY: flow seq-netlist

# sequencer through the stock sky130hd flow, in build/flow
flow:
	flow/run.sh

# the flow's synthesised sequencer, typed out again as kit cells for the benches
seq-netlist:
	flow/run.sh --write-netlist
