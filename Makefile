PYTHON ?= python3
CONFIG := signoff/sampler.toml

.PHONY: all run test signoff check pending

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
