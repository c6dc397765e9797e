# ----------------------------------------------------------------------------
# Makefile: builds the logic, runs the tests, benches and sign-off
# ----------------------------------------------------------------------------

SIGNOFF  := signoff/ustrel.toml
PYTHON   := python3
LOOP_RUN := build/signoff/ustrel.sim.loop/spec/loop/tt

RTL_INTEGRAL := rtl/ustrel_gain_schedule.sv rtl/ustrel_accumulator.sv rtl/ustrel_modulator.sv rtl/ustrel_integral.sv

.PHONY: all setup rtl test loop loop-step-check ring ring-mismatch logic model fits signoff cosim-smoke loop-behavioural \
        wire-doubled wire-doubled-runs mismatch-draw mismatch-draw-runs clean

all: rtl

# ---------------------------------------------------------------- set-up
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib cocotb

# ---------------------------------------------------------------- logic
rtl: build/rtl/ustrel_integral.vvp

# Both decks that co-simulate the logic hang without the compiled file, so they depend on it
build/rtl/ustrel_integral.vvp: $(RTL_INTEGRAL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s ustrel_integral $(RTL_INTEGRAL)

# ---------------------------------------------------------------- tests
test: rtl
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- benches at the typical corner
loop: rtl
	signoff sim $(SIGNOFF) loop --corner tt
	$(PYTHON) doc/plot_lock.py $(LOOP_RUN) doc/lock_transient.png

# The settling run's first cycles again at 2 ps, against the step it ran at
loop-step-check:
	$(PYTHON) benches/loop_step_check.py $(LOOP_RUN) 0.7

ring:
	signoff sim $(SIGNOFF) ring --corner tt
	$(PYTHON) doc/plot_tuning.py build/signoff/ustrel.sim.ring/spec/ring/tt/tuning.csv doc/tuning_curves.png

# signoff sim empties the bench's folder, so each corner's summary is kept aside
ring-mismatch:
	# A missed row exits non-zero, so only a missing summary stops the loop
	for corner in tt ss ff; do signoff sim $(SIGNOFF) ring_mismatch --corner $$corner; \
	  mkdir -p build/ring_mismatch/$$corner && \
	  cp build/signoff/ustrel.sim.ring_mismatch/spec/ring_mismatch/$$corner/ring_mismatch.json \
	  build/ring_mismatch/$$corner/ || exit 1; done
	$(PYTHON) benches/ring_mismatch.py --report build/ring_mismatch/tt build/ring_mismatch/ss build/ring_mismatch/ff

logic:
	signoff sim $(SIGNOFF) logic --corner tt

model: rtl
	signoff sim $(SIGNOFF) model --corner tt

# The committed fits of the logic bench come from the ring bench at each corner
fits:
	for corner in tt ss ff; do signoff sim $(SIGNOFF) ring --corner $$corner && \
	  $(PYTHON) -m model.ringfit build/signoff/ustrel.sim.ring/spec/ring/$$corner/tuning.csv $$corner \
	  tests/cases/fit_$$corner.json || exit 1; done

cosim-smoke: rtl
	mkdir -p build
	ngspice -b benches/cosim_smoke.sp > build/cosim_smoke.log 2>&1
	grep -E '^[a-z_]+ = ' build/cosim_smoke.log
	grep -q '^cosim_ok = 1$$' build/cosim_smoke.log

loop-behavioural: rtl
	mkdir -p build
	ngspice -b benches/loop_behavioural.sp > build/loop_behavioural.log 2>&1
	mv loop_behavioural.data build/loop_behavioural.data
	grep -E '^[a-z_]+ = ' build/loop_behavioural.log
	grep -q '^locked = 1$$' build/loop_behavioural.log

# ---------------------------------------------------------------- doubled wire loads
# The ring, divider, buffer and loop benches at every corner at wire = 1 and 2,
# each signoff sim in its own copy of the tree, because signoff sim empties its
# bench's build folder on every call. The loop bench runs two ngspice processes,
# so 4 jobs fill 8 cores (WIRE_JOBS=2 on a shared machine), and its runs are
# started first. The whole run costs about 480 CPU-minutes (ring about 25 and
# loop about 50 a corner and wire load, divider 1.6 and buffer 0.5), about 1.5
# hours on eight cores, and is not part of CI.
WIRE_DIR     ?= build/wire_doubled
WIRE_JOBS    ?= 4
WIRE_BENCHES := loop ring div16 clkbuf
WIRE_CORNERS := tt ss ff
WIRE_LOADS   := 1 2
WIRE_NAMES   ?= $(foreach bench,$(WIRE_BENCHES),$(foreach corner,$(WIRE_CORNERS),$(foreach load,$(WIRE_LOADS),\
                  $(bench)_$(corner)_w$(load))))

wire-doubled:
	rm -rf $(WIRE_DIR)
	$(MAKE) -j$(WIRE_JOBS) wire-doubled-runs
	$(PYTHON) doc/wire_doubled.py $(WIRE_DIR) doc/wire_doubled.rst $(WIRE_NAMES)

wire-doubled-runs: $(WIRE_NAMES:%=$(WIRE_DIR)/%/run.log)

# A run that fails leaves its exit code beside its log and lets the others go
# on, so the report lists it as failed
$(WIRE_DIR)/%/run.log:
	rm -rf $(WIRE_DIR)/$*
	mkdir -p $(WIRE_DIR)/$*
	git log -1 --format='%H %cI' > $(WIRE_DIR)/$*/commit
	git status --porcelain > $(WIRE_DIR)/$*/changes
	rsync -a --exclude build --exclude .git ./ $(WIRE_DIR)/$*/tree/
	set -- $(subst _, ,$*); cd $(WIRE_DIR)/$* && \
	  /usr/bin/time -f 'cpu_s = %U %S' -o cpu sh -c \
	  "cd tree && make -s rtl && signoff sim $(SIGNOFF) $$1 --corner $$2 --at wire=$${3#w}" > run.tmp 2>&1; \
	  echo $$? > status; mv run.tmp run.log

# ---------------------------------------------------------------- second mismatch draw
# The four mismatch benches at every corner on seeds other than CI's, each
# signoff sim with its own --out folder, since these benches write only there.
# The corrector bench costs about 2 CPU-minutes a seed and corner and is
# started first. Each run is one ngspice process, so DRAW_JOBS runs at once.
# Not part of CI. mismatch-draw-runs keeps any run folder that already holds
# a run.log, whatever commit made it, so remove a folder to run it again.
SEEDS        ?= 101-132
DRAW_DIR     ?= build/mismatch_draw
DRAW_JOBS    ?= 6
DRAW_CORNERS ?= tt ss ff
DRAW_BENCHES ?= dcc detector model ring_mismatch
DRAW_NAMES   := $(foreach bench,$(DRAW_BENCHES),$(foreach corner,$(DRAW_CORNERS),$(bench)_$(corner)))

mismatch-draw:
	rm -rf $(DRAW_DIR)
	$(MAKE) -j$(DRAW_JOBS) mismatch-draw-runs
	$(PYTHON) doc/mismatch_draw.py $(DRAW_DIR) doc/mismatch_draw.rst '$(SEEDS)' $(DRAW_NAMES)

mismatch-draw-runs: $(DRAW_NAMES:%=$(DRAW_DIR)/%/run.log)

# signoff sim exits with 1 on a missed row as well as on a crash, so the
# report tells the two apart from the log
$(DRAW_DIR)/%/run.log:
	rm -rf $(DRAW_DIR)/$*
	mkdir -p $(DRAW_DIR)/$*
	git log -1 --format='%H %cI' > $(DRAW_DIR)/$*/commit
	git status --porcelain > $(DRAW_DIR)/$*/changes
	echo '$(SEEDS)' > $(DRAW_DIR)/$*/seeds
	name=$*; run=$(DRAW_DIR)/$*; \
	  USTREL_SEEDS='$(SEEDS)' /usr/bin/time -f 'cpu_s = %U %S' -o $$run/cpu \
	  signoff sim $(SIGNOFF) $${name%_*} --corner $${name##*_} --out $$run/sim > $$run/run.tmp 2>&1; \
	  echo $$? > $$run/status; date -u +%Y-%m-%dT%H:%M:%SZ > $$run/finished; mv $$run/run.tmp $$run/run.log

# ---------------------------------------------------------------- sign-off
signoff: rtl
	signoff run $(SIGNOFF)

clean:
	rm -rf build
