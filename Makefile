PYTHON ?= python3
CONFIG = signoff/areastrobe.toml
CORNER ?= ss

.PHONY: deps sim test unit tables plots signoff clean

# Python packages of the benches, plots and tests
deps:
	$(PYTHON) -m pip install -q numpy scipy numba matplotlib pytest cocotb

# Main job: the typical-corner closed loop and the tuning curves, with their plots
sim: deps
	AREASTROBE_CORNER=tt $(PYTHON) benches/loop.py
	AREASTROBE_CORNER=tt AREASTROBE_LINE_POINTS=5 $(PYTHON) benches/line.py
	$(PYTHON) -m areastrobe.plots build/loop build/line doc/plots

# What CI runs
test: deps unit signoff

unit:
	$(PYTHON) -m pytest -q

# signoff counts a bench command as one core, while most of them run two to five ngspice processes, the
# longest single decks at a higher priority than the rest (areastrobe/spice.py). The sign-off run starts
# one and a half runs a core. Two runs with three a core gave the search bench's two decks 3095 and 4397
# CPU-s and were each on course for no less time (design notes, Sign-off runs).
SIGNOFF_CORES ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))

signoff:
	signoff run -j $(SIGNOFF_CORES) $(CONFIG)

# Whole loop at tt with the worst detector-path seed of the last tt loop run drawn on the detector path's
# devices, started by the logic as in the loop bench; prints its mean span error against the sum that the
# loop bench gave for that seed and records both in build/loop_seed/loop_seed_result.json (about 30
# CPU-minutes)
.PHONY: loop-seed
loop-seed: deps
	AREASTROBE_CORNER=tt $(PYTHON) benches/loop.py seeded

# The loop's main run and one detector seed at CORNER under the loose tolerances and under ngspice's own,
# in the searched band; records both in build/loop_tolerances/tolerance_result.json (about 60 CPU-minutes,
# four ngspice runs at once)
.PHONY: loop-tolerances
loop-tolerances: deps
	AREASTROBE_CORNER=$(CORNER) $(PYTHON) benches/loop.py tolerances

# WIRE LOADS
# Every bench that sees the line's or the multiplexer's nets, at tt, ss and ff with every wire capacitor at
# WIRE_SCALE times its value, one signoff sim a bench and corner in build/wires/<scale>x (`make -j2 wires`
# runs two at once, each with WIRE_PROCESSES ngspice processes). A recorded run is not run again; delete
# its .json to repeat it. The mismatch bench joins at tt once the configuration lists it.
WIRE_SCALE ?= 2
WIRE_PROCESSES ?= 2
WIRE_OUT = build/wires/$(WIRE_SCALE)x
WIRE_BENCHES = line ripple loop output dcc timing model
WIRE_TT_BENCHES = $(shell grep -q '^name = "mismatch"' $(CONFIG) && echo mismatch)
WIRE_RUNS = $(foreach bench,$(WIRE_BENCHES),$(foreach corner,tt ss ff,$(WIRE_OUT)/$(bench)-$(corner).json)) \
	$(foreach bench,$(WIRE_TT_BENCHES),$(WIRE_OUT)/$(bench)-tt.json)
WIRE_DOUBLED ?= build/wires/2x/values.csv
wire_run = AREASTROBE_PROCESSES=$(WIRE_PROCESSES) signoff sim $(CONFIG) $(1) --corner $(2) --at wire_scale=$(WIRE_SCALE) -j 1 --out $(WIRE_OUT)/$(1)-$(2)

.PHONY: wires wire-report
wires: $(WIRE_RUNS)
	$(PYTHON) -m areastrobe.wires collect $(WIRE_OUT)
	$(if $(WIRE_BASELINE),$(MAKE) wire-report)

# A row that a run misses ends signoff sim non-zero; the record keeps the exit status and the report judges it.
$(WIRE_OUT)/%.json: | deps
	$(PYTHON) -m areastrobe.wires begin $@ $(word 1,$(subst -, ,$*)) $(word 2,$(subst -, ,$*)) $(WIRE_SCALE) \
		"$(call wire_run,$(word 1,$(subst -, ,$*)),$(word 2,$(subst -, ,$*)))"
	$(call wire_run,$(word 1,$(subst -, ,$*)),$(word 2,$(subst -, ,$*))) > $(WIRE_OUT)/$*.out 2>&1; \
		$(PYTHON) -m areastrobe.wires end $@ $$?

# doc/wire_loads.md from a 1x table and the 2x table. The 1x table comes from make wires WIRE_SCALE=1, or
# from a whole sign-off run: python3 -m areastrobe.wires collect-signoff SPEC_FOLDER COMMIT "COMMAND" OUT.csv
wire-report:
	$(if $(WIRE_BASELINE),,$(error give WIRE_BASELINE=<1x values.csv>, from make wires WIRE_SCALE=1))
	$(PYTHON) -m areastrobe.wires report $(WIRE_BASELINE) $(WIRE_DOUBLED)

# The logic through the kit's stock OpenROAD flow (asap7) in build/flow, and its figures
.PHONY: flow
flow: deps
	$(PYTHON) benches/flow.py

tables:
	$(PYTHON) sizing/devices.py
	$(PYTHON) sizing/delay.py

clean:
	rm -rf build

# BAND 7 AT THE SLOW PRESET
# Band 7's spans at its middle and slow presets, the slow end test's votes of early and q8, the PFD's reset
# pulse and the sampling clock's lag at 1.2 GHz, at every process, both supply ends and four temperatures,
# one signoff sim a point in build/slow_end (`make -j6 slow-end`, about 13 CPU-minutes a point). A recorded
# point is not run again; delete its folder to repeat it. slow-end-table prints the table of all points.
SLOW_END_OUT = build/slow_end
SLOW_END_POINTS = $(foreach process,tt ss ff,$(foreach vdd,0.665 0.735,$(foreach temp,0 25 55 105,$(process)_$(vdd)_$(temp))))

.PHONY: slow-end slow-end-table
slow-end: $(foreach point,$(SLOW_END_POINTS),$(SLOW_END_OUT)/$(point)/done)
	$(MAKE) slow-end-table

slow-end-table:
	$(PYTHON) benches/search.py table $(SLOW_END_OUT)

$(SLOW_END_OUT)/%/done: | deps
	AREASTROBE_SEARCH_PARTS=slow_end signoff sim $(CONFIG) search --corner $(word 1,$(subst _, ,$*)) \
		--at vdd=$(word 2,$(subst _, ,$*)) --at temp=$(word 3,$(subst _, ,$*)) -j 1 --out $(SLOW_END_OUT)/$* \
		> $(SLOW_END_OUT)/$*.out 2>&1; test -n "$$(find $(SLOW_END_OUT)/$* -name slow_end_figures.json)"
	touch $@
