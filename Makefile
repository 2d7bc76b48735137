# ============================================================================
# Makefile : build, test and sign off the crosspoint cells
# ============================================================================

BUILD      := build
VENV       := $(BUILD)/venv
STAMP      := $(VENV)/.installed
PY         := $(VENV)/bin/python
UV         := $(VENV)/bin/uv
CROSSPOINT := $(VENV)/bin/crosspoint
CELLS      ?= CFGLATCH_X1,CFGDFF_X1,MUX4C_X1,TBUFC_X2
CONFIG     := signoff/crosspoint.toml
CORNERS    := --corner typ --corner slow
TYPICAL    := lib/crosspoint_typ_1p20V_25C.lib
LAYERS     := $(BUILD)/layers.json
IHP_LAYERS  = $(wildcard $(VENV)/lib/python3.12/site-packages/ihp/tech.py)
MERGED     := $(BUILD)/cells.gds
KIT_GDS     = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
KIT_LEF     = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
LIBRARY_DONE := $(BUILD)/library.done
EXTRACTED  := $(BUILD)/extract.done
KIT_CELLS  := sg13g2_buf_1 sg13g2_dlhq_1 sg13g2_dfrbpq_1 sg13g2_mux4_1 sg13g2_ebufn_2
WORKERS    := $(shell nproc)
comma      := ,
space      := $(subst ,, )
SOURCES    := $(shell find crosspoint -name '*.py') $(wildcard cells/*.cdl) template.yaml esd.yaml pyproject.toml

# Python 3.12
# A pyenv shim needs a HOME to find its versions, so a shim on PATH is
# passed over for the newest real interpreter under /root/.pyenv.
ON_PATH    := $(shell command -v python3.12 2>/dev/null)
PYENV      := $(lastword $(shell ls -d /root/.pyenv/versions/3.12*/bin/python3.12 2>/dev/null | sort -V))
PYTHON312  ?= $(or $(filter-out %/shims/python3.12,$(ON_PATH)),$(PYENV))

# caches and settings
# Every cache lives under build/, so the build runs with HOME empty or unset.
# Bytecode is compiled at install because PYTHONDONTWRITEBYTECODE may be set,
# and gdsfactory with sax then takes about 40 s to import each time.
export UV_CACHE_DIR                  := $(CURDIR)/$(BUILD)/cache/uv
export UV_PYTHON_DOWNLOADS           := never
export UV_COMPILE_BYTECODE           := 1
export PIP_CACHE_DIR                 := $(CURDIR)/$(BUILD)/cache/pip
export PIP_NO_INPUT                  := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export XDG_CACHE_HOME                := $(CURDIR)/$(BUILD)/cache
export MPLCONFIGDIR                  := $(CURDIR)/$(BUILD)/cache/matplotlib

ifeq ($(strip $(HOME)),)
export HOME                          := $(CURDIR)/$(BUILD)/home
endif

# system certificates
# uv trusts only its own CA roots unless SSL_CERT_FILE names the system
# store, and the registries are reached from this machine only with that store.
ifneq ($(wildcard /etc/ssl/certs/ca-certificates.crt),)
export SSL_CERT_FILE                 ?= /etc/ssl/certs/ca-certificates.crt
endif

# kit and flow
# gdsfactory takes its active PDK from PDK, which names another kit here.
export PDK_ROOT                      ?= /opt/pdk
export FLOW_HOME                     ?= /opt/orfs/flow
unexport PDK

.PHONY: all library venv template-check cells merge esd pinaccess antenna extract pairs pairs-routed char views char-cells contacts reports study test check budget clean

all: char

library: venv template-check cells merge esd pinaccess antenna
	@touch $(LIBRARY_DONE)

# char and pairs draw the library again only when it has not been drawn or
# is older than its sources, so that one CI run draws it once
$(LIBRARY_DONE): $(STAMP) $(SOURCES)
	$(MAKE) library

# ----------------------------------------------------------------------------
# virtual environment
# ----------------------------------------------------------------------------

venv: $(STAMP) $(LAYERS)

$(STAMP):
	@test -n "$(PYTHON312)" || { echo "make: no Python 3.12 interpreter found" >&2; exit 1; }
	rm -rf $(VENV)
	mkdir -p "$$HOME" $(XDG_CACHE_HOME)
	$(PYTHON312) -m venv $(VENV)
	$(PY) -m pip install --quiet uv
	$(UV) pip install --quiet --python $(PY) 'gdsfactory~=9.51.0' 'gplugins[sax]~=2.1.0' pdk-schema scikit-rf pytest 'pytest-xdist~=3.9.0' pyyaml 'liberty-parser==0.0.29'
	$(UV) pip install --quiet --python $(PY) --no-deps ihp-gdsfactory==2.0.1
	$(UV) pip install --quiet --python $(PY) -e .
	touch $@

# the layer map of ihp-gdsfactory, resolved once because importing the package
# takes seconds in every process that draws; a reinstalled package resolves it
# again, and a build fails on a map that no longer matches the package
$(LAYERS): $(STAMP) crosspoint/layers.py $(IHP_LAYERS)
	$(PY) -m crosspoint.layers --out $@

# ----------------------------------------------------------------------------
# library
# ----------------------------------------------------------------------------

template-check: venv
	$(CROSSPOINT) template --check --out template.yaml

cells: venv
	$(CROSSPOINT) build --cells $(CELLS) --out $(BUILD)

