# Merpace PLL macro

PYTHON  ?= python3
CONFIG  := signoff/merpace.toml
BUILD   := build

.PHONY: all rtl layout check test-measure test-logic signoff sim unit crossings cost datasheet tables clean

all: rtl

# compile the logic and its benches
rtl: $(BUILD)/logic_tb.vvp $(BUILD)/search_tb.vvp

$(BUILD)/logic_tb.vvp: rtl/band_select.sv rtl/pll_model.sv benches/logic_tb.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

$(BUILD)/search_tb.vvp: rtl/band_select.sv benches/search_tb.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $^

# tests, then the whole sign-off
check: test-measure test-logic signoff

test-measure:
	$(PYTHON) -m pytest -q tests

# reset test and directed tests of band_select around the model
test-logic:
	mkdir -p $(BUILD)
	$(PYTHON) benches/logic.py $(BUILD)/logic | tee $(BUILD)/logic.log
	grep -q '^failures = 0$$' $(BUILD)/logic.log
	grep -q '^unknown_outputs = 0$$' $(BUILD)/logic.log

# the drawn blocks' configurations run beside the core's, whose closed loops set the time
# They run one job at a time because two fault builds at once race in the kit's PCell library.
# The core's command benches take a core for each simulation from one pool as large as the machine
# (tools/spicerun.py), the closed loops first, so the core asks for more jobs than cores and its
# benches wait for a core rather than share one.
signoff: rtl layout
	signoff run signoff/pfd.toml -j 1 > $(BUILD)/signoff_pfd.log 2>&1 & \
	signoff run signoff/chargepump.toml -j 1 > $(BUILD)/signoff_chargepump.log 2>&1 & \
	signoff run $(CONFIG) -j 12 | tee $(BUILD)/signoff_merpace.log; wait
	@for name in pfd chargepump; do echo "== signoff/$$name.toml"; cat $(BUILD)/signoff_$$name.log; done
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | sed '/^\s*$$/d'
	@for name in pfd chargepump merpace; do \
	    tail -n 1 $(BUILD)/signoff_$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff/$$name.toml did not pass"; exit 1; }; \
	done

# the loop locking at the typical corner, with a plot
sim: rtl
	signoff sim $(CONFIG) lock --corner typical
	cp $(BUILD)/signoff/merpace.sim.lock/spec/lock/typical/lock.png $(BUILD)/lock_typical.png
	@echo "plot: $(BUILD)/lock_typical.png"

# block benches at the typical corner, outside CI
unit:
	for bench in pfd divider vco; do signoff sim benches/blocks.toml $$bench --corner typical || exit 1; done

# each block's shortest bench at the crossings, outside CI
crossings: rtl
	$(PYTHON) tools/crossings.py

# where a closed loop's CPU time goes: a piece of the lock bench's pre-run with blocks taken out, after `make sim`
cost:
	$(PYTHON) tools/core_cost.py

# datasheet plots from the last sign-off run of the core
datasheet:
	$(PYTHON) tools/datasheet_plots.py $(BUILD)/signoff/merpace/spec

# results tables of the README and the datasheet from a sign-off run, named by LABEL
# (make tables LABEL="clean-clone CI run of 6d77282" BUILD=path/to/build/signoff)
tables: BUILD = build/signoff
tables:
	$(PYTHON) tools/results_tables.py $(BUILD) --label "$(LABEL)"

# drawn cells, from their KLayout scripts
layout: $(BUILD)/gds/pfd.gds $(BUILD)/gds/chargepump.gds

$(BUILD)/gds/pfd.gds: layout/pfd.py
	$(PYTHON_EXE) layout/pfd.py $@

$(BUILD)/gds/chargepump.gds: layout/chargepump.py
	$(PYTHON_EXE) layout/chargepump.py

clean:
	rm -rf $(BUILD)
