PYTHON ?= python3
CONFIG := signoff/galpeak.toml
CONFIGS := signoff/galpeak.toml signoff/preamp.toml
CORNER ?= tt

.PHONY: all gmid layout layout-plot test check bench crossings clean

all:
	signoff sim $(CONFIG) pulse --corner $(CORNER)
	signoff sim $(CONFIG) power --corner $(CORNER)
	signoff sim $(CONFIG) noise --corner $(CORNER)

# the gm/ID tables are committed; this remakes them from ngspice sweeps
gmid:
	$(PYTHON) gmid/sweep.py

# the preamplifier core; KLayout draws the kit's resistors and MIMs into build/gds/pcells first
layout:
	$(PYTHON) layout/preamp.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/preamp.gds doc/layout.png

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

check: test layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
