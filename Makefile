PYTHON ?= python3
CONFIG := signoff/galpeak.toml
CORNER ?= tt
# crossings of the specification's ranges beyond the sign-off corners; never run by CI (see doc/crossings.rst)
CROSSINGS_CONFIG := crossings/galpeak.toml
CROSSINGS := ff_lowv_hot,ff_cold,ss_cold_bcs,ff_hot_wcs
BENCHES = $(shell $(PYTHON) -c 'import tomllib; top = tomllib.load(open("$(CONFIG)", "rb")); \
  parts = [top] + [tomllib.load(open(path, "rb")) for path in top["include"] if "limits" not in path]; \
  print(" ".join(bench["name"] for part in parts for bench in part.get("bench", [])))')

.PHONY: all gmid layout merged layout-plot plots model-sweeps test check bench crossings clean

all: merged
	signoff sim $(CONFIG) pulse --corner $(CORNER)
	signoff sim $(CONFIG) power --corner $(CORNER)
	signoff sim $(CONFIG) noise --corner $(CORNER)

# the gm/ID tables are committed; this remakes them from ngspice sweeps
gmid:
	$(PYTHON) gmid/sweep.py

DRAWN := preamp preamp_bias ota shaper_network follower bias

layout:
	@for cell in $(DRAWN); do echo "$(PYTHON) layout/$$cell.py"; $(PYTHON) layout/$$cell.py || exit 1; done
	$(PYTHON) layout/channel.py
	klayout -zz -rd files="$(foreach cell,$(DRAWN) channel,build/gds/$(cell).gds)" -r layout/wide_spacing.py

# Magic's extraction of the drawn leaves with capacitance only, each leaf's parallel fingers merged into multiplied
# devices for signoff/galpeak.toml; emptying the netlist entries of [vars] makes signoff extract run Magic itself
merged: layout
	signoff extract signoff/galpeak.toml $(DRAWN) $(foreach cell,$(DRAWN),-D $(cell)_netlist=) \
	  --to build/extracted --out build/signoff/extract
	@for cell in $(DRAWN); do $(PYTHON) layout/merge.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/preamp.gds doc/layout.png
	$(PYTHON_EXE) layout/plot.py build/gds/channel.gds doc/channel.png 1800 420

# the datasheet's plots, never run by CI: the channel with the core extracted at the four corners, the linearity
# and loops at tt, the noise bench over the detector at tt, and the model's ENC sweep from make model-sweeps
PLOT_CORNERS := tt,slow_cold,slow_hot,fast_hot
PLOT_DETECTORS := 0,22p,47p,100p

# The detector sweep's verdict is ignored, because ENC at 100 pF is meant to exceed the 47 pF row. doc/plots.py
# fails on any table that a run did not write.
plots: merged
	signoff sim $(CONFIG) pulse zin --corner $(PLOT_CORNERS) --samples 0 -j 2 --out build/plots/corners
	signoff sim $(CONFIG) linearity loop --corner tt --samples 0 -j 2 --out build/plots/typical
	-signoff sim $(CONFIG) noise --corner tt --at cdet=$(PLOT_DETECTORS) -j 2 --out build/plots/enc
	$(PYTHON) doc/area.py build/gds
	$(PYTHON) doc/plots.py build/plots build/model-sweeps/tt/enc.csv doc

# the model's ENC against detector capacitance and its linearity in 1 fC steps at the four corners, never run by
# CI; the curves stay in build/model-sweeps and the record, failures too, is doc/model_sweeps.rst
COMMIT = $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)$(shell git diff --quiet HEAD 2>/dev/null || echo ' with local changes')

model-sweeps: merged
	@mkdir -p build/model-sweeps
	@status=0; signoff sim $(CONFIG) model --corner $(PLOT_CORNERS) --samples 0 -j 4 --out build/model-sweeps/signoff \
	  > build/model-sweeps/signoff.log 2>&1 || status=$$?; cat build/model-sweeps/signoff.log; \
	$(PYTHON) model/sweeps.py build/model-sweeps/signoff/spec/model build/model-sweeps doc/model_sweeps.rst \
	  "make model-sweeps at commit $(COMMIT)" || status=$$?; exit $$status

bench: merged
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# The configurations run in three lanes side by side, each lane one configuration after another on its share of
# the cores, so that the two long ones, the channel's two views, have most of them. Each writes its own log,
# printed in turn.
LANES := galpeak_rc:4,channel:4 galpeak:3 preamp:1,preamp_bias:1,bias:1,ota:1,shaper_network:1,follower:1
CONFIGS = $(foreach lane,$(LANES),$(subst $(comma), ,$(lane)))
comma := ,

check: test merged
	@mkdir -p build/check
	@status=0; for lane in $(LANES); do \
	  ( for entry in $$(echo $$lane | tr ',' ' '); do name=$${entry%%:*}; \
	      signoff run signoff/$$name.toml -j $${entry##*:} > build/check/$$name.log 2>&1; done ) & \
	done; wait; \
	for entry in $(CONFIGS); do name=$${entry%%:*}; cat build/check/$$name.log; \
	  tail -n 1 build/check/$$name.log | grep -qE "^SIGNOFF (PASS|OPEN)" || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# every bench once at each crossing with nominal devices, then the 20 gain seeds at the crossing nearest the gain's
# maximum; the logs and the values stay in build/signoff/crossings and build/signoff/crossings_mismatch
crossings: merged
	@mkdir -p build
	signoff validate $(CROSSINGS_CONFIG)
	@status=0; signoff sim $(CROSSINGS_CONFIG) $(BENCHES) --corner $(CROSSINGS) --samples 0 -j 4 \
	  --out build/signoff/crossings > build/crossings.log 2>&1 || status=$$?; cat build/crossings.log; \
	signoff sim $(CROSSINGS_CONFIG) pulse --corner ff_cold --samples 20 -j 4 \
	  --out build/signoff/crossings_mismatch > build/crossings_mismatch.log 2>&1 || status=$$?; \
	cat build/crossings_mismatch.log; exit $$status

clean:
	rm -rf build
