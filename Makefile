PYTHON ?= python3
CONFIG = signoff/areastrobe.toml

.PHONY: sim test unit tables plots signoff clean

# Main job: the typical-corner closed loop and the tuning curves, with their plots
sim:
	AREASTROBE_CORNER=tt $(PYTHON) benches/loop.py
	AREASTROBE_CORNER=tt AREASTROBE_LINE_POINTS=5 $(PYTHON) benches/line.py
	$(PYTHON) -m areastrobe.plots build/loop build/line doc/plots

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
