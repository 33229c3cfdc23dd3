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

.PHONY: all sequencer wake test check clean layout layout-png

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
