# sundial-sar build

PYTHON ?= python3
CONFIG ?= signoff/adc.toml
BENCH ?= converter
CORNER ?= tt_27C_1v80

CELLS := comparator sr_latch clock_gate bootstrap_switch top_clamp dac_switch buffer_chain
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LYP ?= $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

CROSSED := sf_n40C_1v62,sf_125C_1v98,fs_n40C_1v62,fs_125C_1v98,ss_n40C_1v98,ss_125C_1v98,ff_n40C_1v62,ff_125C_1v62,ff_n40C_1v98,ss_125C_1v62_passives_low,ff_125C_1v98_passives_high
CROSSED_BENCHES := comparator_delay comparator_noise cdac_settling sampler startup converter
JOBS ?= $(shell nproc)

.PHONY: all netlists cosim layout flow layout-png plots test sim check crossed scurve clean

all: netlists cosim layout flow

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch scripts/netlist_leaf.py
	$(PYTHON) scripts/netlist_leaf.py $< $@

cosim: build/cosim/sar_cosim.so

build/cosim/sar_cosim.so: rtl/sar_logic.sv rtl/sar_cosim.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

# SAR register routed on sky130hd (a few minutes)
flow: build/flow/results/sky130hd/sar_logic/base/6_final_tt.sdf

build/flow/results/sky130hd/sar_logic/base/6_final_tt.sdf: rtl/sar_logic.sv scripts/flow.sh \
		flow/config.mk flow/constraint.sdc flow/cts.tcl flow/load.tcl flow/sdf.tcl
	bash scripts/flow.sh build/flow

# comparator, SR latch and clock gate, redrawn every time (seconds)
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/comparator.tcl > magic.log 2>&1
	test -s build/layout/comparator.mag && test -s build/layout/sr_latch.mag && test -s build/layout/clock_gate.mag && test -s build/layout/comparator.gds

# doc/comparator_layout.png is made by this target
layout-png: layout
	QT_QPA_PLATFORM=offscreen klayout -z -nc -rx -r layout/png.py \
		-rd gds=build/layout/comparator.gds -rd png=doc/comparator_layout.png -rd lyp=$(LYP)

# doc/datasheet_*.png and the datasheet's tables of figures and of power, from the last `make check` (RUN names it)
plots:
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/adc --out doc --name "$(RUN)"
	$(PYTHON) scripts/timing_diagram.py build/signoff/adc/spec/converter/$(CORNER) --out doc/datasheet_timing.png

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner, no mismatch
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

check: all
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# each block's short bench once at the crossed corners, outside CI
# A missed row is a record here, not a stop, so the table is written whatever sim returns.
crossed: all
	-signoff sim benches/crossed_corners.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/crossed
	$(PYTHON) scripts/crossed_table.py benches/crossed_corners.toml build/crossed/spec/values.csv $(CROSSED) > build/crossed/table.md

# transient check of the comparator noise estimate, a few minutes, not part of CI
scurve: netlists
	$(PYTHON) benches/comparator_scurve.py

clean:
	rm -rf build
