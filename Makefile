# isospan make targets

CORNER ?= tt
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff pending loop model clean

check: test signoff pending

# Unit tests of the measurement code, the benches and the logic
test:
	$(PYTHON) -m pytest -q tests

# Sign-off on every configuration
signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS); \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Whole transistor loop at one corner
loop:
	signoff sim signoff/isospan.toml loop_full --corner $(CORNER)
	@mkdir -p doc/plots
	@png=$$(find build/signoff -path '*loop_full*' -name lock_$(CORNER).png | head -n 1); \
	  test -n "$$png" || { echo "loop: the run wrote no lock_$(CORNER).png"; exit 1; }; \
	  cp "$$png" doc/plots/lock_$(CORNER).png; \
	  echo "loop: wrote doc/plots/lock_$(CORNER).png"

# Model fitted at one corner, then its phase step (RECORD=run.json compares a transistor run)
model:
	signoff sim signoff/isospan.toml model --corner $(CORNER) --samples 0
	cp build/signoff/isospan.sim.model/spec/model/$(CORNER)/model_$(CORNER).json model/corners/$(CORNER).json
	$(PYTHON) benches/model_step.py model/corners/$(CORNER).json $(RECORD)

clean:
	rm -rf build
