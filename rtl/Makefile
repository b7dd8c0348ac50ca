ROOT      := $(abspath $(CURDIR)/..)
COSIM_DIR := $(ROOT)/build/cosim
WORK_DIR  := $(COSIM_DIR)/sequencer_cosim.work
SOURCES   := $(CURDIR)/sequencer_cosim.sv $(CURDIR)/sequencer.sv
NGSPICE   ?= ngspice
TB_DIR    := $(ROOT)/build/sequencer_tb
TB_SEEDS  := 1 7 42 1234 99991
RESET_DIR := $(ROOT)/build/sequencer_reset

.PHONY: cosim lint synth tb reset clean

cosim: $(COSIM_DIR)/sequencer_cosim.so

# vlnggen names the library after the first source ending in ".v", so the
# .sv sources leave it as ".so" and it is renamed here.
$(COSIM_DIR)/sequencer_cosim.so: $(SOURCES)
	rm -rf $(WORK_DIR)
	mkdir -p $(WORK_DIR)
	cd $(WORK_DIR) && $(NGSPICE) vlnggen -- --top-module sequencer_cosim -Wall $(SOURCES) </dev/null
	test -f $(WORK_DIR)/.so
	mv $(WORK_DIR)/.so $@

lint:
	verilator --lint-only -Wall --top-module sequencer_cosim $(SOURCES)

synth:
	yosys -p "read_slang $(CURDIR)/sequencer.sv; synth -top sequencer; check -assert; select -assert-none t:\$$_DLATCH* t:\$$_SR_*; stat"

# Every seed starts the registers from its own random state.
tb:
	rm -rf $(TB_DIR)
	verilator --binary --timing -Wall --top-module tb_sequencer --Mdir $(TB_DIR) \
	  -o tb_sequencer $(CURDIR)/tb_sequencer.sv $(CURDIR)/sequencer.sv
	for seed in $(TB_SEEDS); do \
	  echo "seed = $$seed"; \
	  $(TB_DIR)/tb_sequencer +verilator+rand+reset+2 +verilator+seed+$$seed || exit 1; \
	done

# Icarus starts every register unknown, which the reset must clear.
reset:
	mkdir -p $(RESET_DIR)
	iverilog -g2012 -o $(RESET_DIR)/tb_reset $(CURDIR)/tb_reset.sv $(CURDIR)/sequencer.sv
	vvp -n $(RESET_DIR)/tb_reset

clean:
	rm -rf $(WORK_DIR) $(TB_DIR) $(RESET_DIR) $(COSIM_DIR)/sequencer_cosim.so
