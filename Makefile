PYTHON ?= python3
CONFIG := signoff/gull_radix.toml
CORNERS := tt ss_cold ss_hot ff_hot
COSIM := build/rtl/logic_cosim.vvp
RTL := rtl/gull_radix_logic.sv rtl/gull_radix_calibration.sv rtl/gull_radix_encoder.sv rtl/gull_radix_clock_gate.sv

.PHONY: all test unit rtl-check rtl-test signoff ramp-tt blocks crossings mismatch delay-range clean

all: $(COSIM)

$(COSIM): $(RTL) benches/cosim/logic_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

rtl-check: $(RTL)
	verilator --lint-only -Wall $(RTL)
	yosys -q -p "read_slang $(RTL); synth -top gull_radix_logic; check -assert"

unit:
	$(PYTHON) -m unittest discover -s tests

rtl-test: $(RTL) tests/rtl/sequencer_tb.sv tests/rtl/reset_tb.sv
	mkdir -p build/tests
	iverilog -g2012 -Wall -o build/tests/sequencer_tb $(RTL) tests/rtl/sequencer_tb.sv
	vvp -n build/tests/sequencer_tb
	iverilog -g2012 -Wall -o build/tests/reset_tb $(RTL) tests/rtl/reset_tb.sv
	vvp -n build/tests/reset_tb

test: all unit rtl-check rtl-test

signoff: all extracted
	signoff run signoff/mdac_core.toml
	signoff run $(CONFIG)

ramp-tt: all extracted
	signoff sim $(CONFIG) ramp --corner tt

# each block's shortest bench at the corners and their crossings, outside ci
blocks: all
	for bench in clockgen comparator switches ota bias; do \
	  for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) block_$$bench --corner $$corner || true; \
	  done; \
	done

# each block's shortest bench at the crossings of the ranges, outside ci; results go to doc/crossings.rst
CROSSINGS := ss_cold_high ff_hot_low ss_bcs ff_wcs
crossings: all
	for bench in clockgen comparator switches ota bias; do \
	  for corner in $(CROSSINGS); do \
	    signoff sim crossings/gull_radix.toml block_$$bench --corner $$corner --out build/crossings/$$bench.$$corner || true; \
	  done; \
	done
	signoff sim crossings/gull_radix.toml late --corner ss_bcs --out build/crossings/late.ss_bcs || true

# eight fixed mismatch seeds at tt on the comparator and the ota, outside ci
mismatch: all
	for bench in comparator ota; do \
	  signoff sim $(CONFIG) block_$$bench --corner tt --samples 8 -j 4 --out build/mismatch/$$bench || true; \
	done

# the loop bench with the routed logic's clock-to-control delay at both ends of its range (flow.control_delay_*),
# at each corner, outside ci; results go to doc/notes.rst
DELAY_RANGE ?= 0.5n,2n
delay-range: all extracted
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) loop --corner $$corner --at logic_delay=$(DELAY_RANGE) -j 2 --out build/delay/$$corner || true; \
	done

# the drawn mdac core and its picture; PDK_ROOT must point at the kit
.PHONY: layout layout-png
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout: build/layout/mdac_core.gds

build/layout/mdac_core.gds: layout/mdac_core.py
	$(KLAYOUT_PYTHON) layout/mdac_core.py $@

layout-png: doc/mdac_core_layout.png

doc/mdac_core_layout.png: build/layout/mdac_core.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@ -rd layers=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# the drawn core as the loop benches simulate it: magic's extraction with parallel fingers merged
.PHONY: extracted
extracted: build/extracted/mdac_core.merged.spice

build/extracted/mdac_core.merged.spice: build/layout/mdac_core.gds gullradix/merge.py
	signoff extract signoff/mdac_core.toml mdac_core
	$(PYTHON) -m gullradix.merge build/extracted/mdac_core.spice -o $@

clean:
	rm -rf build

# the logic's route into build/flow/work, which the flow and power benches read, and the picture of its layout
.PHONY: flow logic-png doc-figures
flow:
	flow/run.sh

logic-png: doc/logic_layout.png

LOGIC_GDS ?= build/flow/work/results/ihp-sg13g2/gull_radix/base/6_final.gds
doc/logic_layout.png: layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$(LOGIC_GDS) -rd png=$@ -rd layers=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
	$(PYTHON) -c "from PIL import Image; Image.open('$@').convert('RGB').quantize(64).save('$@', optimize=True)"

# the datasheet's curves and table of characteristics from a whole run's folder, outside ci
RUN ?= build/signoff/gull_radix
RUN_NAME ?= a whole run of this revision
doc-figures:
	$(PYTHON) doc/plots.py $(RUN) --out doc
	$(PYTHON) doc/characteristics.py $(RUN) --run "$(RUN_NAME)" > doc/characteristics.rst
