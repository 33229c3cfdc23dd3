PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
TYPICAL_LIB := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(CELLS)/spice/sky130_fd_sc_hd.spice
SEQUENCER := build/sequencer
CONFIGS := $(wildcard signoff/*.toml)
export TMPDIR := /tmp
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all sequencer sequencer-bench sequencer-reset sequencer-flow layout layout-png wake model mismatch crossings device-voltages plots datasheet test check clean

all: sequencer wake

# SEQUENCER NETLIST
sequencer: $(SEQUENCER)/ditan_sequencer.spice

$(SEQUENCER)/typical.lib: $(TYPICAL_LIB)
	mkdir -p $(SEQUENCER)
	ln -sf $< $@

$(SEQUENCER)/ditan_sequencer.json: rtl/ditan_sequencer.sv scripts/synth_sequencer.ys $(SEQUENCER)/typical.lib
	yosys -q -l $(SEQUENCER)/synth.log scripts/synth_sequencer.ys

$(SEQUENCER)/ditan_sequencer.spice: $(SEQUENCER)/ditan_sequencer.json scripts/map_netlist.py
	$(PYTHON) scripts/map_netlist.py $< $(CELL_SPICE) $@ --top ditan_sequencer --include $(CELL_SPICE) --port-buffer sky130_fd_sc_hd__buf_4

# SEQUENCER CHECKS
# Each runs in its own folder, as the sign-off commands do in theirs.
sequencer-bench:
	tb/run_sequencer.sh bench build/sequencer_bench

sequencer-reset: sequencer
	tb/run_sequencer.sh reset build/sequencer_reset

sequencer-flow:
	flow/run_flow.sh build/sequencer_flow

# CORE LAYOUT
# Always drawn afresh, because Magic paints over a cell left from an earlier run.
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ditan_core.tcl < /dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s build/layout/ditan_core.gds || { tail -20 build/layout/magic.log; echo "no GDS written"; exit 1; }
	@grep "^ditan_core:\|^load array:" build/layout/magic.log

layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/ditan_core.gds doc/ditan_core.png

# BENCHES
wake: sequencer
	signoff sim signoff/ditan.toml wake --corner tt

# The model's parameters come from block runs at the corner; the log beside the figure compares NF, S11 and ready.
model: sequencer
	signoff sim signoff/ditan.toml model --corner tt --out build/model
	@cat build/model/spec/model/tt/model.log

# MISMATCH
# Fixed-seed samples of the balance bench at tt, ss_cold and fs, 1.62 V, 105 C, low resistors, outside CI.
MISMATCH_SAMPLES ?= 200

# signoff sim exits non-zero when a sample misses a row, which is recorded, not stopped at; the
# summaries fail on any sample that printed no figure.
mismatch: sequencer layout
	-signoff sim signoff/ditan.toml balance --corner tt,ss_cold --samples $(MISMATCH_SAMPLES) -j 4 --out build/mismatch
	-signoff sim benches/corners/crossings.toml balance --corner fs_hot_1v62_low --samples $(MISMATCH_SAMPLES) -j 4 --out build/mismatch_skewed
	$(PYTHON) scripts/mismatch_summary.py build/mismatch/spec/balance
	$(PYTHON) scripts/mismatch_summary.py build/mismatch_skewed/spec/balance

# CROSSINGS
# Every bench once at every crossing of the ranges, outside CI; the figures go into the design notes.
CROSSING_BENCHES := gain match noise gate_noise balance stability headroom startup supply power sleep wake

# CROSSING_CORNERS narrows the run, for example to the skewed corners.
CROSSING_CORNERS ?=

crossings: sequencer layout
	signoff sim benches/corners/crossings.toml $(CROSSING_BENCHES) $(if $(CROSSING_CORNERS),--corner $(CROSSING_CORNERS)) -j 4 --out build/crossings 2>&1 | tee build/crossings.log

# DEVICE VOLTAGES
# The wake bench at ff_hot with every analog node saved, and the largest voltage across each device.
VOLTAGE_NETLISTS := $(foreach cell,core buffer bias startup control wake analog,--netlist ip/ditan_$(cell).spice)
VOLTAGE_TOP := --top ditan_analog --path xdut.xanalog --ports 'vdd 0 rf_in out_p out_n xdut.bias_en xdut.start xdut.fast'

device-voltages: sequencer
	mkdir -p build/voltages
	$(PYTHON) scripts/device_voltages.py deck $(VOLTAGE_NETLISTS) $(VOLTAGE_TOP) benches/wake.sp build/voltages/wake.sp
	signoff sim benches/corners/device_voltages.toml wake_voltages --out build/voltages/run 2>&1 | tee build/voltages.log

test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# Every configuration runs whole; the pending list is printed after them.
check: sequencer layout test
	@status=0; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	  $(PYTHON) scripts/bench_times.py $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	$(MAKE) --no-print-directory plots || status=1; \
	exit $$status

# DATASHEET
# Curves and row tables from the last sign-off run under build/signoff, which each plot and table names.
# make check draws the curves into build/plots; make datasheet PLOTS=doc renews the committed ones.
RUN_LABEL ?= signoff run of commit $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)
PLOTS ?= build/plots

plots:
	$(PYTHON) scripts/plots.py build/signoff/ditan $(PLOTS) --label "$(RUN_LABEL)"

datasheet: plots
	$(PYTHON) scripts/datasheet_table.py doc/datasheet.md --run "$(RUN_LABEL)" \
	  --table main signoff/ditan.toml build/signoff/ditan/spec/values.csv \
	  --table crossings signoff/ditan_crossings.toml build/signoff/ditan_crossings/spec/values.csv \
	  --table core signoff/ditan_core.toml build/signoff/ditan_core/spec/values.csv

clean:
	rm -rf build

# NOISE BREAKDOWN
# F - 1 by device group at one corner: make noise-breakdown CORNER=ss_hot [BREAKDOWN_CORNERS=work/explore.toml]
# It runs on the schematics, because the groups are found by instance name and the extracted core renumbers its devices.
CORNER ?= tt
BREAKDOWN_CORNERS ?= signoff/ditan.limits.toml
BREAKDOWN := build/noise_breakdown

.PHONY: noise-breakdown
noise-breakdown:
	$(PYTHON) scripts/noise_breakdown.py config $(BREAKDOWN_CORNERS) $(BREAKDOWN)/noise_breakdown.toml
	signoff sim $(BREAKDOWN)/noise_breakdown.toml noise_breakdown --corner $(CORNER) --schematic --out $(BREAKDOWN)/runs
	@cat $(BREAKDOWN)/runs/spec/noise_breakdown/$(CORNER)/noise_breakdown.md

# GATE RESISTANCE AND CURRENT DENSITY
# Each at its own corner, on the GDS and the records that make layout leaves in build/layout.
.PHONY: gate-noise em rc-check
gate-noise: sequencer layout
	signoff sim signoff/ditan.toml gate_noise --corner ss_hot --out build/gate_noise
	@cat build/gate_noise/spec/gate_noise/ss_hot/gate_noise.md

em: sequencer layout
	signoff sim signoff/ditan.toml em --corner ff_hot --out build/em
	@cat build/em/spec/em/ff_hot/em_table.md

# The noise bench on Magic's RC extraction of the drawn core, outside CI, against gate-noise.
rc-check: sequencer layout
	signoff sim benches/corners/rc_check.toml noise --corner ss_hot --out build/rc_check
