#----------------------------------------------------------------------
# Makefile  ALLOT tests, benches and sign-off
#----------------------------------------------------------------------
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= typ

.PHONY: test unit signoff skew bench clean

# the test command of the project: unit tests, then every sign-off configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# signoff ends OPEN while pending rows fail and exits non-zero on FAIL
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	    tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || exit 1; \
	done

# converter at the typical corner: calibration, then conversion at +200 ps
skew:
	signoff sim signoff/allot.toml accuracy --corner typ

# one bench at one corner, e.g. make bench BENCH=ring_line CORNER=slow_cold
bench:
	signoff sim signoff/allot.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
