PYTHON ?= python3
CONFIG = signoff/areastrobe.toml

.PHONY: sim test unit tables plots signoff clean

# Main job: the typical closed-loop run and the tuning curves, with their plots
sim:
	signoff sim $(CONFIG) loop --corner tt --out build/sim/loop
	AREASTROBE_LINE_POINTS=5 signoff sim $(CONFIG) line --corner tt --out build/sim/line
	$(PYTHON) -m areastrobe.plots build/sim/loop build/sim/line doc/plots

# What CI runs
test: unit signoff

unit:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

tables:
	$(PYTHON) sizing/devices.py
	$(PYTHON) sizing/delay.py

clean:
	rm -rf build
