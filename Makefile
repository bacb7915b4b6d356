PYTHON ?= python3
CONFIG := signoff/galpeak.toml
CONFIGS := signoff/galpeak.toml signoff/preamp.toml
CORNER ?= tt
# crossings of the specification's ranges beyond the sign-off corners; never run by CI (see doc/crossings.rst)
CROSSINGS_CONFIG := crossings/galpeak.toml
CROSSINGS := ff_lowv_hot,ff_cold,ss_cold_bcs,ff_hot_wcs
BENCHES = $(shell $(PYTHON) -c 'import tomllib; print(" ".join(b["name"] for b in tomllib.load(open("$(CONFIG)", "rb"))["bench"]))')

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

# every bench once at each crossing with nominal devices, then the 20 gain seeds at the crossing nearest the gain's
# maximum; the logs and the values stay in build/signoff/crossings and build/signoff/crossings_mismatch
crossings:
	@mkdir -p build
	signoff validate $(CROSSINGS_CONFIG)
	@status=0; signoff sim $(CROSSINGS_CONFIG) $(BENCHES) --corner $(CROSSINGS) --samples 0 -j 4 \
	  --out build/signoff/crossings > build/crossings.log 2>&1 || status=$$?; cat build/crossings.log; \
	signoff sim $(CROSSINGS_CONFIG) pulse --corner ff_cold --samples 20 -j 4 \
	  --out build/signoff/crossings_mismatch > build/crossings_mismatch.log 2>&1 || status=$$?; \
	cat build/crossings_mismatch.log; exit $$status

clean:
	rm -rf build
