# ============================================================================
# Makefile  Layouts, tests and sign-off of the capless LDO
# ============================================================================

PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PARAMS     ?= layout/params.tcl
VENV       := .venv
PYTHON     := $(VENV)/bin/python
CELLS      := pass_array cc1 scdm scdm_joined cout
GDS        := $(CELLS:%=build/gds/%.gds)

SCHEMATICS  ?= xschem
NETLIST_DIR ?= netlist

export PDK_ROOT PDK PYTHON_EXE

.PHONY: all setup render netlist rebuilt layout signoff test pytest check-guard-ring check-tian check-load-step-window cv loop agreement psrr mismatch clean

all: setup layout signoff

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-deps -e .
	touch $@

# ----------------------------------------------------------------------------
# Views from design/ldo.toml
# ----------------------------------------------------------------------------

render: setup
	$(VENV)/bin/kensize render

netlist:
	python3 scripts/netlist.py --schematics $(SCHEMATICS) --out $(NETLIST_DIR)

# Both generators again into build/, for the [[rebuilt]] comparison of sign-off
rebuilt: setup
	rm -rf build/render build/netlist
	$(VENV)/bin/kensize render --out build/render
	$(MAKE) --no-print-directory netlist SCHEMATICS=build/render/xschem NETLIST_DIR=build/netlist

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

layout: $(GDS)

# The GDS is removed first, so a generator that stops on an error leaves no
# stale layout behind for sign-off to judge.
build/gds/%.gds: layout/%.tcl layout/lib.tcl $(PARAMS)
	@mkdir -p build/gds build/layout/$*
	@rm -f $@
	cd build/layout/$* && \
	  KENSIZE_PARAMS=$(abspath $(PARAMS)) KENSIZE_GDS=$(abspath $@) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/$*.tcl) \
	  </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*/magic.log; echo "layout: $* wrote no GDS"; exit 1; }

build/gds/cc1.gds build/gds/scdm.gds build/gds/scdm_joined.gds: layout/devices.tcl

# ----------------------------------------------------------------------------
# C-V study
# ----------------------------------------------------------------------------

cv: setup layout
	signoff extract signoff/ldo.toml cc1 scdm scdm_joined cout
	$(VENV)/bin/kensize cv

# ----------------------------------------------------------------------------
# Loop models against the ideal-source deck
# ----------------------------------------------------------------------------

LOOP_SETS := $(addprefix tests/cases/loop_,sky130_10ma.toml sky130_10ua.toml \
               sky130_10ma_rc2_zero.toml ldo_10ma.toml two_pole.toml \
               regulator_10ma.toml regulator_10ua.toml)

loop: setup
	$(VENV)/bin/kensize loop --report reports/loop.md --workers 4 $(LOOP_SETS)

# ----------------------------------------------------------------------------
# Loop models against the Tian probe on the regulator
# ----------------------------------------------------------------------------

agreement: setup
	$(VENV)/bin/kensize agree --report reports/agreement.md

# ----------------------------------------------------------------------------
# PSRR curves for the datasheet
# ----------------------------------------------------------------------------

psrr: setup
	signoff sim signoff/ldo.toml psrr --schematic -j 4
	$(VENV)/bin/kensize psrr --report reports/psrr.md --plot reports/psrr.png

# ----------------------------------------------------------------------------
# Output error under mismatch
# ----------------------------------------------------------------------------

mismatch: setup
	signoff sim signoff/ldo.toml dc --schematic --corner tt --samples 40
	$(VENV)/bin/kensize mismatch --report reports/mismatch.md --csv reports/mismatch_samples.csv

# ----------------------------------------------------------------------------
# Checks and sign-off
# ----------------------------------------------------------------------------

check-guard-ring: build/gds/pass_array.gds
	$(PYTHON_EXE) checks/guard_ring.py build/gds/pass_array.gds --cell pass_array --net VSS

check-tian:
	python3 checks/tian.py

check-load-step-window: setup
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_regulator_benches.py \
		-k "rise_does_not_count_as_overshoot or windows_at_their_edges"

signoff: layout rebuilt
	signoff run signoff/ldo.toml

pytest: setup
	$(PYTHON) -m pytest -q tests

test: pytest layout rebuilt
	signoff run signoff/ldo.toml

clean:
	rm -rf build
