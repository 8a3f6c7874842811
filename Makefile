#----------------------------------------------------------------------
# Makefile  ALLOT tests, benches and sign-off
#----------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= typ

.PHONY: test unit signoff skew bench sweep fine clean gds plot model-sweep datasheet-plots setup

# Python packages of the host analysis, installed once per requirements.txt
SETUP := build/setup.stamp

setup: $(SETUP)

$(SETUP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# the test command of the project: the unit tests and every sign-off
# configuration side by side, each printed whole when it ends; the longest
# single run (accuracy, in signoff/allot.toml) then sets the wall time
NAMES := $(basename $(notdir $(CONFIGS)))

test: gds $(SETUP)
	@echo "== signoff/pending, the open rows"; cat signoff/pending
	@$(MAKE) --no-print-directory -j $(words unit $(NAMES)) --output-sync=target unit $(addprefix signoff-,$(NAMES))

unit:
	$(PYTHON) -m pytest -q tests

signoff: $(addprefix signoff-,$(NAMES))

# Sign-off queues its runs in the order of the rows, the locked rows first:
# in signoff/allot.toml the twelve loop runs of the sign rows, then accuracy,
# the longest single run. Thirteen workers start accuracy at once, and its
# command asks for a higher priority, so that it keeps a core to itself.
JOBS_allot := $(shell n=$$(nproc); echo $$(( n > 13 ? n : 13 )))

# signoff ends OPEN while pending rows fail and exits non-zero on FAIL
signoff-%: gds $(SETUP)
	@mkdir -p build
	@echo "== signoff run signoff/$*.toml"
	@signoff run $(if $(JOBS_$*),-j $(JOBS_$*)) signoff/$*.toml > build/signoff-$*.log 2>&1; status=$$?; cat build/signoff-$*.log; \
	    [ $$status -eq 0 ] && tail -n 1 build/signoff-$*.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

# converter at the typical corner: rings, zero step and conversion at +200 ps
skew: gds $(SETUP)
	@mkdir -p build
	signoff sim signoff/allot.toml accuracy --corner typ --out build/skew > build/skew.log; status=$$?; \
	    cat build/skew.log; grep -oE '\bskew_ps=[-0-9.e+]+' build/skew.log; exit $$status

# calibrated error across +-0.9 of full scale, outside CI; make -j3 sweep
# runs the three corners side by side, each in its own folder
SWEEP_typ       := -400e-12,-300e-12,-200e-12,-100e-12,0,100e-12,200e-12,300e-12,400e-12
SWEEP_slow_cold := -600e-12,-300e-12,0,300e-12,600e-12
SWEEP_fast_cold := -300e-12,-150e-12,0,150e-12,300e-12

sweep: sweep-typ sweep-slow_cold sweep-fast_cold

# the +200 ps point of CI and the -200 ps sweep point at reltol 1e-4 and
# trtol 1, for the numerical share of their errors
fine: gds $(SETUP)
	@mkdir -p build/sweep
	signoff sim sweeps/accuracy.toml accuracy --corner typ --samples 0 --at skew=-200e-12,200e-12 --at fine=1 \
	    --out build/sweep/fine > build/sweep/accuracy-fine.log

sweep-%: gds $(SETUP)
	@mkdir -p build/sweep
	signoff sim sweeps/accuracy.toml accuracy --corner $* --samples 0 --at skew=$(SWEEP_$*) --out build/sweep/$* \
	    > build/sweep/accuracy-$*.log

# the model at the skews of the sweep, each corner from its own block
# simulations, outside CI
model-sweep: model-sweep-typ model-sweep-slow_cold model-sweep-fast_cold

model-sweep-%: gds $(SETUP)
	@mkdir -p build/model_sweep
	ALLOT_SKEWS=$(SWEEP_$*) signoff sim sweeps/model.toml model_sweep --corner $* --samples 0 \
	    --out build/model_sweep/$* > build/model_sweep/$*.log

# datasheet curves from the runs recorded in the verification runs, section 5
# (transistor sweep), the model sweep, the model_inl samples and the
# integrator_ac runs of the last sign-off
SWEEP_RUNS := \
    build/sweep/typ_b/spec/accuracy/typ_skew_-4e-10 \
    build/sweep/typ_b/spec/accuracy/typ_skew_-3e-10 \
    build/sweep/typ/spec/accuracy/typ_skew_-2e-10 \
    build/sweep/typ_b/spec/accuracy/typ_skew_-1e-10 \
    build/sweep/typ/spec/accuracy/typ_skew_0.0 \
    build/sweep/typ/spec/accuracy/typ_skew_1e-10 \
    build/signoff/allot/spec/accuracy/typ \
    build/sweep/typ_c/spec/accuracy/typ_skew_3e-10 \
    build/sweep/typ_c/spec/accuracy/typ_skew_4e-10 \
    build/sweep/slow_cold_b/spec/accuracy/slow_cold_skew_-6e-10 \
    build/sweep/slow_cold_-300e-12/spec/accuracy/slow_cold_skew_-3e-10 \
    build/sweep/slow_cold_0/spec/accuracy/slow_cold_skew_0.0 \
    build/sweep/slow_cold_300e-12/spec/accuracy/slow_cold_skew_3e-10 \
    build/sweep/slow_cold_b/spec/accuracy/slow_cold_skew_6e-10 \
    build/sweep/fast_cold_c/spec/accuracy/fast_cold_skew_-3e-10 \
    build/sweep/fast_cold_-150e-12/spec/accuracy/fast_cold_skew_-1.5e-10 \
    build/sweep/fast_cold_0/spec/accuracy/fast_cold_skew_0.0 \
    build/sweep/fast_cold_150e-12/spec/accuracy/fast_cold_skew_1.5e-10 \
    build/sweep/fast_cold_b/spec/accuracy/fast_cold_skew_3e-10

datasheet-plots: $(SETUP)
	$(PYTHON) -m allot.plots transfer doc/transfer_curve.png $(SWEEP_RUNS) \
	    --model $(wildcard build/model_sweep/*/spec/model_sweep/*/model_sweep.csv)
	$(PYTHON) -m allot.plots inl doc/inl_samples.png $(wildcard build/signoff/allot/spec/model_inl/*/inl.csv)
	$(PYTHON) -m allot.plots loop_gain doc/loop_gain_slow.png \
	    $(wildcard build/signoff/allot/spec/integrator_ac/slow_*/loop_gain.txt)

# block benches at the crossing corners, then fixed-seed mismatch, outside CI.
# The runs go one after another on three cores, and each leaves its log and
# CPU time beside its own folder in build/extra. A failed run is listed in
# build/extra/failed and the others still run, so every result is recorded.
EXTRA         := build/extra
CROSSINGS     := cross_ff_hot_low cross_ss_cold_bcs cross_ff_cold_wcs
CROSS_BENCHES := ring_line integrator_ac comparator_offset pfd charge_pump
EXTRA_RUN      = /usr/bin/time -f "$(1): %U s user, %S s system, %e s wall" -o $(EXTRA)/$(1).time \
                 signoff sim $(2) -j 3 --out $(EXTRA)/$(1) > $(EXTRA)/$(1).log || echo $(1) >> $(EXTRA)/failed

.PHONY: extra

extra: gds $(SETUP)
	@mkdir -p $(EXTRA)
	@rm -f $(EXTRA)/failed
	@for corner in $(CROSSINGS); do \
	    for bench in $(CROSS_BENCHES); do \
	        echo "== $$corner $$bench"; \
	        $(call EXTRA_RUN,$$corner.$$bench,sweeps/crossings.toml $$bench --corner $$corner --samples 0); \
	    done; \
	done
	$(call EXTRA_RUN,mismatch.charge_pump,sweeps/mismatch.toml charge_pump --corner typ)
	$(call EXTRA_RUN,mismatch.pump_charge,sweeps/pump_mismatch.toml pump_charge --corner typ)
	$(call EXTRA_RUN,mismatch.pump_charge_schematic,sweeps/pump_mismatch.toml pump_charge --corner typ --schematic)
	$(call EXTRA_RUN,mismatch.opamp_offset,sweeps/mismatch.toml opamp_offset --corner typ)
	$(call EXTRA_RUN,mismatch.ring_line,sweeps/mismatch.toml ring_line --corner typ)
	$(call EXTRA_RUN,mismatch.accuracy,sweeps/accuracy.toml accuracy --corner typ)
	$(call EXTRA_RUN,slow_cold.comparator_offset,signoff/allot.toml comparator_offset --corner slow_cold)
	@if [ -s $(EXTRA)/failed ]; then echo "runs with failures:"; cat $(EXTRA)/failed; exit 1; fi

# one bench at one corner, e.g. make bench BENCH=ring_line CORNER=slow_cold
bench: gds $(SETUP)
	signoff sim signoff/allot.toml $(BENCH) --corner $(CORNER)

# drawn blocks and their pictures
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN   := delay_line comparator charge_pump

gds: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	$(KLAYOUT) -r $<

plot: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/plot_layout.py
	$(KLAYOUT) -rd cell=$* -r layout/plot_layout.py

clean:
	rm -rf build