merge: cells
	$(PY) -m crosspoint.merge $(MERGED) $(BUILD)/gds/*.gds

# ESD and latchup rules: gated on the library, reported on the kit
esd: merge
	$(CROSSPOINT) esdcheck $(MERGED) --sources --report $(BUILD)/esd.txt
	$(CROSSPOINT) esdcheck $(KIT_GDS) --report $(BUILD)/reports/esd_kit.txt

# Via1 landings on every signal pin beside any neighbour: gated on the
# library, reported on the kit
pinaccess: cells
	$(CROSSPOINT) pinaccess $(BUILD)/lef/*.lef $(addprefix --gds ,$(wildcard $(BUILD)/gds/*.gds)) \
	  --report $(BUILD)/reports/pinaccess.txt
	$(CROSSPOINT) pinaccess $(KIT_LEF) --report $(BUILD)/reports/pinaccess_kit.txt

# the antenna measurement that writes the library's LEF, run on the kit's
# GDS and compared with the kit's LEF on every signal pin; fails on any pin
# that differs by more than the LEF's rounding
antenna: venv
	$(CROSSPOINT) antenna --report $(BUILD)/reports/antenna_kit.txt

# ----------------------------------------------------------------------------
# extraction
# ----------------------------------------------------------------------------

# every netlist that char, contacts and the tests read, the kit cells of the
# energy benches and the contact drivers too, in one signoff extract, which
# works in a folder named after its first cell and so must not run twice at
# once
extract: $(EXTRACTED)

$(EXTRACTED): $(LIBRARY_DONE)
	signoff extract $(CONFIG) $(subst $(comma),$(space),$(CELLS)) $(KIT_CELLS)
	@touch $@

# ----------------------------------------------------------------------------
# routed pairs
# ----------------------------------------------------------------------------

# abutted pairs of every row cell routed by ORFS with the platform's own
# tracks; fails on any detail-route violation or broken abutment
pairs: $(LIBRARY_DONE)
	tile/pairs/run.sh --report $(BUILD)/pairs/route_report.txt

# the pairs block on to 6_final and signoff's routed check on it, to time
# that check before the routing tile exists; not part of the sign-off
pairs-routed: $(LIBRARY_DONE)
	tile/pairs/run.sh --finish --report $(BUILD)/pairs/finish_report.txt
	@begun=$$(date +%s); status=0; signoff run tile/pairs/routed.toml --only routed || status=$$?; \
	echo "routed check on the pairs block: $$(( $$(date +%s) - begun )) s"; exit $$status

# ----------------------------------------------------------------------------
# characterisation
# ----------------------------------------------------------------------------

# Liberty of every cell at typ and slow, with the per-state pin capacitance
# report, into build/lib, Verilog from the committed typical Liberty into
# build/verilog; all are compared with the committed views by signoff
char: $(EXTRACTED)
	$(CROSSPOINT) char $(CORNERS) --lib $(BUILD)/lib
	$(CROSSPOINT) verilog --lib $(TYPICAL) --out $(BUILD)/verilog

# committed views from the last full run
views:
	mkdir -p lib
	cp $(BUILD)/lib/*.lib $(BUILD)/lib/pin_capacitance.txt lib/
	$(CROSSPOINT) verilog --lib $(TYPICAL) --out verilog

# some cells only, merged into the committed Liberty: make char-cells CHAR=MUX4C_X1
char-cells: $(EXTRACTED)
	$(CROSSPOINT) char $(CORNERS) --cells $(CHAR) --lib lib
	$(CROSSPOINT) verilog --lib $(TYPICAL) --out verilog

# ----------------------------------------------------------------------------
# current through the rail-tied source contacts
# ----------------------------------------------------------------------------

# a report, not a gate: each cell's extracted netlist with every rail-tied
# source split off its rail, driven as in the energy benches
contacts: $(EXTRACTED)
	$(CROSSPOINT) contacts --cells $(CELLS) --gds-dir $(BUILD)/gds --netlists $(BUILD)/extracted \
	  --report $(BUILD)/reports/contact_current.txt

# ----------------------------------------------------------------------------
# committed reports
# ----------------------------------------------------------------------------

# rebuilt in CI and compared by signoff
reports: esd pinaccess antenna
	mkdir -p reports
	cp $(BUILD)/reports/esd_kit.txt $(BUILD)/reports/antenna_kit.txt reports/
	cp $(BUILD)/reports/pinaccess.txt $(BUILD)/reports/pinaccess_kit.txt reports/

# ----------------------------------------------------------------------------
# topology studies
# ----------------------------------------------------------------------------

# every candidate of the flip-flop and mux studies, on demand; the tests run
# the short decks and fail while the report's digests of the decks and the
# kit's models differ from the files
study: venv
	$(PY) -m crosspoint.study run --out reports/topology_study.txt

# ----------------------------------------------------------------------------
# tests and sign-off
# ----------------------------------------------------------------------------

test: venv $(EXTRACTED)
	$(PY) -m pytest -q -p no:cacheprovider -n $(WORKERS) --dist loadfile --durations=10 tests

check: test
	@begun=$$(date +%s); status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff run: $$(( $$(date +%s) - begun )) s"; exit $$status

# the CI time projected to the ten cells of the release, from the output of a
# .ci/run on 2 cores (make budget LOG=ci.log) with its build/ and the routed
# check of make pairs-routed
budget:
	$(PY) -m crosspoint.budget --log $(LOG) --routed $(BUILD)/signoff/pairs_routed/report.json

clean:
	rm -rf $(BUILD)
