# lubber-retimer receive slice

PYTHON ?= python3
CONFIGS := signoff/rx.toml signoff/ctle.toml
CORNER ?= tt
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all build gds layout layout-plot sim channel plots test signoff check lane model logic bench crossing ctle-offset sweeps case-params flow flow-plot clean

all: build

# compile and synthesise the logic, compile the model around it in Verilator
# (the logic bench compiles the model in Icarus for its four-state case)
build: build/rtl/rx_logic.vvp build/rtl/synth.log sim layout

build/rtl/rx_logic.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s rx_logic $(RTL)

build/rtl/synth.log: $(RTL)
	@mkdir -p $(@D)
	yosys -q -l $@ -p "read_slang $(RTL); synth -top rx_logic; check -assert; stat"

# draw the CTLE with the kit's PCells into build/gds/ctle.gds, extract it and
# merge its parallel transistors into the netlist that the rx benches simulate
KLAYOUT_BATCH := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
KLAYOUT := $(KLAYOUT_BATCH) -r

gds:
	$(KLAYOUT) layout/ctle.py

layout: gds
	signoff extract signoff/ctle.toml ctle
	$(PYTHON) layout/merge_fingers.py build/extracted/ctle.spice build/extracted/ctle_merged.spice

# the committed picture of the drawn CTLE
layout-plot: gds
	$(KLAYOUT_BATCH) -rd plot=ctle -r layout/plot.py

# the logic through the kit's stock OpenROAD flow into build/flow, then its
# re-timing at the slow and fast corners, one session each
FLOW_THREADS ?= 2

flow:
	flow/run build/flow $(FLOW_THREADS)
	$(PYTHON) benches/flow.py --work build/flow

# the committed picture of the routed logic
flow-plot:
	$(KLAYOUT_BATCH) -rd plot=logic -r layout/plot.py

# the Verilator binaries of the model and the logic bench, kept under a digest of their sources
sim:
	$(PYTHON) model/simulate.py

# regenerate the committed channel netlist from its fit
channel:
	$(PYTHON) channel/fit.py

plots: gds
	$(PYTHON) channel/plot.py
	$(PYTHON) benches/plot_ctle.py

# project tests
test: build
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration, side by side; each log is printed whole when all end
signoff: build
	@mkdir -p build/logs
	@pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "== pending"; cat signoff/pending; \
	exit $$status

# the tests run beside the sign-off, which starts with the longest benches
check: build
	$(MAKE) --no-print-directory -j2 test signoff

# one bench at one corner while designing
bench:
	signoff sim signoff/rx.toml $(BENCH) --corner $(CORNER)

lane:
	signoff sim signoff/rx.toml lane --corner $(CORNER)

model:
	signoff sim signoff/rx.toml model --corner $(CORNER)

logic:
	signoff sim signoff/rx.toml logic --corner tt

# one block bench at a crossed corner, outside CI
crossing:
	signoff sim benches/crossings.toml $(BENCH) --corner $(CORNER)

# the CTLE offset at tt on the per-finger extraction of make layout, over the
# ctle_offset row's seeds 1 to 30 and seeds 101 to 130, three runs at a time, outside CI
ctle-offset:
	$(PYTHON) benches/ctle_offset_spread.py --jobs 3

# long model runs at tt, ss and ff, outside CI
sweeps:
	$(PYTHON) model/sweeps.py --jobs 4

# the ripple group alone, on the parameter files of RIPPLE_PARAMS, outside CI
RIPPLE_PARAMS ?= tests/cases/model_params
.PHONY: ripple
ripple:
	$(PYTHON) model/sweeps.py --groups ripple --params $(RIPPLE_PARAMS) --jobs 2

# the model parameter files of the logic bench and the sweeps, from seven model
# benches on the cells of the tree, outside CI
case-params:
	$(PYTHON) model/case_params.py --jobs 4

clean:
	rm -rf build
