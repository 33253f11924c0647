PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss ff sf fs
GENERATED := build/netlists

.PHONY: all netlists test signoff check macro bist flow energy setup-hold corners oppoint sizing-point

all: netlists

# committed netlists are compared with these by signoff's rebuilt check
netlists: oppoint
	mkdir -p $(GENERATED)
	$(PYTHON) cells/array.py $(GENERATED)/array.sp
	$(PYTHON) cells/blanktrack.py $(GENERATED)/blanktrack.sp
	$(PYTHON) cells/blanktrack.py --energy $(GENERATED)/blanktrack_energy.sp
	$(PYTHON) benches/sequence.py $(GENERATED)/macro_stimulus.inc

test: netlists
	$(PYTHON) -m pytest -q tests

# At most four simulations at once: eight mismatch samples side by side took 30 s of CPU each against 24.5
# s four at a time (mismatch bench at tt), since they share the memory bus, so the CPU total stays lower.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

signoff: netlists
	@for config in $(CONFIGS); do \
		echo "signoff run -j $(SIGNOFF_JOBS) $$config"; \
		$(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

check: test signoff

macro:
	$(SIGNOFF) sim signoff/blanktrack.toml macro --corner tt

# the sequencer's reset test and self-checking bench around the model, in Icarus
bist:
	$(SIGNOFF) sim signoff/blanktrack.toml bist --corner tt --out build/runs/bist

# the sequencer through the kit's OpenROAD flow in build/flow, and a picture of its routed layout
flow:
	$(PYTHON) flow/flow.py
	$(PYTHON_KLAYOUT) layout/plot.py build/flow/results/sky130hd/march_c/blanktrack/6_final.gds doc/march_c_layout.png

# the macro with an ammeter in each block's supply, and the charge of every switching net, at the typical
# corner on the drawn blocks' extraction (outside CI)
ENERGY_RUN := build/runs/energy

energy: layout
	mkdir -p $(GENERATED)
	$(PYTHON) cells/blanktrack.py --energy $(GENERATED)/blanktrack_energy.sp
	$(SIGNOFF) sim signoff/blanktrack.toml energy --corner tt --out $(ENERGY_RUN)

# bisection over short runs, two at a time (outside CI)
setup-hold:
	$(PYTHON) benches/setup_hold.py

# thresholds at each corner's own temperature, then all at 27 C to show the process skew alone
corners:
	@for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/blanktrack.toml vth --corner $$corner --schematic || exit 1; \
	done
	@for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/blanktrack.toml vth --corner $$corner --schematic --at temp=27 || exit 1; \
	done

# drawn layouts, one Magic script each
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := sense_amp replica se_driver

.PHONY: layout
layout:
	mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
		rm -f build/layout/$$cell.gds; \
		$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
		test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; exit 1; }; \
		tail -1 build/layout/$$cell.log; \
	done

# the sign-off reads these GDS files
signoff: layout

# pictures of the drawn layouts for the documents
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout-plot
layout-plot: layout
	@for cell in $(LAYOUTS); do \
		$(PYTHON_KLAYOUT) layout/plot.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# operating point of the read path at every corner, read by sizing/replica.py
# Each signoff sim empties its own folder, so every corner's log is copied out before the next run.
SIZING := build/sizing
OPPOINT_RUN := build/signoff/blanktrack.sim.oppoint/spec/oppoint

oppoint:
	mkdir -p $(SIZING)
	rm -f $(SIZING)/oppoint.*.log $(SIZING)/oppoint.txt
	@for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/blanktrack.toml oppoint --corner $$corner --schematic > $(SIZING)/sim.$$corner.out || exit 1; \
		cp $(OPPOINT_RUN)/$$corner/run.log $(SIZING)/oppoint.$$corner.log || exit 1; \
	done
	$(PYTHON) sizing/collect.py $(SIZING) $(SIZING)/oppoint.txt

sizing-point: oppoint
	cp $(SIZING)/oppoint.txt sizing/oppoint.txt

# each block's shortest bench at the crossings the ranges allow beyond the locked corners (outside CI)
# A missed row makes signoff sim exit 1, and the table still records it, so only a missing figure stops
# the target, in the formatter.
CROSSING_CORNERS := ss,ff
CROSSING_AT := --at vdd=1.6 --at temp=85
CROSSING_JOBS ?= 2
CROSSING_RUNS := blanktrack:snm,datapath,decoder,addressing,replica,tm sense_amp:sense_amp replica:rbl_fall

