PYTHON ?= python3
CONFIG := signoff/sampler.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all run test layout signoff check pending

all: check

# five input levels and the ground and reference samples at tt, held outputs against the ideal line
run:
	signoff sim $(CONFIG) track --corner tt

test:
	$(PYTHON) -m pytest -q tests

layout: build/layout/bsw_core.gds

build/layout/bsw_core.gds: layout/bsw_core.tcl
	rm -rf build/layout
	mkdir -p build
	$(MAGIC) layout/bsw_core.tcl > build/bsw_core_layout.log 2>&1 || (tail -20 build/bsw_core_layout.log; exit 1)
	test -s $@

# both configurations, each to its verdict, before make fails
signoff: layout
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/bsw.toml || status=1; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending
