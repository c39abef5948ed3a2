# Malrit build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_RTL := rtl/malrit_clock_gate.sv rtl/malrit_count.sv rtl/malrit_ctrl.sv rtl/malrit_logic.sv
LOGIC_MODELS := $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v
PYTHON ?= python3

# ngspice lowercases the d_cosim path, so the object is reached through a lower-case folder
COSIM_DIR := $(shell echo '$(CURDIR)/build/logic' | tr 'A-Z' 'a-z' | grep -qx '$(CURDIR)/build/logic' \
	&& echo '$(CURDIR)/build/logic' || echo /tmp/malrit-cosim-$$(echo '$(CURDIR)' | cksum | cut -d' ' -f1))

.PHONY: all setup logic tables core layout extract layout-plot test signoff demo blocks seeds crossings carry-steps nand-share start-phases search model-records clean

all: logic tables core layout extract

# The core as one schematic, for its own configuration
CORE_CELLS := cells/ring_inv.spice cells/ring_nand.spice cells/trim_unit.spice cells/level_tap.spice cells/tspc_tff.spice \
	cells/ring.spice cells/core.spice

core: build/core/core.spice

build/core/core.spice: $(CORE_CELLS)
	mkdir -p build/core
	{ echo '* Ring core, joined from cells/ by make'; for cell in $^; do echo; cat $$cell; done; } > $@

# The core drawn in gdstk, and its plot
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	$(PYTHON) layout/core.py $@

# Magic's extraction through signoff, with each device's fingers merged for simulation
extract: build/layout/core_merged.spice

build/layout/core_merged.spice: build/layout/core.gds build/core/core.spice scripts/merge_fingers.py
	signoff extract -D merged= signoff/core.toml core
	$(PYTHON) scripts/merge_fingers.py build/extracted/core.spice $@

layout-plot: build/layout/core.gds scripts/plot_layout.py
	$(PYTHON) scripts/plot_layout.py build/layout/core.gds doc/plots/core_layout.png

# Python packages that the scripts and tests import
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Control and counter on the kit's standard cells
logic: build/logic/malrit_logic.spice build/logic/malrit_logic_cosim.vvp \
       build/logic/malrit_logic_cosim_rtl.vvp build/logic/logic_cosim.inc build/logic/logic_pins.inc

build/logic/malrit_logic.v build/logic/malrit_logic.json &: $(LOGIC_RTL) scripts/synth_logic.ys
	mkdir -p build/logic
	ln -sf $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/logic/stdcell.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s scripts/synth_logic.ys

build/logic/malrit_logic.spice: build/logic/malrit_logic.json scripts/logic_spice.py
	$(PYTHON) scripts/logic_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

build/logic/malrit_logic_cosim.vvp: build/logic/malrit_logic.v benches/logic_cosim.sv
	iverilog -g2012 -s malrit_logic_cosim -o $@ $(LOGIC_MODELS) $^ 2> build/logic/cosim_build.log \
	    || { cat build/logic/cosim_build.log; exit 1; }

build/logic/malrit_logic_cosim_rtl.vvp: $(LOGIC_RTL) benches/logic_cosim.sv
	iverilog -g2012 -s malrit_logic_cosim -o $@ $^

# The input pins that the synthesised netlist hangs on each input net, at Liberty capacitance
build/logic/logic_pins.inc: build/logic/malrit_logic.json scripts/logic_pins.py scripts/logic_spice.py
	$(PYTHON) scripts/logic_pins.py $< build/logic/stdcell.lib $@

build/logic/logic_cosim.inc: benches/logic_cosim.inc build/logic/malrit_logic_cosim.vvp build/logic/logic_pins.inc
	mkdir -p $(COSIM_DIR)
	[ '$(COSIM_DIR)' = '$(CURDIR)/build/logic' ] || cp build/logic/malrit_logic_cosim.vvp $(COSIM_DIR)/
	{ sed 's#$$ROOT/build/logic#$(COSIM_DIR)#g' $<; echo; cat build/logic/logic_pins.inc; } > $@

# Sizing tables swept in ngspice
tables: build/tables/delay_tt_27.csv

build/tables/delay_tt_27.csv: scripts/tables.py
	$(PYTHON) scripts/tables.py build/tables

# Block decks of the header, output latch and pulse latch at three corners
BLOCK_BENCHES := header_tb output_latch_tb pulse_latch_tb
BLOCK_CORNERS := tt:tt:1.2:27 ss_cold:ss:1.08:-40 ff_hot:ff:1.32:85

blocks:
	@set -e; for bench in $(BLOCK_BENCHES); do for spec in $(BLOCK_CORNERS); do \
	  corner=$${spec%%:*}; rest=$${spec#*:}; process=$${rest%%:*}; rest=$${rest#*:}; \
	  supply=$${rest%%:*}; temp=$${rest#*:}; run=build/blocks/$${bench}_$$corner; \
	  mkdir -p $$run; cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$run/; \
	  sed -e "s/^\.lib cornerMOSlv\.lib mos_tt$$/.lib cornerMOSlv.lib mos_$$process/" \
	      -e "s/^\.param vsup=1\.2$$/.param vsup=$$supply/" -e "s/^\.temp 27$$/.temp $$temp/" \
	      benches/blocks/$$bench.sp > $$run.sp; \
	  grep -qx ".lib cornerMOSlv.lib mos_$$process" $$run.sp && grep -qx ".param vsup=$$supply" $$run.sp \
	    && grep -qx ".temp $$temp" $$run.sp || { echo "$$bench: corner lines not found"; exit 1; }; \
	  echo "$$bench at $$corner"; \
	  (cd $$run && PDK=ihp-sg13g2 ngspice -b ../$${bench}_$$corner.sp > $$bench.log 2>&1) \
	    && grep -q '^Total analysis time' $$run/$$bench.log \
	    || { echo "$$bench at $$corner failed, see $$run/$$bench.log"; exit 1; }; \
	  grep -E '^[a-z_]+ = |^Total analysis time' $$run/$$bench.log; \
	done; done

# Untrimmed spread of the 12 mismatch seeds of the drawn core at every corner, from which the
# trim range rows take their sigma; each seed runs the ring bench's own search. About 40
# CPU-minutes a corner, outside CI.
seeds: extract
	@set -e; for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/core.toml ring --corner $$corner --samples 12 > build/seeds_$$corner.log 2>&1 \
	    || { echo "seeds at $$corner failed, see build/seeds_$$corner.log"; exit 1; }; \
	  $(PYTHON) scripts/seed_spread.py build/signoff/core.sim.ring/spec/ring $$corner | tee build/seeds_$$corner.txt; \
	done

# Each block's shortest bench at the crossings of process, supply and temperature, outside CI;
# writes doc/crossings.rst
crossings: extract
	$(PYTHON) scripts/crossings.py

# Trim step at each carry of the binary bits on the extracted core at ss, 1.08 V, 85 C, two runs
# at a time, outside CI; writes doc/carry_steps.rst
carry-steps: extract
	$(PYTHON) scripts/carry_steps.py

# A 0.9 ns conversion of the whole macro at four phases of the clock at ss_cold, two runs at a
# time, outside CI; writes doc/start_phases.rst
start-phases: extract logic
	$(PYTHON) scripts/start_phases.py

# The product's trim search on whole-macro conversions at tt, on the nominal die and on the ring
# bench's seed farthest from 14 ps at code 128, then 0.7, 0.9 and 1.1 ns on that seed at its code,
# two runs at a time, outside CI; writes doc/search_record.rst. With --corner tt the ring's rows of
# the other corners are judged on tt figures and miss, so signoff's exit status is not used, and the
# script checks each seed's run itself.
search: extract logic
	mkdir -p build/search
	signoff sim signoff/malrit.toml ring --corner tt --samples 12 -j 2 --out build/search/ring > build/search/ring.log 2>&1 || true
	$(PYTHON) scripts/search_macro.py build/search/ring/spec/ring

# Shrink of the extracted core at code 128 as designed and with both NANDs at beta 1, outside
# CI; writes doc/nand_share.rst
nand-share: extract
	$(PYTHON) scripts/nand_share.py build/layout/core_merged.spice doc/nand_share.rst

# The model bench at tt, ss_cold and ff_hot, each at -40, 0, 27, 55 and 85 C with its process and
# supply held, two corners at a time, outside CI; writes doc/model_record.rst and the transfer
# curves in build/records
model-records: extract
	$(PYTHON) scripts/model_records.py

# Project tests
test: setup
	$(PYTHON) -m pytest -q tests

# Whole sign-off run
signoff: logic
	signoff run signoff/malrit.toml
	signoff run signoff/core.toml

# Three conversions at typical, codes printed
demo: setup logic
	$(PYTHON) scripts/demo.py

clean:
	rm -rf build spec
