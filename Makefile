PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG_RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build gmid cosim model regular layout picture rules pytest signoff test sim clean blocks crossings avdd_ramp linearity_shifters model_records model_fault curves

all: build

build: gmid cosim model layout

# gm/ID tables from the kit, for the sizing script
gmid:
	$(PYTHON) -m korladder.gmid --out build/gmid

# sequencer library for d_cosim
cosim:
	$(MAKE) -C rtl cosim

# Verilog-A model, for the model bench and its records
model:
	mkdir -p build/model
	openvaf model/korladder.va -o build/model/korladder.osdi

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

# Every configuration runs whole, all at once, each into its own log; the
# drawn core's run is short and would otherwise add its whole time to CI.
# SIGNOFF FAIL or ERROR in any of them fails this target.
signoff:
	@mkdir -p build/signoff
	@pids=""; for config in $(CONFIG_RUNS); do \
	  signoff run $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIG_RUNS); do \
	  echo "== signoff run $$config"; cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: build pytest rules signoff

# The whole circuit with its sequencer at typical
sim: build
	signoff sim signoff/korladder.toml top --corner tt

clean:
	rm -rf build

# BLOCKS
# Each block's sizing plan and its benches at the locked corners; the runs
# are recorded in runs/BLOCK.txt. These run outside CI.
BLOCKS := buffer_interstage buffer_output bias level_shifter dvdd_monitor deglitch sequencer_smoke
buffer_interstage_BENCHES := buffer_interstage_op,buffer_interstage_dc,buffer_interstage_ac,buffer_interstage_slew,buffer_interstage_pd
buffer_output_BENCHES := buffer_output_dc,buffer_output_ac,buffer_output_slew,buffer_output_pd
bias_BENCHES := bias_detector,bias_ramp,bias_startup
level_shifter_BENCHES := level_shifter_switch,level_shifter_clear
dvdd_monitor_BENCHES := dvdd_monitor_trip,dvdd_monitor_supply
deglitch_BENCHES := deglitch_hold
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
CROSSING_BENCHES := buffer_interstage_dc,buffer_output_dc,bias_detector,bias_ramp,bias_startup,level_shifter_switch,dvdd_monitor_trip,stability,linearity

crossings: build
	$(RECORD) runs/blocks.toml runs/crossings.txt --benches $(CROSSING_BENCHES) --corners $(CROSSINGS) --samples 0

# The whole circuit with EN high on a 100 us AVDD ramp (references applied
# before AVDD), through an AVDD sag, and with REFTOP arriving late, then the
# lowest AVDD at which it holds code 1023. Two runs at a time, longest first.
avdd_ramp: build
	$(RECORD) runs/blocks.toml runs/avdd_ramp.txt --benches ramp,ramp_sag,ramp_reftop,avdd_holdout --corners $(CORNERS) --jobs 2

# The linearity sweep through the level shifters beside the CI sweep, one
# nominal sample a corner
linearity_shifters: build
	$(RECORD) runs/blocks.toml runs/linearity_shifters.txt --benches linearity_shifters,linearity --corners $(CORNERS) --samples 0 --jobs 4

# Datasheet curves in doc/, their runs in runs/curves.txt
curves: build
	@rm -rf build/curves; mkdir -p build/curves
	@run() { bench=$$1; corner=$$2; jobs=$$3; shift 3; out=build/curves/$$bench-$$corner; \
	  echo "$$ signoff sim signoff/korladder.toml $$bench --corner $$corner $$*" | sed 's/ *$$//' > $$out.txt; \
	  signoff sim signoff/korladder.toml $$bench --corner $$corner "$$@" --out $$out -j $$jobs > $$out.log 2>&1; \
	  status=$$?; sed 's/^/  /' $$out.log >> $$out.txt; \
	  if [ $$status -ne 0 ]; then echo "  exit status $$status" >> $$out.txt; fi; }; \
	echo "linearity at ff_hot (20 samples) and top at tt"; \
	run linearity ff_hot 2 --samples 20 & run top tt 1 & wait; \
	echo "settle at tt, ss_cold and ff_hot"; \
	run settle tt 1 & run settle ss_cold 1 & run settle ff_hot 1 & wait; \
	cat build/curves/linearity-ff_hot.txt build/curves/settle-tt.txt build/curves/settle-ss_cold.txt \
	  build/curves/settle-ff_hot.txt build/curves/top-tt.txt > runs/curves.txt; \
	if grep -q "^  exit status" runs/curves.txt; then echo "curves: a run failed, see runs/curves.txt" >&2; exit 1; fi
	$(PYTHON) tools/curves.py build/curves

# MODEL RECORDS
# The model's block runs at tt, nominal and with 30 mismatch samples, then
# 1000 model samples drawn from their sigmas, the model's spectra, and the
# model's two figures in doc/.
MODEL_RECORDS := build/model_records

model_records: build
	rm -rf $(MODEL_RECORDS)
	mkdir -p $(MODEL_RECORDS)
	signoff sim runs/blocks.toml model_blocks --corner tt --samples 0 --out $(MODEL_RECORDS)/nominal -j 1 > $(MODEL_RECORDS)/nominal.log
	signoff sim runs/blocks.toml model_blocks --corner tt --samples 30 --out $(MODEL_RECORDS)/mismatch -j 4 > $(MODEL_RECORDS)/mismatch.log
	$(PYTHON) -m korladder.distribution $$(find $(MODEL_RECORDS)/nominal -name model.json) \
	  $$(find $(MODEL_RECORDS)/mismatch -name model.json | sort) \
	  --work $(MODEL_RECORDS)/draws --table runs/model_draws.csv > $(MODEL_RECORDS)/distribution.log
	{ echo "$$ signoff sim runs/blocks.toml model_blocks --corner tt --samples 0"; cat $(MODEL_RECORDS)/nominal.log; \
	  echo "$$ signoff sim runs/blocks.toml model_blocks --corner tt --samples 30"; cat $(MODEL_RECORDS)/mismatch.log; \
	  echo "$$ python3 -m korladder.distribution (nominal and 30 mismatch parameter files)"; cat $(MODEL_RECORDS)/distribution.log; } > runs/model.txt
	cat runs/model.txt
	$(PYTHON) tools/curves.py --model $(MODEL_RECORDS)

# The model bench at tt on a copy of the tree with the coarse-string fault
# applied, which shows the model figures that the fault moves.
MODEL_FAULT := build/model_fault

model_fault: build
	rm -rf $(MODEL_FAULT)
	mkdir -p $(MODEL_FAULT)/tree/build
	git ls-files | tar -cf - -T - | tar -xf - -C $(MODEL_FAULT)/tree
	cp -r build/gds build/model $(MODEL_FAULT)/tree/build/
	cd $(MODEL_FAULT)/tree && patch -p1 < tests/faults/coarse_string_narrow_unit.patch
	cd $(MODEL_FAULT)/tree && signoff sim signoff/korladder.toml model --corner tt --out build/sim -j 1 > ../model.log
	{ echo "$$ patch -p1 < tests/faults/coarse_string_narrow_unit.patch (on a copy of the tree)"; \
	  echo "$$ signoff sim signoff/korladder.toml model --corner tt"; cat $(MODEL_FAULT)/model.log; \
	  echo "every figure the bench printed:"; cat $(MODEL_FAULT)/tree/build/sim/spec/model/tt/command.log; } > runs/model_fault.txt
	cat runs/model_fault.txt
