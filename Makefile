PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
TYPICAL_LIB := $(CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(CELLS)/spice/sky130_fd_sc_hd.spice
SEQUENCER := build/sequencer
CONFIGS := $(wildcard signoff/*.toml)
export TMPDIR := /tmp

.PHONY: all sequencer wake test check clean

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

# BENCHES
wake: sequencer
	signoff sim signoff/ditan.toml wake --corner tt

test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# Every configuration runs whole; the pending list is printed after them.
check: sequencer test
	@status=0; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	  $(PYTHON) scripts/bench_times.py $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# NOISE BREAKDOWN
# F - 1 by device group at one corner: make noise-breakdown CORNER=ss_hot [BREAKDOWN_CORNERS=work/explore.toml]
CORNER ?= tt
BREAKDOWN_CORNERS ?= signoff/ditan.limits.toml
BREAKDOWN := build/noise_breakdown

.PHONY: noise-breakdown
noise-breakdown:
	$(PYTHON) scripts/noise_breakdown.py config $(BREAKDOWN_CORNERS) $(BREAKDOWN)/noise_breakdown.toml
	signoff sim $(BREAKDOWN)/noise_breakdown.toml noise_breakdown --corner $(CORNER) --out $(BREAKDOWN)/runs
	@cat $(BREAKDOWN)/runs/spec/noise_breakdown/$(CORNER)/noise_breakdown.md
