# Plutile build.  `make` builds every layout and netlist and signs them off;
# `make test` (what CI runs) builds, runs the tests and signs off.
# Everything built goes under build/.

SHELL := /bin/bash

# $(call listed_miss,KEY,COMMAND): run an own check that stands as a listed miss.
# It may fail only while signoff/pending lists KEY; once it passes, the row must go.
define listed_miss
	if $(2); then \
	  if grep -q "^$(1) " signoff/pending; then echo "$(1) passes: remove its row from signoff/pending"; exit 1; fi; \
	else \
	  grep -q "^$(1) " signoff/pending || { echo "$(1) failed and is not listed in signoff/pending"; exit 1; }; \
	  echo "listed miss (signoff/pending): $(1)"; \
	fi
endef
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# the project venv, made from the pinned versions of pyproject.toml when missing
VENV := .venv
PYTHON ?= $(VENV)/bin/python
VENV_PYTHON ?= $(lastword $(sort $(wildcard /root/.pyenv/versions/3.12*/bin/python)))
KLAYOUT ?= klayout
XSCHEM ?= xschem
CELLS := ring_p ring_n xpair xpair_x xpair_2d spiral varactor varactor_pair capcell capcell_x2 capcell_x4 mirror
# blocks with a schematic and no layout yet; `make netlists CELLS=...` builds only those cells
BLOCKS := vco_tank vco_bias vco_core vco
ifeq ($(origin CELLS),command line)
BLOCKS :=
endif
BUILD := build

.PHONY: all venv gds netlists decks pex models devices crossings sizes check-tank spiral-model signoff rings one-net test pytest pictures symbols pending clean extraction-form

all: venv gds netlists signoff

