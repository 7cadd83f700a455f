CELLS := ilka_dor8_ck_1 ilka_dor8_dk_1 ilka_dao21_dk_1
# both virtual environments use the first of python3.12, python3.11 and python3
# that is 3.11 or 3.12 and has the venv module: hdl21 7.0.0 accepts Python 3.7
# to 3.12 and ilka 3.11 and newer. PYTHON=... on the command line or in the
# environment overrides the choice.
PYTHON ?= $(or $(shell for p in python3.12 python3.11 python3; do \
  case `$$p -c 'import sys, venv, ensurepip; print("%d.%d" % sys.version_info[:2])' 2>/dev/null` in \
  (3.11|3.12) echo $$p; exit;; esac; done),$(error no Python 3.11 or 3.12 with the venv module was found (hdl21 7.0.0 accepts 3.7 to 3.12 and ilka 3.11 and newer); run make PYTHON=/path/to/python))
VENV := .venv
HDL_VENV := .venv-hdl21
TIMED = /usr/bin/time -f "time %e s: $@"

MAG := $(CELLS:%=build/mag/%.mag)
GDS := $(CELLS:%=build/extracted/%.gds)
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95
LIBS := $(CORNERS:%=build/lib/ilka__%.lib)

.PHONY: all views models shuttle shuttle-sta update sizing test pytest abutment hvtp signoff clean
.DELETE_ON_ERROR:

all: views models shuttle

views: build/spice/ilka.spice $(MAG) build/lef/ilka.lef

models: $(LIBS) build/verilog/ilka.v

# environments
$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

$(HDL_VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(HDL_VENV)
	$(HDL_VENV)/bin/pip install --quiet --disable-pip-version-check -e ".[hdl,test]"
	touch $@

# schematic
build/spice/ilka.spice: ilka/library.py ilka/netlist.py $(HDL_VENV)/ready
	@mkdir -p $(@D)
	$(TIMED) $(HDL_VENV)/bin/python -m ilka.netlist $@ $(CELLS)

# layout
build/mag/%.mag: cells/%.stick $(wildcard cells/*.inc) ilka/sticks.py ilka/rules.py ilka/magic.py $(VENV)/ready
	$(TIMED) $(VENV)/bin/python -m ilka.magic $< --to build/mag

# abstract
build/lef/ilka.lef: $(MAG) ilka/lef.py ilka/lef.tcl
	$(TIMED) $(VENV)/bin/python -m ilka.lef $(CELLS) --mag build/mag --to $@

# characterisation of the extracted netlists, every corner in one pool
build/lib/characterise.txt $(LIBS) &: $(GDS) build/lef/ilka.lef ilka/characterise.py ilka/liberty.py ilka/spice.py signoff/ilka.limits.toml
	$(TIMED) $(VENV)/bin/python -m ilka.characterise $(CELLS)

build/verilog/ilka.v: build/lib/ilka__tt_025C_1v80.lib ilka/verilog.py
	@mkdir -p $(@D)
	$(TIMED) $(VENV)/bin/python -m ilka.verilog $(CELLS) --lib $< --to $@

# shuttle macro, placed and routed by OpenROAD-flow-scripts with every output under build/shuttle
SHUTTLE_FLOW = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/shuttle/config.mk WORK_HOME=$(CURDIR)/build/shuttle
SHUTTLE_GDS := build/shuttle/results/sky130hd/shuttle/base/6_final.gds

build/shuttle/shuttle.v: ilka/shuttle.py ilka/library.py $(VENV)/ready
	@mkdir -p $(@D)
	$(TIMED) $(VENV)/bin/python -m ilka.shuttle --to $@

shuttle: $(SHUTTLE_GDS)

$(SHUTTLE_GDS): build/shuttle/shuttle.v $(GDS) lef/ilka.lef lib/ilka__tt_025C_1v80.lib $(wildcard shuttle/*)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 2; }
	$(TIMED) $(SHUTTLE_FLOW) finish

# OpenSTA on the routed shuttle at the typical and the slow corner
shuttle-sta: $(SHUTTLE_GDS)
	for corner in tt_025C_1v80 ss_100C_1v60; do \
	  CORNER=$$corner openroad -no_init -exit shuttle/sta.tcl > build/shuttle/sta_$$corner.txt || exit 1; \
	done

# keeper length against the hold level, on the schematic; the report is quoted in doc/cells.rst.
# Each cell has a grid of its own, fine enough that the chosen keeper has at most 2.5% to spare.
CK_KEEPER_LENGTHS ?= 0.26 0.28 0.30 0.32 0.34 0.36 0.38 0.40 0.42 0.44 0.46 0.48 0.50 0.52 0.54 0.56 0.58 0.60 0.62
DK_KEEPER_LENGTHS ?= 0.25 0.27 0.29 0.31 0.33 0.35 0.37 0.39 0.41 0.43 0.45 0.47 0.49 0.51 0.53 0.55 0.57 0.59 0.61
AO21_KEEPER_LENGTHS ?= 0.85 0.88 0.91 0.94 0.97 1 1.03 1.06 1.09 1.12 1.15 1.18 1.21 1.24 1.27 1.3 1.33 1.36 1.39

sizing: spice/ilka.spice $(VENV)/ready
	@mkdir -p runs/sizing
	$(TIMED) $(VENV)/bin/python -m ilka.sizing --ilka_dor8_ck_1 $(CK_KEEPER_LENGTHS) \
	  --ilka_dor8_dk_1 $(DK_KEEPER_LENGTHS) --ilka_dao21_dk_1 $(AO21_KEEPER_LENGTHS) --to runs/sizing/keepers.txt

# copy rebuilt views over the committed ones
update: views models
	cp build/spice/ilka.spice spice/ilka.spice
	cp build/lef/ilka.lef lef/ilka.lef
	mkdir -p lib verilog
	cp $(LIBS) lib/
	cp build/verilog/ilka.v verilog/ilka.v

$(GDS): $(MAG) build/spice/ilka.spice
	$(TIMED) signoff extract signoff/ilka.toml $(CELLS)

abutment: $(GDS)
	$(TIMED) $(VENV)/bin/python -m ilka.abutment $(GDS) --to build/abutment

# hvtp.4 on the written GDS, which the sign-off decks do not check on standard-cell pfets
hvtp: $(GDS)
	$(TIMED) $(VENV)/bin/python -m ilka.hvtp $(GDS)

pytest: $(VENV)/ready $(HDL_VENV)/ready
	$(TIMED) $(VENV)/bin/python -m pytest -q tests --ignore=tests/test_library.py
	$(TIMED) $(HDL_VENV)/bin/python -m pytest -q tests/test_library.py

signoff: views models shuttle
	$(TIMED) signoff run signoff/ilka.toml

test: views models abutment hvtp pytest signoff

clean:
	rm -rf build
