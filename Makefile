# Hualock build and test

PYTHON ?= python3
SIGNOFF ?= signoff
RTL := $(filter-out rtl/hualock_cosim.v,$(wildcard rtl/*.sv))
# The co-simulation wrapper holds the fb-domain core alone, and Verilator would take the register bus
# side for a second top level, so those files stay out of its build.
CORE_RTL := $(filter-out rtl/hualock_logic.sv rtl/hualock_registers.sv rtl/hualock_handshake.sv,$(RTL))
COSIM := build/cosim/hualock_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables cosim model lint logic-bench logic-check reset-test unit-test budget benchmark loop loop-full crossings mismatch signoff test clean

all: cosim model

# Sizing tables
tables:
	scripts/tables

# Logic for ngspice's d_cosim
cosim: $(COSIM)

$(COSIM): rtl/hualock_cosim.v $(RTL)
	@mkdir -p build/cosim
	cd build/cosim && rm -rf hualock_cosim_obj_dir && ngspice vlnggen $(abspath rtl/hualock_cosim.v) $(abspath $(CORE_RTL)) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -f $@ || { echo "vlnggen wrote no $@"; exit 1; }

# Loop model, its command line and the logic bench around it
model:
	$(MAKE) -C model

lint:
	verilator --lint-only -Wall --top-module hualock_logic $(RTL)

logic-bench:
	scripts/logic-bench

logic-check: model
	scripts/logic-check

reset-test:
	scripts/reset-test

unit-test: model
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C model test

# The plan's loop budget at tt from a fresh pump and filter, with the rest of a whole tt run (tests/cases/tt.params)
budget: model
	scripts/characterise budget --corner tt --folder build/budget

# Model speed beside the settling run's
benchmark: model
	scripts/benchmark

# The loop at the typical corner (settling run and ten-cycle transistor run)
loop: cosim
	$(SIGNOFF) sim signoff/hualock.toml loop --corner tt

# The whole transistor loop at the typical corner, N = 9
loop-full: cosim
	scripts/characterise loop-full --corner tt --folder build/loop-full

# Every block bench once at the crossings of process, supply and temperature, outside signoff
crossings: model
	scripts/crossings --folder build/crossings

# The ring's quadrature spacing and frequency spread over seeded mismatch samples at tt, outside signoff
mismatch:
	scripts/mismatch --folder build/mismatch

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

test: all lint logic-bench unit-test budget signoff
	@echo "Open items (signoff/pending):"; cat signoff/pending

clean:
	rm -rf build
