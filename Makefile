PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG_RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build gmid cosim regular layout picture rules pytest signoff test sim clean blocks crossings avdd_ramp

all: build

build: gmid cosim layout

# gm/ID tables from the kit, for the sizing script
gmid:
	$(PYTHON) -m korladder.gmid --out build/gmid

# sequencer library for d_cosim
cosim:
	$(MAKE) -C rtl cosim

# strings and trees
regular:
	$(PYTHON) tools/regular.py

# drawn fine core, and its picture in doc/
layout:
	$(PYTHON) layout/fine_core.py

picture: layout
	$(PYTHON) layout/plot.py build/gds/fine_core.gds doc/fine_core.png --width 1000

# LU.b and wide-metal spacing on every drawn GDS
rules: layout
	@set -- build/gds/*.gds; test -f "$$1" || { echo "rules: no GDS in build/gds" >&2; exit 1; }; \
	$(PYTHON) tools/kit_rules.py "$$@"

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole; SIGNOFF FAIL or ERROR stops here.
signoff:
	@for config in $(CONFIG_RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: build pytest rules signoff

# The whole circuit with its sequencer at typical
sim: build
	signoff sim signoff/korladder.toml top --corner tt

clean:
	rm -rf build

# BLOCKS
# Each block's sizing plan and its benches at the locked corners; the runs
# are recorded in runs/BLOCK.txt. These run outside CI.
BLOCKS := buffer_interstage buffer_output bias level_shifter dvdd_monitor sequencer_smoke
buffer_interstage_BENCHES := buffer_interstage_op,buffer_interstage_dc,buffer_interstage_ac,buffer_interstage_slew,buffer_interstage_pd
buffer_output_BENCHES := buffer_output_dc,buffer_output_ac,buffer_output_slew,buffer_output_pd
bias_BENCHES := bias_detector,bias_startup
level_shifter_BENCHES := level_shifter_switch,level_shifter_clear
dvdd_monitor_BENCHES := dvdd_monitor_trip,dvdd_monitor_supply
sequencer_smoke_BENCHES := sequencer_smoke
CORNERS := tt,ss_cold,ff_hot
RECORD := $(PYTHON) tools/record_runs.py

blocks: $(BLOCKS)

.PHONY: $(BLOCKS)

$(BLOCKS): build
	@if [ -f sizing/$@.toml ]; then $(PYTHON) -m korladder.sizing sizing/$@.toml; fi
	$(RECORD) runs/blocks.toml runs/$@.txt --benches $($@_BENCHES) --corners $(CORNERS)

# CROSSINGS
# Each block's shortest bench at the corners of runs/blocks.toml that the
# locked corners do not reach; linearity covers the strings and trees.
CROSSINGS := ss_3v6_cold,ss_3v0_hot,ff_3v0_hot,ff_3v6_cold,sf_cold,sf_hot,fs_cold,fs_hot,ss_bcs_cold,ff_wcs_hot
CROSSING_BENCHES := buffer_interstage_dc,buffer_output_dc,bias_detector,bias_startup,level_shifter_switch,dvdd_monitor_trip,stability,linearity

crossings: build
	$(RECORD) runs/blocks.toml runs/crossings.txt --benches $(CROSSING_BENCHES) --corners $(CROSSINGS) --samples 0

# The whole circuit on a 100 us AVDD ramp with EN high and the references
# applied before AVDD
avdd_ramp: build
	$(RECORD) runs/blocks.toml runs/avdd_ramp.txt --benches ramp --corners $(CORNERS)
