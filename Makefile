PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/npath_rx.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT ?= klayout
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all deps test check model layout extracted layout-png figures nic-share bench-times crossed-corners rx-mismatch divider-start power-split datasheet-curves desense-point datasheet-values datasheet-plots clean

all: check

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

# The whole sign-off run of every configuration, each bench at every corner with its mismatch samples
# The configurations run side by side, because the core's DRC and LVS run on one thread.
# One job a core. Each ngspice run is one thread, and desense runs two. With two and a half
# jobs a core the same runs took 40.5 minutes and 249 CPU-min on 8 cores, against about 34
# minutes with one and a half (doc/bench_speed.md).
SIGNOFF_JOBS ?= $(shell nproc)

check:
	$(MAKE) --no-print-directory -j3 test model extracted
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config > build/$$name.log 2>&1; echo $$? > build/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/$$name.log; \
		[ "$$(cat build/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# The real-number model and its testbench under Verilator, which the model benches run
MODEL_SOURCES = model/npath_rx_model.sv model/npath_rx_tb.sv

model: build/model/npath_rx_tb

build/model/npath_rx_tb: $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --binary -Wall --timing -O3 --top-module npath_rx_tb -Mdir build/model/obj -o npath_rx_tb $(MODEL_SOURCES) > build/model/verilator.log
	cp build/model/obj/npath_rx_tb $@

layout:
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/npath_core.py

# Magic's extraction of the core with its gate fingers merged into multi-finger devices,
# which both configurations simulate
extracted: layout
	$(SIGNOFF) extract layout/extract.toml npath_core
	$(PYTHON) tools/merge_fingers.py build/extracted/npath_core.spice build/extracted/npath_core_merged.spice

layout-png: layout
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/png.py

# Main figures of the receiver at tt, from the schematic
figures: deps extracted
	$(SIGNOFF) sim $(CONFIG) rx_1g --corner tt
	$(SIGNOFF) sim $(CONFIG) rx_300m --corner tt

# The NIC's share is taken on the schematic core, whose nic_core can be edited
nic-share: deps
	$(SIGNOFF) sim $(CONFIG) rx_1g --corner tt --schematic
	$(PYTHON) tools/nic_share.py --corner tt

bench-times:
	$(PYTHON) tools/bench_times.py build/signoff/npath_rx

# Runs outside CI, three ngspice runs at a time
SWEEP_JOBS ?= 3

crossed-corners: deps extracted
	$(SIGNOFF) run -j $(SWEEP_JOBS) sweeps/crossed_loops.toml
	$(SIGNOFF) run -j $(SWEEP_JOBS) sweeps/crossed.toml

rx-mismatch: deps extracted
	$(SIGNOFF) run -j $(SWEEP_JOBS) sweeps/rx_mismatch.toml

divider-start: deps
	$(SIGNOFF) run -j $(SWEEP_JOBS) sweeps/divider_start.toml

# Supply power of each block at tt, one ngspice run
power-split: deps extracted
	$(SIGNOFF) sim sweeps/power_split.toml power_split --corner tt

# Model sweeps at tt for the datasheet, recorded in doc/records
datasheet-curves: deps model extracted
	$(SIGNOFF) sim sweeps/datasheet.toml model_curves --corner tt

# Transistor gain against blocker power at LO + 40 MHz, tt, five runs side by side
desense-point: deps extracted
	$(SIGNOFF) sim -j 5 sweeps/desense_point.toml desense_point --corner tt --out build/desense_point
	$(PYTHON) tools/desense_point.py build/desense_point/spec/values.csv doc/records/transistor_desense_1g.csv \
		--label "make desense-point on $(shell git describe --always --dirty), extracted core"

# The sign-off values that the plots mark as transistor points, from a whole run's folder
VALUES ?= build/signoff/npath_rx/spec/values.csv
VALUES_RUN ?= signoff run of signoff/npath_rx.toml on $(shell git describe --always --dirty)

datasheet-values:
	{ echo "# make datasheet-values from the $(VALUES_RUN)"; cat $(VALUES); } > doc/records/signoff_values.csv

# The datasheet's plots from the records in doc/records
datasheet-plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements-doc.txt
	$(PYTHON) tools/datasheet_plots.py doc/records doc/plots

clean:
	rm -rf build
