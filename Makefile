# isospan make targets

CORNER ?= tt
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff pending loop model sweep clean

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

# Model fitted at one corner, then its phase step against the loop bench's ten transistor cycles where they exist
RECORD ?= $(wildcard build/signoff/isospan.sim.loop/spec/loop/$(CORNER)/loop_transistor_records.json)

model:
	-signoff sim signoff/isospan.toml model --corner $(CORNER) --samples 0
	cp build/signoff/isospan.sim.model/spec/model/$(CORNER)/model_$(CORNER).json model/corners/$(CORNER).json
	$(PYTHON) benches/model_step.py model/corners/$(CORNER).json $(RECORD)

# Jitter estimate by source at one corner, with its phase noise plot
.PHONY: noise
noise:
	signoff sim signoff/isospan.toml noise --corner $(CORNER)
	@mkdir -p doc/plots
	cp build/signoff/isospan.sim.noise/spec/noise/$(CORNER)/phase_noise_$(CORNER).png doc/plots/phase_noise_$(CORNER).png

# Tuning curves of the vco bench at one corner, 125 C solid and -40 C dashed
# A missed row must not stop the plot, so the run's verdict is ignored here.
.PHONY: tuning
tuning:
	-signoff sim signoff/isospan.toml vco --corner $(CORNER)
	@mkdir -p doc/plots
	cp build/signoff/isospan.sim.vco/spec/vco/$(CORNER)_temp_125/tuning.png doc/plots/tuning_$(CORNER).png

# Logic bench: cocotb cases around the loop model and the reset test
.PHONY: logic
logic:
	$(PYTHON) benches/logic.py

# Long runs outside sign-off, with their records in doc/sweeps
.PHONY: sweep
sweep:
	$(PYTHON) benches/sweep.py

clean:
	rm -rf build
