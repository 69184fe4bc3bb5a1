# junrect build

PDK ?= ihp-sg13g2
export PDK
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := multiplier reference por limiter sink mux testif
CONFIG := signoff/junrect.toml

.SECONDARY:

SCHEMATICS := $(patsubst %,build/schematic/%.spice,$(CELLS))

.PHONY: all netlists schematics test sim-% clean venv

all: netlists

# Python packages in the project's own environment; benches run its python3
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# Netlist each leaf cell, then add estimated wire loads
netlists: $(SCHEMATICS)

build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x -r --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1" -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

build/schematic/%.spice: build/netlist/%.spice scripts/wireload.py | venv
	@mkdir -p build/schematic
	$(PYTHON) scripts/wireload.py $< $@

# Type the regular schematics out again into build/cells, for the rebuilt check
GENERATORS := $(wildcard scripts/schematics/*.py)
schematics: build/cells/.done

build/cells/.done: $(GENERATORS) | venv
	@mkdir -p build/cells
	@for script in $(filter-out %/sheet.py,$(GENERATORS)); do $(PYTHON) $$script build/cells || exit 1; done
	@touch $@

# Python tests, then the sign-off of every configuration
test: netlists schematics
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# One bench at the typical corner, while designing
sim-%: netlists
	signoff sim $(CONFIG) $* --corner tt

clean:
	rm -rf build

# Recorded runs, too long for CI
.PHONY: model-params preset-check sizing points-per-cycle powerup-rf
RECORDS := doc/records

# Fit the DTMOS diode at each corner (writes model/dtmos_params.json)
model-params: venv
	$(PYTHON) scripts/fit_dtmos.py

# The model's verdict on the three sizing cases
sizing: venv
	@mkdir -p $(RECORDS)
	$(PYTHON) model/sizing.py | tee $(RECORDS)/sizing.txt

# rf_m15dbm at tt with its first line moved to meet the load 100 mV above and below the model's
# preset, side by side
preset-check: netlists
	@mkdir -p $(RECORDS)
	@for offset in 0.1 -0.1; do \
	  RF_START_OFFSET=$$offset signoff sim -j 1 --out build/signoff/offset$$offset $(CONFIG) rf_m15dbm --corner tt \
	    >build/offset$$offset.log 2>&1 & \
	done; wait; \
	for offset in 0.1 -0.1; do echo "== start offset $$offset V"; grep "^rf_m15dbm tt\|first line moved\|^rf_run: step" \
	  build/offset$$offset.log build/signoff/offset$$offset/spec/rf_m15dbm/tt/command.log; done | tee $(RECORDS)/preset_check.txt

# rf_m15dbm at tt with 20 and with 40 points a cycle, side by side
points-per-cycle: netlists
	@mkdir -p $(RECORDS)
	@for points in 20 40; do \
	  RF_POINTS_PER_CYCLE=$$points signoff sim -j 1 --out build/signoff/points$$points $(CONFIG) rf_m15dbm --corner tt \
	    >build/points$$points.log 2>&1 & \
	done; wait; \
	{ for points in 20 40; do echo "== $$points points a cycle"; grep "^rf_m15dbm tt\|^rf_run: .*points/s" \
	    build/points$$points.log build/signoff/points$$points/spec/rf_m15dbm/tt/command.log; done; \
	  $(PYTHON) scripts/points_per_cycle.py build/signoff/points20/spec/rf_m15dbm/tt/command.log \
	    build/signoff/points40/spec/rf_m15dbm/tt/command.log; } 2>&1 | tee $(RECORDS)/points_per_cycle.txt

# Whole circuit from 0 V under RF at -15 dBm, one ngspice a corner side by side; fails where V_L
# peaks in the last 5% of the run
POWERUP_RF := build/signoff/junrect.sim.powerup_rf/spec/powerup_rf
powerup-rf: netlists
	@mkdir -p $(RECORDS)
	@status=0; signoff sim -j 3 $(CONFIG) powerup_rf --corner tt,ss_cold,ff_hot >build/powerup_rf.log 2>&1 || status=$$?; \
	{ cat build/powerup_rf.log; for corner in tt ss_cold ff_hot; do echo "== $$corner"; \
	    cat $(POWERUP_RF)/$$corner/command.log || echo "no log at $$corner"; done; } | tee $(RECORDS)/powerup_rf.txt; \
	exit $$status
