PYTHON ?= python3
CONFIG := signoff/revel.toml
CORNER ?= tt

.PHONY: all test signoff sim-ch9 layout layout-png curves datasheet clean

all: test

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

sim-ch9:
	signoff sim $(CONFIG) burst_ch9 --corner $(CORNER)

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# the PDK's PCell library writes a preprocessed module under one fixed name in the temporary
# folder, so every build gets a folder of its own to let several builds run at once
layout:
	mkdir -p build
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/pulse_core.py; \
		status=$$?; rm -rf $$scratch; exit $$status

# doc/pulse_core_layout.png is generated from the GDS by this target
layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) LAYOUT_GDS=build/pulse_core.gds LAYOUT_PNG=doc/pulse_core_layout.png \
		klayout -zz -r layout/render.py

# recorded curves for the datasheet, outside CI; at most three simulations at once with make -j3
CURVE_CORNERS := tt ss ff

curves: $(CURVE_CORNERS:%=curves-fc-%) curves-burst-5 curves-burst-9

curves-fc-%: layout
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/sweep.py fc $*

curves-burst-%: layout
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/sweep.py burst $*

# plots from the recorded curves; needs matplotlib
datasheet:
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots.py

clean:
	rm -rf build
