SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps sim check test signoff icmr ron clean

all: check

deps:
	@bash tools/install_deps.sh

# the main job: the S/H at the typical corner
sim: deps
	$(SIGNOFF) sim signoff/ota.toml sh --corner tt

# what CI runs
check: test signoff

test: deps
	python3 -m pytest -q tests

signoff: deps
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done

# input window of the pair types at 1.62 V, ss, -40 C
icmr: deps
	$(SIGNOFF) sim signoff/ota.toml icmr --corner ss_cold

# S/H switch on-resistance at 1.62 V, ss, both temperatures
ron: deps
	$(SIGNOFF) sim signoff/ota.toml ron --corner ss_cold
	$(SIGNOFF) sim signoff/ota.toml ron --corner ss_hot

clean:
	rm -rf build
