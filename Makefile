VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
BITLOOM = $(PYTHON) -m bit_loom.cli
CELLS = bl_inv_1 bl_tap

LAYOUTS = $(CELLS:%=build/layout/%.tcl)

.PHONY: all rules site cells views template test pytest signoff clean

all: $(VENV)/installed rules site cells

# PYTHON ENVIRONMENT
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# RULE TABLE
rules: build/rules/sg13g2.toml

build/rules/sg13g2.toml: bit_loom/rules.py bit_loom/cli.py
	$(BITLOOM) rules --extract --out $@

# SLICES
site:
	$(BITLOOM) site

cells:
	$(BITLOOM) build $(CELLS:%=cells/%.cdl)

template:
	$(BITLOOM) template

# COMMITTED VIEWS
views: all
	cp build/rules/sg13g2.toml rules/sg13g2.toml
	cp $(LAYOUTS) layout/
	cp build/lef/*.lef lef/

# TESTS
test: all
	$(MAKE) pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'
	signoff run signoff/bitloom.toml

clean:
	rm -rf build
