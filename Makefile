# kosdip: build the sequencer's co-simulation library, run a sample, run the tests and sign-off.
#   make sample   one sample at the typical corner: the six-strobe ramp bench, transistors
#   make test     the project's own tests, then `signoff run` on each configuration in signoff/
#   make hold     the hold-mode trip and decide benches at tt (outside CI: too long for it)
SHELL := /bin/bash
COSIM := build/cosim/kosdip_seq_cosim.so
RTL   := rtl/kosdip_seq.sv rtl/kosdip_seq_cosim.v
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim lint sample test unit signoff pending hold
all: cosim

cosim: $(COSIM)

lint: $(RTL)
	verilator --lint-only -Wall --top-module kosdip_seq_cosim $(RTL)

# ngspice's vlnggen runs Verilator and builds the library that d_cosim loads (kit and tool
# notes: one input and one output vector). It can end without an error status when Verilator
# fails, so the library's presence is checked.
$(COSIM): $(RTL)
	$(MAKE) lint
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module kosdip_seq_cosim \
	  $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f $@ || (cat build/cosim/vlnggen.log; echo "no $@"; exit 1)

sample: $(COSIM)
	signoff sim signoff/kosdip.toml ramp --corner tt

# The hold-mode benches (trip, decide), too long for CI for now: one nominal run each at tt.
hold: $(COSIM)
	signoff sim sweeps/kosdip-hold.toml trip decide --corner tt --samples 0

unit:
	python3 -m pytest -q tests

signoff: $(COSIM)
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

test: unit signoff pending
