# ----------------------------------------------------------------------------
# Makefile: builds the logic, runs the tests, benches and sign-off
# ----------------------------------------------------------------------------

SIGNOFF  := signoff/ustrel.toml
PYTHON   := python3
LOOP_RUN := build/signoff/ustrel.sim.loop/spec/loop/tt

RTL_INTEGRAL := rtl/ustrel_accumulator.sv rtl/ustrel_modulator.sv rtl/ustrel_integral.sv

.PHONY: all setup rtl test loop loop-step-check ring ring-mismatch logic model fits signoff cosim-smoke loop-behavioural clean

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
	for corner in tt ss ff; do signoff sim $(SIGNOFF) ring_mismatch --corner $$corner && \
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

# ---------------------------------------------------------------- sign-off
signoff: rtl
	signoff run $(SIGNOFF)

clean:
	rm -rf build
