PYTHON ?= python3
CONFIG := signoff/revel.toml
CORNER ?= tt

.PHONY: all test model-test signoff sim-ch9 layout layout-png curves power datasheet clean

all: test

test: model-test
	$(PYTHON) -m pytest -q tests

# the known parameters must pass; a wrong value, a missing or unknown key, a malformed line and a
# missing file must each stop the testbench with its own message
MODEL_TB := build/model-test/revel_tb.vvp
MODEL_FAILS := wrong:"checks failed" missing:"stack_edge_ps is missing" unknown:"unknown key" \
	malformed:"takes a code and nine delays" absent:"cannot open"

model-test:
	mkdir -p build/model-test
	iverilog -g2012 -o $(MODEL_TB) model/revel.sv model/revel_tb.sv
	vvp -n $(MODEL_TB) +params=tests/cases/model_params.txt > build/model-test/known.log 2>&1 \
		|| { cat build/model-test/known.log; exit 1; }
	grep -q "revel_tb: PASS" build/model-test/known.log
	@for case in $(MODEL_FAILS); do \
		name=$${case%%:*}; message=$${case#*:}; log=build/model-test/$$name.log; \
		if vvp -n $(MODEL_TB) +params=tests/cases/model_params_$$name.txt > $$log 2>&1; then \
			echo "model-test: the $$name case passed"; exit 1; fi; \
		grep -q "$$message" $$log || { echo "model-test: the $$name case failed without \"$$message\""; cat $$log; exit 1; }; \
		echo "model-test: the $$name case fails as it must"; \
	done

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

# supply power of each block at the settled channel 9 burst of a burst_ch9 run at tt, with pulse_core
# split into its delay line, tap buffers and stacks; POWER_COMMIT names the run's commit when its
# folder lies outside a checkout
POWER_RUN ?= build/signoff/revel/spec/burst_ch9/tt
POWER_COMMIT ?=

power:
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/power.py $(POWER_RUN) $(if $(POWER_COMMIT),--run-commit $(POWER_COMMIT))

# plots from the recorded curves; needs matplotlib
datasheet:
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots.py

clean:
	rm -rf build
