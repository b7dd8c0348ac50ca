PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIG_RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build gmid cosim regular pytest signoff test sim ramp clean

all: build

build: gmid cosim

# gm/ID tables from the kit, for the sizing script
gmid:
	$(PYTHON) -m korladder.gmid --out build/gmid

# sequencer library for d_cosim
cosim:
	$(MAKE) -C rtl cosim

# strings and trees
regular:
	$(PYTHON) tools/regular.py

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole; SIGNOFF FAIL or ERROR stops here.
signoff: build
	@for config in $(CONFIG_RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: build pytest signoff

# The whole circuit with its sequencer at typical
sim: build
	signoff sim signoff/korladder.toml top --corner tt

clean:
	rm -rf build

# Longer runs outside CI; their results are recorded in runs/
ramp: build
	for corner in tt ss_cold ff_hot; do \
	  signoff sim runs/long.toml ramp --corner $$corner | tee runs/ramp_$$corner.txt; \
	done
