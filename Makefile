PYTHON ?= python3
CONFIG := signoff/sampler.toml

.PHONY: all run test signoff check pending crossings mismatch

all: check

# five input levels and the ground and reference samples at tt, held outputs against the ideal line
run:
	signoff sim $(CONFIG) track --corner tt
	@sed -n '/^held samples/,$$p' build/signoff/sampler.sim.track/spec/track/tt/post.log

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

# runs outside CI, recorded in doc/crossings.rst
crossings:
	signoff run crossings/crossings.toml -j 4
	@cat build/signoff/crossings/spec/table.md

mismatch:
	signoff run mismatch/mismatch.toml -j 4
	@cat build/signoff/mismatch/spec/table.md
