# ----------------------------------------------------------------------
# Makefile    zamtile build, sign-off and checks
# ----------------------------------------------------------------------

KIT    ?= sky130
BLOCK  ?= csa
PYTHON ?= python3

VENV    := .venv
# run from the project folder, so that a copy of the project runs its own source and not
# the one that the editable install points to
ZAMTILE := $(VENV)/bin/python -m zamtile
SOURCES := $(wildcard zamtile/*.py zamtile/kits/*.py zamtile/prims/*.py zamtile/blocks/*.py)
CASES   := $(patsubst tests/cases/%.toml,build/%.gds,$(wildcard tests/cases/*/*.toml))
BLOCKS  := build/sky130/ota.gds build/sg13g2/ota.gds build/sky130/crowded.gds build/sg13g2/crowded.gds \
           build/sky130/nested.gds build/sg13g2/nested.gds build/sky130/fcota.gds build/sky130/csa.gds
CONFIGS := $(wildcard signoff/csa_*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
WORKERS ?= 2
tables_of = $(foreach device,nfet pfet,$(foreach corner,tt ss_hot,build/tables/$(1)/$(device)_$(corner).csv))

# each kit's name for the PDK variable and the folder of its xschemrc
PDK_NAME_sky130 := sky130A
PDK_NAME_sg13g2 := ihp-sg13g2
SCHEMATIC_KITS  := sky130 sg13g2
# schematics netlisted as subcircuits; every other schematic is a testbench deck
CELLS           := fcota csa
NETLISTS        := $(foreach kit,$(SCHEMATIC_KITS),$(patsubst xschem/$(kit)/%.sch,build/xschem/$(kit)/%.spice,$(wildcard xschem/$(kit)/*.sch)))

.PHONY: setup build tables sizing csa study switches netlists signoff check check-layout test bench overlap pending clean

# --------------------------------------------------------------------
# Python environment
# --------------------------------------------------------------------

setup: $(VENV)/.ready

$(VENV)/.ready: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

# --------------------------------------------------------------------
# Layouts and netlists
# --------------------------------------------------------------------

build: $(CASES) $(BLOCKS) $(NETLISTS)

build/%.gds: tests/cases/%.toml $(wildcard tests/cases/*/*.toml) $(SOURCES) $(VENV)/.ready
	$(ZAMTILE) case $< -o $@ > /dev/null

# the block example of the README, run with this folder's own source
build/%/ota.gds: tests/blocks/ota.py $(SOURCES) $(VENV)/.ready
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python tests/blocks/ota.py $* $@

# primitives at their least gaps, and routes at the least spaces that a block allows
build/%/crowded.gds: tests/blocks/crowded.py $(SOURCES) $(VENV)/.ready
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python tests/blocks/crowded.py $* $@

# the ota example placed whole in a parent beside a switch
build/%/nested.gds: tests/blocks/nested.py tests/blocks/ota.py $(SOURCES) $(VENV)/.ready
	PYTHONPATH=$(CURDIR) $(VENV)/bin/python tests/blocks/nested.py $* $@

# fcota's layout takes every size from the netlist of its schematic
build/sky130/fcota.gds: build/xschem/sky130/fcota.spice $(SOURCES) $(VENV)/.ready
	$(VENV)/bin/python -m zamtile.blocks.fcota $< -o $@

# csa places fcota whole, both drawn from the netlists of their schematics
build/sky130/csa.gds: build/xschem/sky130/csa.spice build/xschem/sky130/fcota.spice $(SOURCES) $(VENV)/.ready
	$(VENV)/bin/python -m zamtile.blocks.csa --kit sky130 --layout $(word 1,$^) $(word 2,$^) -o $@

# --------------------------------------------------------------------
# Device tables
# --------------------------------------------------------------------

tables: $(call tables_of,$(KIT))

# One sweep writes the four tables of a kit. The environment is order-only, so that a new
# install does not start the sweeps again.
build/tables/%/nfet_tt.csv build/tables/%/nfet_ss_hot.csv build/tables/%/pfet_tt.csv build/tables/%/pfet_ss_hot.csv: \
		zamtile/design/sweeps.py zamtile/design/ngspice.py | $(VENV)/.ready
	$(VENV)/bin/python -m zamtile.design.sweeps build/tables/$* --kit $* --workers $(WORKERS)

# --------------------------------------------------------------------
# Amplifier schematic and testbenches
# --------------------------------------------------------------------

netlists: $(NETLISTS)

# The sizing rewrites the committed schematic only when asked, because its trim runs ngspice.
# tests/test_fcota.py sizes it again and fails if the two differ. The planted pair_fingers
# fault is written from the SKY130 schematic.
sizing: $(call tables_of,$(KIT))
	$(VENV)/bin/python -m zamtile.design.sizing build/tables/$(KIT) --kit $(KIT) --write xschem/$(KIT)/fcota.sch \
		--work build/sizing/$(KIT)
	$(if $(filter sky130,$(KIT)),$(VENV)/bin/python tests/faults/pair_fingers.py)

# The front end's schematic is written from zamtile/blocks/csa.py, and the planted cf_large
# fault from that schematic; tests/test_csa.py fails if either differs from a fresh write.
csa: $(VENV)/.ready
	$(VENV)/bin/python -m zamtile.blocks.csa --kit $(KIT) --write xschem/$(KIT)/csa.sch
	$(if $(filter sky130,$(KIT)),$(VENV)/bin/python tests/faults/cf_large.py)

# operating points at tt and ss_hot, and the output range at every corner; on SG13G2 also the
# closed-loop step at every corner and the boost amplifiers' gain
study: build/xschem/$(KIT)/fcota.spice | $(VENV)/.ready
	mkdir -p build/study
	$(VENV)/bin/python -m zamtile.design.study $< --kit $(KIT) --output build/study/$(KIT) --workers $(WORKERS) \
		> build/study/$(KIT).txt
	cat build/study/$(KIT).txt

# on-resistance of the front-end switches at every corner, and the sizing rules at ss_cold; the
# table is printed before the exit status of a missed rule is passed on
switches: build/xschem/$(KIT)/fcota.spice build/xschem/$(KIT)/ac.spice | $(VENV)/.ready
	mkdir -p build/switches
	$(VENV)/bin/python -m zamtile.design.switches --kit $(KIT) --output build/switches/$(KIT) --workers $(WORKERS) \
		> build/switches/$(KIT).txt; status=$$?; cat build/switches/$(KIT).txt; exit $$status

# the cell is netlisted as a subcircuit, a testbench as a deck; the stem is KIT/NAME
.SECONDEXPANSION:
build/xschem/%.spice: xschem/%.sch $$(wildcard xschem/$$(*D)/fcota.s?? xschem/$$(*D)/csa.s??)
	mkdir -p $(@D)
	cd xschem/$(*D) && PDK=$(PDK_NAME_$(*D)) xschem -n -s -q -x --rcfile $(PDK_ROOT)/$(PDK_NAME_$(*D))/libs.tech/xschem/xschemrc \
		--tcl "set top_is_subckt $(if $(filter $(CELLS),$(*F)),1,0)" -o $(CURDIR)/$(@D) $(*F).sch
	test -s $@

# --------------------------------------------------------------------
# Sign-off and checks
# --------------------------------------------------------------------

signoff: build netlists
	signoff run signoff/$(BLOCK)_$(KIT).toml

check-layout: build
	$(ZAMTILE) check $(CASES) $(BLOCKS)

test: $(VENV)/.ready $(call tables_of,sky130) $(call tables_of,sg13g2) $(NETLISTS)
	$(VENV)/bin/python -m pytest -q

pending:
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending

check: build netlists check-layout test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@$(MAKE) --no-print-directory overlap pending

# The charge-gain rows of the last SKY130 run with CF's plate overlap counted once. A miss (status
# 1) is printed, because signoff/pending lists those rows; an input that cannot be read fails.
overlap: $(VENV)/.ready
	@status=0; $(VENV)/bin/python -m zamtile.design.overlap build/sky130/csa.gds \
		build/signoff/csa_sky130/spec/values.csv || status=$$?; test $$status -le 1

bench: $(VENV)/.ready
	$(VENV)/bin/python -m zamtile.bench

clean:
	rm -rf build
