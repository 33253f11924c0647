PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss ff sf fs
GENERATED := build/netlists

.PHONY: all netlists test signoff check macro corners

all: netlists

# committed netlists are compared with these by signoff's rebuilt check
netlists:
	mkdir -p $(GENERATED)
	$(PYTHON) cells/array.py $(GENERATED)/array.sp
	$(PYTHON) cells/blanktrack.py $(GENERATED)/blanktrack.sp
	$(PYTHON) benches/sequence.py $(GENERATED)/macro_stimulus.inc

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff

macro:
	$(SIGNOFF) sim signoff/blanktrack.toml macro --corner tt

# thresholds at each corner's own temperature, then all at 27 C to show the process skew alone
corners:
	@for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/blanktrack.toml vth --corner $$corner --schematic || exit 1; \
	done
	@for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/blanktrack.toml vth --corner $$corner --schematic --at temp=27 || exit 1; \
	done