.PHONY: crossings
crossings: layout
	rm -rf build/crossings
	mkdir -p build/crossings
	@for run in $(CROSSING_RUNS); do \
		config=$${run%%:*}; benches=$$(echo $${run#*:} | tr , ' '); \
		echo "signoff sim signoff/$$config.toml $$benches --corner $(CROSSING_CORNERS) $(CROSSING_AT)"; \
		$(SIGNOFF) sim signoff/$$config.toml $$benches --corner $(CROSSING_CORNERS) $(CROSSING_AT) \
			-j $(CROSSING_JOBS) --out build/crossings/$$config > build/crossings/$$config.log 2>&1; \
		echo "exit $$?" >> build/crossings/$$config.log; \
		grep -v '^Not a sign-off' build/crossings/$$config.log; \
	done
	$(PYTHON) benches/crossings.py build/crossings doc/corners.md

# datasheet runs and figures (outside CI)
# A run that misses a row makes signoff sim exit 1, and the tables still record it, so only a missing or
# unreadable figure stops these targets, in the scripts.
PYTHON_PLOT ?= $(PYTHON_KLAYOUT)
SIM_JOBS ?= 4
MARGIN := build/margin
CHAIN := build/chain
PLOTS := build/plots

.PHONY: margin margin-table chain chain-table plots

# the macro at each TM setting and corner, four runs a corner
# Each corner runs at its own supply, given with --at, so that the macro's 1.45 V stretch row, which the
# corner list would otherwise repeat at every corner, shares the corner's run.
margin: layout
	rm -rf $(MARGIN)
	mkdir -p $(MARGIN)/logs
	@for corner in $(CORNERS); do \
		vdd=$$($(PYTHON) plots/runs.py supply signoff/blanktrack.limits.toml $$corner) || exit 1; \
		echo "signoff sim signoff/blanktrack.toml macro --corner $$corner --at vdd=$$vdd --at tm0_level=0,1 --at tm1_level=0,1"; \
		$(SIGNOFF) sim signoff/blanktrack.toml macro --corner $$corner --at vdd=$$vdd \
			--at tm0_level=0,1 --at tm1_level=0,1 -j $(SIM_JOBS) --out $(MARGIN)/sim/$$corner \
			> $(MARGIN)/sim.$$corner.log 2>&1; \
		echo "exit $$?" >> $(MARGIN)/sim.$$corner.log; \
		grep -v '^Not a sign-off' $(MARGIN)/sim.$$corner.log; \
		for tm1 in 0 1; do for tm0 in 0 1; do \
			run=$$(ls -d $(MARGIN)/sim/$$corner/spec/macro/*tm0_level_$${tm0}*tm1_level_$${tm1}* 2>/dev/null); \
			for kind in run post; do \
				cp $$run/$$kind.log $(MARGIN)/logs/macro.$$corner.tm$$tm1$$tm0.$$kind.log 2>/dev/null || \
					echo "no $$kind log for $$corner at TM = $$tm1$$tm0"; \
			done; \
		done; done; \
	done
	$(MAKE) margin-table

# the table and plot again from the logs of the last make margin
margin-table:
	$(PYTHON_PLOT) plots/margin.py $(MARGIN)/logs $(MARGIN)/table.md doc/margin.png

# the replica against a fixed inverter chain from the replica word line, each timing its own copy of the
# read path, 40 mismatch samples at every corner (about 200 CPU minutes)
# Two runs at a time, since each holds both paths and the machine's other work shares the cores.
chain: layout
	rm -rf $(CHAIN)
	mkdir -p $(CHAIN)
	-/usr/bin/time -f '%U s user, %S s system' -o $(CHAIN)/cpu.txt \
		$(SIGNOFF) sim signoff/blanktrack.toml chain --corner tt,ss,ff,sf,fs --samples 40 -j 2 --out $(CHAIN)/sim \
		> $(CHAIN)/sim.log 2>&1
	-@grep -v '^Not a sign-off' $(CHAIN)/sim.log
	@cat $(CHAIN)/cpu.txt
	$(MAKE) chain-table

# the table and plot again from the samples of the last make chain
chain-table:
	$(PYTHON_PLOT) plots/replica_chain.py $(CHAIN)/sim/spec/chain $(CHAIN)/table.md doc/replica_chain.png

# read butterfly at 1.6 V at every corner, and the split histogram of the 40 mismatch samples at tt
# The histogram reads an existing mismatch run (about 20 CPU minutes), which MISMATCH_RUN names;
# make mismatch-tt makes one.
MISMATCH_RUN ?= build/runs/mismatch_tt

.PHONY: mismatch-tt
mismatch-tt: layout
	$(SIGNOFF) sim signoff/blanktrack.toml mismatch --corner tt -j $(SIM_JOBS) --out $(MISMATCH_RUN)

plots:
	rm -rf $(PLOTS)
	mkdir -p $(PLOTS)
	$(SIGNOFF) sim signoff/blanktrack.toml snm --corner tt,ss,ff,sf,fs --at vdd=1.6 -j $(SIM_JOBS) \
		--out $(PLOTS)/snm > $(PLOTS)/snm.log 2>&1 || { cat $(PLOTS)/snm.log; exit 1; }
	-@grep -v '^Not a sign-off' $(PLOTS)/snm.log
	$(PYTHON_PLOT) plots/butterfly.py $(PLOTS)/snm/spec/snm $(PLOTS)/snm.md doc/butterfly.png
	$(PYTHON_PLOT) plots/split_histogram.py $(MISMATCH_RUN)/spec/mismatch $(PLOTS)/split.md doc/split_histogram.png

# the model's parameter table at every corner from the model bench's block runs (outside CI), one corner at
# a time; each table names the run and the commit it came from
# The shipped table's row misses while that table is stale, and signoff sim then exits 1, so only a bench
# that printed no figures stops the target.
MODEL_RUNS := build/model

.PHONY: model-params
model-params: layout
	mkdir -p $(MODEL_RUNS)
	@commit=$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells benches layout signoff model/blanktrack.sv || echo ', with uncommitted changes'); \
	for corner in $(CORNERS); do \
		echo "signoff sim signoff/blanktrack.toml model --corner $$corner"; \
		$(SIGNOFF) sim signoff/blanktrack.toml model --corner $$corner --out $(MODEL_RUNS)/$$corner \
			> $(MODEL_RUNS)/$$corner.log 2>&1; \
		grep "^model $$corner:.* access_error_pct=" $(MODEL_RUNS)/$$corner.log || { cat $(MODEL_RUNS)/$$corner.log; exit 1; }; \
		grep "^row " $(MODEL_RUNS)/$$corner.log; \
		table=$(MODEL_RUNS)/$$corner/spec/model/$$corner/params.txt; \
		test -s $$table || { echo "$$table is missing"; exit 1; }; \
		{ echo "# generated by make model-params from signoff sim signoff/blanktrack.toml model --corner $$corner on commit $$commit"; \
		  cat $$table; } > model/params_$$corner.txt; \
	done
