# Every target runs from the project root. Python comes from a virtual
# environment in build/, so signoff's bench scripts find the same packages.

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG := signoff/halfrail.toml
LOOP_RUN := build/signoff/halfrail.sim.loop/spec/loop/tt

.PHONY: setup test loop signoff crossings layout clean

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/.done

test: setup
	$(PYTHON) -m pytest -q tests

# the whole loop at typical, with a plot of vout and the decision
loop: setup
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m halfrail.plot loop $(LOOP_RUN)/loop.txt doc/loop_tt.png

# the core blocks: build/gds/<block>.gds and doc/layout_<block>.png
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
