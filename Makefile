# Every target runs from the project root. Python comes from a virtual
# environment in build/, so signoff's bench scripts find the same packages.

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG := signoff/halfrail.toml
LOOP_RUN := build/signoff/halfrail.sim.loop/spec/loop/tt

# the drawn core, which every configuration and loop run simulates from its extraction
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
CORE_GDS := $(foreach cell,comparator divider clock_gate nonoverlap,build/gds/$(cell).gds)

.PHONY: setup test loop signoff crossings layout datasheet model-test clean

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/.done

test: setup model-test
	$(PYTHON) -m pytest -q tests

# the whole loop at typical, with a plot of vout and the decision
loop: setup $(CORE_GDS)
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m halfrail.plot loop $(LOOP_RUN)/loop.txt doc/loop_tt.png

# the real-number model of the skip loop and its self-checking testbench
MODEL_DIR := build/model

model-test:
	mkdir -p $(MODEL_DIR)
	iverilog -g2012 -Wall -o $(MODEL_DIR)/tb_halfrail.vvp -s tb_halfrail model/halfrail.sv model/tb_halfrail.sv
	vvp -n $(MODEL_DIR)/tb_halfrail.vvp | tee $(MODEL_DIR)/tb_halfrail.log
	grep -q '^failures = 0$$' $(MODEL_DIR)/tb_halfrail.log

# the core blocks: build/gds/<block>.gds and doc/layout_<block>.png
# layout always draws again, because a planted layout fault patches core.py in a copy
layout:
	$(KLAYOUT) layout/core.py
	$(KLAYOUT) layout/cout_unit.py

$(CORE_GDS) &: layout/core.py
	$(KLAYOUT) layout/core.py

signoff: setup $(CORE_GDS)
	signoff run $(CONFIG)

# tables and curves of doc/datasheet.rst from the last signoff run
datasheet: setup
	$(PYTHON) -m halfrail.datasheet build/signoff/halfrail doc

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's
# ranges, two simulations at a time. Passives can't be moved by --at, so the
# passive crossings are corners of a configuration written under build/.
CROSS_DIR := build/crossings
CROSS_CONFIG := $(CROSS_DIR)/crossings.toml
CROSS_BENCHES := comparator phases divider gate_edges comparator_startup stage vin_alone
CROSSINGS := ss_cold_high ff_hot_low ss_passives_fast ff_passives_slow
# corner, then the values that --at moves off it (none for the passive crossings)
CROSS_AT_ss_cold_high := ss_cold temp= vdd=3.63 vcore=1.32
CROSS_AT_ff_hot_low := ff_cold temp=105 vdd=2.97 vcore=1.08
CROSS_AT_ss_passives_fast := ss_passives_fast temp= vdd= vcore=
CROSS_AT_ff_passives_slow := ff_passives_slow temp= vdd= vcore=
CROSS_RUNS := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSSINGS),$(CROSS_DIR)/$(b).$(c).rc))

crossings: setup $(CORE_GDS)
	rm -rf $(CROSS_DIR)
	mkdir -p $(CROSS_DIR)
	$(MAKE) --no-print-directory -j2 $(CROSS_RUNS)
	$(MAKE) --no-print-directory $(CROSS_DIR)/summary.md

$(CROSS_CONFIG):
	mkdir -p $(CROSS_DIR)
	printf '%s\n' \
	  'include = "$(CONFIG)"' \
	  '' \
	  '[[corner]]' 'name = "ss_passives_fast"' 'process = "ss"' 'vdd = 2.97' 'temp = -40' \
	  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' 'params = {vcore = 1.08}' \
	  '' \
	  '[[corner]]' 'name = "ff_passives_slow"' 'process = "ff"' 'vdd = 3.63' 'temp = -40' \
	  'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = {vcore = 1.32}' > $@

# a run that fails is kept with its exit code and log, never repeated
$(CROSS_DIR)/%.rc: $(CROSS_CONFIG)
	bench=$$(echo $* | cut -d. -f1); \
	set -- $(CROSS_AT_$(lastword $(subst ., ,$*))); corner=$$1; shift; args="--corner $$corner"; \
	for setting in "$$@"; do \
	  name=$${setting%%=*}; value=$${setting#*=}; \
	  if [ -n "$$value" ] && { [ $$name = temp ] || grep -q "{$$name" benches/$$bench.sp; }; then \
	    args="$$args --at $$setting"; fi; \
	done; \
	echo "signoff sim $(CROSS_CONFIG) $$bench $$args -j 1 --samples 0 --out $(CROSS_DIR)/$*" > $(CROSS_DIR)/$*.command; \
	status=0; signoff sim $(CROSS_CONFIG) $$bench $$args -j 1 --samples 0 --out $(CROSS_DIR)/$* \
	  > $(CROSS_DIR)/$*.log 2>&1 || status=$$?; \
	echo $$status > $@

$(CROSS_DIR)/summary.md: $(CROSS_RUNS)
	{ echo '| Bench | Crossing | Exit | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |'; \
	  echo '|---|---|---|---|---|---|---|---|---|---|---|'; \
	  for bench in $(CROSS_BENCHES); do for crossing in $(CROSSINGS); do \
	    run=$(CROSS_DIR)/$$bench.$$crossing; table=$$run/spec/table.md; \
	    rows=$$(tail -n +3 $$table 2>/dev/null); \
	    if [ -z "$$rows" ]; then \
	      echo "| $$bench | $$crossing | $$(cat $$run.rc) | no judged row | | | | | | | FAIL: see $$run.log |"; \
	    else echo "$$rows" | sed "s/^|/| $$bench | $$crossing | $$(cat $$run.rc) |/"; fi; \
	  done; done; } > $@
	cat $@

clean:
	rm -rf build
