SHELL := /bin/bash
COSIM := build/cosim/kosdip_seq_cosim.so
RTL   := rtl/kosdip_seq.sv rtl/kosdip_seq_cosim.v
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim lint sample test unit signoff pending lag gds reduced plots
all: cosim

cosim: $(COSIM)

lint: $(RTL)
	verilator --lint-only -Wall --top-module kosdip_seq_cosim $(RTL)

# vlnggen can end without an error status when Verilator fails, so the library is checked
$(COSIM): $(RTL)
	$(MAKE) lint
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module kosdip_seq_cosim \
	  $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f $@ || (cat build/cosim/vlnggen.log; echo "no $@"; exit 1)

sample: $(COSIM) reduced
	signoff sim signoff/kosdip.toml ramp --corner tt

# The trip bench at tt on its own ramp and on one four times slower; the preamplifier's lag is
# proportional to the rate, so the normal ramp's lag is 4/3 of the difference.
LAG := build/signoff/lag
lag: $(COSIM) reduced
	signoff sim signoff/kosdip.toml trip --corner tt --samples 0 --at ramp_scale=1,0.25 --out $(LAG) -j 2
	python3 benches/post.py lag $(LAG)/spec/trip/tt_ramp_scale_1.0 $(LAG)/spec/trip/tt_ramp_scale_0.25

# the drawn blocks, from the kit's PCells (PYTHON_EXE has the klayout module); the PCell library
# preprocesses its modules into fixed names under TMPDIR, so each build gets its own
gds:
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE) layout/core.py
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE) layout/comparator.py
	TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE) layout/ibias.py

# the drawn blocks extracted, then reduced for the whole-circuit benches: the core's rhigh units
# joined, every block's fingers joined and its devices named as in the schematic
reduced: gds
	signoff extract signoff/kosdip_core.toml bandgap divider
	signoff extract signoff/kosdip_comparator.toml comparator
	signoff extract signoff/kosdip_ibias.toml ibias
	python3 layout/reduce.py bandgap divider comparator ibias

unit:
	@python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install -q --disable-pip-version-check pytest
	python3 -m pytest -q tests

# every configuration runs, and the target fails if any did
signoff: $(COSIM) gds reduced
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || status=1; done; \
	  exit $$status

# the datasheet's plots, from the folders of the last `signoff run signoff/kosdip.toml`
RUN ?= build/signoff/kosdip
plots:
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 doc/plots.py $(RUN)

pending:
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

# the pending list is printed whatever the sign-off gave
test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

.PHONY: vref-seeds crossings trip-seeds

SWEEP_OUT ?= build/signoff
SWEEP_JOBS ?= 2

# vref and tap A in place, outside CI: 30 seeds at tt, then the trip rows' seeds 1 to 5 at the
# other two corners, with the cell held at 1.60 V (near the trip, not at the corner's cell)
vref-seeds: $(COSIM) reduced
	signoff sim sweeps/vref-seeds.toml vref --corner tt --samples 30 --at vbat=1.6 \
	  --out $(SWEEP_OUT)/vref-seeds -j 2
	signoff sim sweeps/vref-seeds.toml vref --corner slow_cold,fast_hot --samples 5 --at vbat=1.6 \
	  --out $(SWEEP_OUT)/vref-seeds-corners -j 2

# the untrimmed trip bench over 30 seeds at tt, outside CI; every seed runs even when one fails
trip-seeds: $(COSIM) reduced
	signoff sim signoff/kosdip.toml trip --corner tt --samples 30 --out $(SWEEP_OUT)/trip-seeds \
	  -j $(SWEEP_JOBS)

# the trim bench's rows at their corners and seeds, and the trimmed falling trip over 30 seeds
# at tt; outside CI, since with them .ci/run would pass its CPU budget (signoff/pending)
.PHONY: trim-check trim-seeds
trim-check: $(COSIM) reduced
	signoff sim sweeps/trim.toml trim --corner tt,slow_cold,fast_hot --samples 3 \
	  --out $(SWEEP_OUT)/trim-check -j $(SWEEP_JOBS)

trim-seeds: $(COSIM) reduced
	signoff sim sweeps/trim.toml trim --corner tt --samples 30 \
	  --out $(SWEEP_OUT)/trim-seeds -j $(SWEEP_JOBS)

