PYTHON ?= python3
CONFIG := signoff/galpeak.toml
CONFIGS := signoff/galpeak.toml signoff/preamp.toml
CORNER ?= tt

.PHONY: all gmid test check bench crossings clean

all:
	signoff sim $(CONFIG) pulse --corner $(CORNER)
	signoff sim $(CONFIG) power --corner $(CORNER)
	signoff sim $(CONFIG) noise --corner $(CORNER)

# the gm/ID tables are committed; this remakes them from ngspice sweeps
gmid:
	$(PYTHON) gmid/sweep.py

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

check: test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
