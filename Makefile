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
SOURCES := $(wildcard zamtile/*.py zamtile/kits/*.py)
CASES   := $(patsubst tests/cases/%.toml,build/%.gds,$(wildcard tests/cases/*/*.toml))
CONFIGS := $(wildcard signoff/csa_*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup build signoff check check-layout test bench pending clean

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

build: $(CASES)

build/%.gds: tests/cases/%.toml $(wildcard tests/cases/*/*.toml) $(SOURCES) $(VENV)/.ready
	$(ZAMTILE) case $< -o $@ > /dev/null

# --------------------------------------------------------------------
# Sign-off and checks
# --------------------------------------------------------------------

signoff: build
	signoff run signoff/$(BLOCK)_$(KIT).toml

check-layout: build
	$(ZAMTILE) check $(CASES)

test: $(VENV)/.ready
	$(VENV)/bin/python -m pytest -q

pending:
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending

check: build check-layout test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@$(MAKE) --no-print-directory pending

bench: $(VENV)/.ready
	$(VENV)/bin/python -m zamtile.bench

clean:
	rm -rf build
