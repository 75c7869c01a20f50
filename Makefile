# sundial-sar build

PYTHON ?= python3
CONFIG ?= signoff/adc.toml
BENCH ?= converter
CORNER ?= tt_27C_1v80

CELLS := comparator sr_latch clock_gate bootstrap_switch dac_switch buffer_chain
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists cosim test sim check scurve clean

all: netlists cosim

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch scripts/netlist_leaf.py
	$(PYTHON) scripts/netlist_leaf.py $< $@

cosim: build/cosim/sar_cosim.so

build/cosim/sar_cosim.so: rtl/sar_logic.sv rtl/sar_cosim.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner, no mismatch
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

check: all
	signoff run $(CONFIG)

# transient check of the comparator noise estimate, a few minutes, not part of CI
scurve: netlists
	$(PYTHON) benches/comparator_scurve.py

clean:
	rm -rf build
