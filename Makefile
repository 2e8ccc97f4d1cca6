PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/npath_rx.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps test check figures nic-share bench-times crossed-corners rx-mismatch divider-start clean

all: check

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

# The whole sign-off run of every configuration, each bench at every corner with its mismatch samples
check: test
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# Main figures of the receiver at tt, from the schematic
figures: deps
	$(SIGNOFF) sim $(CONFIG) rx_1g --corner tt
	$(SIGNOFF) sim $(CONFIG) rx_300m --corner tt

nic-share:
	$(PYTHON) tools/nic_share.py --corner tt

bench-times:
	$(PYTHON) tools/bench_times.py build/signoff/npath_rx

# Runs outside CI, three ngspice runs at a time
SWEEP_JOBS ?= 3

crossed-corners: deps
	$(SIGNOFF) run -j $(SWEEP_JOBS) sweeps/crossed.toml

rx-mismatch: deps
	$(SIGNOFF) run -j $(SWEEP_JOBS) sweeps/rx_mismatch.toml

divider-start: deps
	$(SIGNOFF) run -j $(SWEEP_JOBS) sweeps/divider_start.toml

clean:
	rm -rf build
