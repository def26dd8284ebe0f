PYTHON ?= python3
CONFIG = signoff/areastrobe.toml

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

tables:
	$(PYTHON) sizing/devices.py
	$(PYTHON) sizing/delay.py

clean:
	rm -rf build