# ---- the project venv (Python 3.12: klayout-pex needs it) -------------------
venv: $(VENV)/.made
$(VENV)/.made: pyproject.toml
	test -n "$(VENV_PYTHON)" || { echo "venv: no Python 3.12 under /root/.pyenv"; exit 1; }
	rm -rf $(VENV)
	$(VENV_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip==24.3.1
	$(VENV)/bin/python -m pip install -q -e ".[test]"
	touch $@

# ---- layouts: klayout.db on the kit's SG13_dev PCells ------------------------
gds:
	mkdir -p $(BUILD)/gds
	PLUTILE_CELLS="$(CELLS)" $(KLAYOUT) -zz -r scripts/build_layout.py
	for c in $(CELLS); do test -s $(BUILD)/gds/$$c.gds || { echo "gds: $$c.gds missing"; exit 1; }; done

# ---- schematics: xschem netlists for LVS and benches -----------------------
# sizes.tcl carries the sizes of plutile/cells.py into the schematics
$(BUILD)/xschem/sizes.tcl: plutile/cells.py design/vco.sizes.json | venv
	mkdir -p $(BUILD)/xschem
	$(PYTHON) -m plutile.cells tcl > $@

# the sizing's bias points for the benches (signoff reads them through $$ROOT)
$(BUILD)/bench/sizes.sp: plutile/cells.py plutile/benches/seed.py design/vco.sizes.json design/devices.json | venv
	mkdir -p $(BUILD)/bench
	$(PYTHON) -m plutile.cells spice > $@

netlists: $(BUILD)/xschem/sizes.tcl $(BUILD)/bench/sizes.sp
	mkdir -p $(BUILD)/netlist $(HOME)/.xschem
	for c in $(CELLS) $(BLOCKS); do
	  rm -f $(BUILD)/netlist/$$c.spice
	  $(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl "set undo_type memory; set lvs_netlist 1; set top_subckt 1; source $(BUILD)/xschem/sizes.tcl" \
	    -o $(BUILD)/netlist -N $$c.spice xschem/plutile/$$c.sch > $(BUILD)/netlist/$$c.xschem.log 2>&1 \
	    || { cat $(BUILD)/netlist/$$c.xschem.log; echo "netlists: xschem failed on $$c"; exit 1; }
	  grep -q "^\.subckt $$c " $(BUILD)/netlist/$$c.spice || { echo "netlists: $$c.spice has no .subckt $$c"; exit 1; }
	  if grep -q "=?" $(BUILD)/netlist/$$c.spice; then echo "netlists: $$c.spice has an unresolved size"; exit 1; fi
	done

# Extraction: Magic's inside signoff (the pex check) for cells without a coil;
# klayout-pex for cells that hold the spiral, whose inductor3 Magic cannot
# extract.  scripts/pex.sh keeps the inductor3 at shunt=0 and adds the model's
# shunt elements, so the coil's shunt C is counted once (design review R2).
PEX_CELLS := spiral
pex: gds netlists | venv
	mkdir -p $(BUILD)/pex
	for c in $(PEX_CELLS); do PYTHON=$(PYTHON) bash scripts/pex.sh $$c; done

# the vco benches' decks, generated from the vco netlist (their stress probes name every MOS),
# and the bank cells' decks from benches/capcell.sp
decks: netlists
	$(PYTHON) -m plutile.benches.capcell
	$(PYTHON) -m plutile.benches.tune > benches/tune.sp
	$(PYTHON) -m plutile.benches.wake wake > benches/wake.sp
	$(PYTHON) -m plutile.benches.wake enable > benches/enable.sp

# ---- models -------------------------------------------------------------------
# the spiral's pi model, generated from plutile/model/spiral.py (committed; a test regenerates it)
models: | venv
	$(PYTHON) -m plutile.model.spiral lib models/inductor3.lib

# ---- sizing ---------------------------------------------------------------------
# device tables from ngspice runs of the kit's models (generated, committed)
devices: | venv
	$(PYTHON) -m plutile.sizing.devices
crossings: | venv
	$(PYTHON) -m plutile.sizing.devices --crossings
# the sizes (pure Python on the tables and the spiral model): design/vco.sizes.json
sizes: | venv
	$(PYTHON) -m plutile.sizing
# second calculation: an ngspice AC run of the sized tank from kit devices, 2 %
check-tank: | venv
	$(PYTHON) -m plutile.sizing.check_tank

# ---- own checks -----------------------------------------------------------
# The spiral model's checks: its ngspice run against its Python, and a Neumann
# sum over the drawn GDS against the closed form, must pass; the model at the
# kit PCell's default geometry against the PCell's stated estimates stands as a
# listed miss (signoff/pending row plutile:check:spiral_model_vs_kit), printed here.
spiral-model: gds | venv
	$(PYTHON) -m plutile.checks.spiral_model spice
	$(PYTHON) -m plutile.checks.spiral_neumann $(BUILD)/gds/spiral.gds --cell spiral
	$(call listed_miss,plutile:check:spiral_model_vs_kit,$(PYTHON) -m plutile.checks.spiral_model kit)

rings: gds | venv
	$(PYTHON) -m plutile.checks.rings $(foreach c,$(CELLS),$(BUILD)/gds/$(c).gds)

# LVS of the device-free ring cells, which signoff's analog LVS refuses
# (pending rows primitives:lvs:ring_p and primitives:lvs:ring_n, reason 'tool:')
one-net: gds netlists | venv
	$(PYTHON) -m plutile.checks.one_net $(foreach c,ring_p ring_n,$(c) $(BUILD)/gds/$(c).gds $(BUILD)/netlist/$(c).spice)

# ---- sign-off: the `signoff` command; only a last line SIGNOFF PASS is signed off
# The primitives, then the VCO block.
signoff: gds netlists pex
	for config in primitives vco; do
	  set +e
	  signoff run signoff/$$config.toml | tee $(BUILD)/signoff-$$config.txt
	  rc=$${PIPESTATUS[0]}
	  set -e
	  last=$$(tail -n 1 $(BUILD)/signoff-$$config.txt)
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "signoff $$config: $$last"; exit 1;; esac
	  [ $$rc -eq 0 ] || exit $$rc
	done

pytest: | venv
	$(PYTHON) -m pytest -q -n auto tests

pending:
	@echo "==== signoff/pending: what is open ($$(grep -c -v -E '^\s*(#|$$)' signoff/pending) rows)"
	@grep -v -E '^\s*(#|$$)' signoff/pending

# The README's test command, and CI's: every step with its wall time.
test: venv
	for t in gds netlists pex spiral-model check-tank rings one-net pytest signoff; do
	  s=$$SECONDS
	  $(MAKE) --no-print-directory $$t PYTHON=$(PYTHON)
	  echo "time $$t: $$((SECONDS - s)) s" | tee -a $(BUILD)/times.txt
	done
	$(MAKE) --no-print-directory pending

# ---- views -------------------------------------------------------------------
pictures: gds
	$(KLAYOUT) -zz -r scripts/picture.py

symbols: | venv
	$(PYTHON) scripts/xschem_symbols.py

clean:
	rm -rf $(BUILD)

# ---- extraction form (design review R17) ------------------------------------
# Each cell's signed-off form (plutile.pex_reduce --form) against Magic's full RC
# netlist of the same layout (signoff extract) on a short bench at tt, within
# 0.5 % in every figure (plutile.checks.extraction_form).  Every cell is run.
EXTRACTION_FORM_CELLS := xpair_x capcell mirror
extraction-form: gds netlists | venv
	mkdir -p $(BUILD)/extraction_form
	signoff extract signoff/primitives.toml $(EXTRACTION_FORM_CELLS)
	failed=""
	for c in $(EXTRACTION_FORM_CELLS); do
	  $(PYTHON) -m plutile.pex_reduce $$c build/extracted/$$c.spice $(BUILD)/netlist/$$c.spice \
	      $(BUILD)/extraction_form/$$c.spice --form \
	    && $(PYTHON) -m plutile.checks.extraction_form $$c build/extracted/$$c.spice $(BUILD)/extraction_form/$$c.spice \
	    || failed="$$failed $$c"
	done
	[ -z "$$failed" ] || { echo "extraction-form: failed on$$failed"; exit 1; }
