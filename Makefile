PYTHON ?= python3
CONFIG := signoff/revel.toml
CORNER ?= tt

.PHONY: all test signoff sim-ch9 clean

all: test

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

sim-ch9:
	signoff sim $(CONFIG) burst_ch9 --corner $(CORNER)

clean:
	rm -rf build
