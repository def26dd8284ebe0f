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

signoff:
	signoff run $(CONFIG)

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

tables:
	$(PYTHON) sizing/devices.py
	$(PYTHON) sizing/delay.py

clean:
	rm -rf build