# each crossing with the benches of the blocks it stresses, outside CI; every case runs even
# when one before it fails, and the target fails if any did. The hold-mode benches run in one
# sweep over their own crossings: sf and fs at 0 C with bcs and at 70 C with wcs passives, ss with
# bcs and ff with wcs, each at both supply extremes.
CROSSINGS := \
  ss_cold_low:startup,stab,vref,ramp \
  ff_hot_low:startup,stab,vref,ramp,vbat_first \
  tt_high_lowvdd:startup,ramp,vbat_first \
  tt_low_highvdd:startup,stab,vref,ramp,vbat_first \
  sf:startup,stab,vref,ramp \
  fs:startup,stab,vref,ramp \
  ss_bcs:startup,stab,vref,ramp \
  ff_wcs:startup,stab,vref,ramp,sleep
HOLD_CROSSINGS := sf_cold_low,sf_cold_high,sf_hot_low,sf_hot_high,fs_cold_low,fs_cold_high,fs_hot_low,fs_hot_high,ss_bcs,ss_bcs_high,ff_wcs_low,ff_wcs

crossings: $(COSIM) reduced
	@status=0; for c in $(CROSSINGS); do corner=$${c%%:*}; benches=$${c#*:}; \
	  echo "== $$corner: $${benches//,/ }"; \
	  signoff sim sweeps/crossings.toml $${benches//,/ } --corner $$corner --samples 0 \
	    --out $(SWEEP_OUT)/crossings-$$corner -j $(SWEEP_JOBS) || status=1; \
	done; \
	echo "== the hold-mode benches at their crossings"; \
	signoff sim sweeps/crossings.toml trip decide model trim --corner $(HOLD_CROSSINGS) \
	  --samples 0 --out $(SWEEP_OUT)/crossings-hold -j $(SWEEP_JOBS) || status=1; \
	exit $$status

# sleep current at the fast corner over the temperature and cell ranges, outside CI
.PHONY: sleep-sweep
sleep-sweep: $(COSIM) reduced
	signoff sim signoff/kosdip.toml sleep --corner fast_hot --samples 0 \
	  --at temp=0,27,70 --at vbat=1.45,2.2,2.8 --out build/signoff/sleep-sweep -j 2

# the sequencer on its own: self-checking bench, reset test, stock flow
.PHONY: logic reset flow
logic:
	@out=$${SIGNOFF_DIR:-build/logic}; mkdir -p $$out && rm -f $$out/logic.vvp $$out/logic.log && \
	  iverilog -g2012 -Wall -Wno-timescale -o $$out/logic.vvp -s kosdip_seq_tb rtl/kosdip_seq.sv \
	    rtl/tb/kosdip_afe_model.sv rtl/tb/kosdip_seq_tb.sv && \
	  vvp -n $$out/logic.vvp > $$out/logic.log; status=$$?; cat $$out/logic.log 2>/dev/null; \
	  test $$status -eq 0 && grep -q '^failures = [0-9][0-9]*$$' $$out/logic.log

reset:
	@out=$${SIGNOFF_DIR:-build/reset}; mkdir -p $$out && rm -f $$out/reset.vvp $$out/reset.log && \
	  iverilog -g2012 -Wall -Wno-timescale -o $$out/reset.vvp -s kosdip_seq_reset_tb \
	    rtl/kosdip_seq.sv rtl/tb/kosdip_seq_reset_tb.sv && \
	  vvp -n $$out/reset.vvp > $$out/reset.log; status=$$?; cat $$out/reset.log 2>/dev/null; \
	  test $$status -eq 0 && grep -q '^unknown_outputs = [0-9][0-9]*$$' $$out/reset.log

flow:
	python3 flow/flow.py

# the error model's records outside CI: a year of hourly samples at each corner, the
# wrong-decision chance against distance, and the model deck's draws beside the trip bench's
.PHONY: model-records model-draws
MODEL_OUT ?= build/signoff/model-records
model-records: $(COSIM) reduced
	signoff sim signoff/kosdip.toml charge sleep --corner tt,slow_cold,fast_hot --samples 0 \
	  --out $(MODEL_OUT)/year -j 2
	signoff sim signoff/kosdip.toml model --corner tt,slow_cold,fast_hot --samples 3 \
	  --out $(MODEL_OUT)/model -j 3
	python3 -m model.records year $(MODEL_OUT)/year
	python3 -m model.records curve $(MODEL_OUT)/model

model-draws: $(COSIM) reduced
	signoff sim sweeps/model-draws.toml draws --corner tt,slow_cold,fast_hot --samples 3 \
	  --out $(MODEL_OUT)/draws -j 3
	signoff sim signoff/kosdip.toml trip --corner tt,slow_cold,fast_hot --samples 3 \
	  --out $(MODEL_OUT)/trip -j 3
	python3 -m model.draws compare $(MODEL_OUT)/draws $(MODEL_OUT)/trip
