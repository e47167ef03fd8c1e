VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
BITLOOM = $(PYTHON) -m bit_loom.cli
CELLS = bl_inv_1 bl_ha_1 bl_fa_1 bl_tcnt_1 bl_tap
KIT_CELLS = sg13g2_inv_1 sg13g2_xor2_1 sg13g2_and2_1 sg13g2_dfrbp_1
CASES = nand2 nor2 nand3 nor3 aoi21 oai21 aoi221 nand2_long_gate mirror_adder mux4 tff_nand nand2_2_chain cla2
# Cases that do not build yet. They are built all the same, past their failure, and each stands in
# signoff/pending, so that signoff judges every case and fails on one that is not listed.
CASE_MISSES = tff_reset cla_group fa_lone_fingers
CORNERS = typ_1p20V_25C slow_1p08V_125C
# ngspice workers: by default one per core that make may run on
JOBS ?=
JOBS_OPTION = $(if $(JOBS),--jobs $(JOBS))
STAGE = bash .ci/stage

LAYOUTS = $(CELLS:%=build/layout/%.tcl)

.PHONY: all rules site cells cases views template extract lib kitref splice verilog datasheets compare characterise \
	centres grid-study test pytest signoff signoff-bitloom signoff-kitref signoff-cases clean

all: $(VENV)/installed rules site cells cases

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

cases:
	$(BITLOOM) build --build build/cases $(CASES:%=tests/cases/%.cdl)
	-$(BITLOOM) build --build build/cases $(CASE_MISSES:%=tests/cases/%.cdl)

template:
	$(BITLOOM) template

# EXTRACTION AND CHARACTERISATION
extract: cells
	signoff extract signoff/bitloom.toml $(CELLS)
	signoff extract signoff/kitref.toml $(KIT_CELLS)

# Our library and the kit's cells on one pool, longest decks first
lib: extract
	$(BITLOOM) characterise signoff/bitloom.toml signoff/kitref.toml $(JOBS_OPTION)

kitref: lib

# The cells of SPLICE characterised afresh and spliced into copies of the committed Liberty, in
# build/lib; the other cells are left as committed.
splice:
	$(BITLOOM) characterise signoff/bitloom.toml $(JOBS_OPTION) $(SPLICE:%=--cell %) --splice lib

verilog: lib
	$(BITLOOM) specify $(CELLS)

datasheets: lib
	$(BITLOOM) datasheet $(CELLS)

compare: lib kitref
	$(BITLOOM) compare

characterise: lib kitref verilog datasheets compare

centres: lib
	$(BITLOOM) centres signoff/bitloom.toml signoff/kitref.toml $(JOBS_OPTION)

# A candidate grid of the centres study (doc/characterisation.md, Grid): both libraries
# characterised on GRID and every table cell centre simulated, in build/grids/NAME. It takes
# the netlists of make extract as they are.
GRID_NAME = $(basename $(notdir $(GRID)))
grid-study:
	mkdir -p build/grids/$(GRID_NAME)
	ln -sfn ../../extracted build/grids/$(GRID_NAME)/extracted
	$(BITLOOM) characterise signoff/bitloom.toml signoff/kitref.toml --grid $(GRID) --build build/grids/$(GRID_NAME) \
		$(JOBS_OPTION) > build/grids/$(GRID_NAME)/characterise.txt
	-$(BITLOOM) centres signoff/bitloom.toml signoff/kitref.toml --build build/grids/$(GRID_NAME) $(JOBS_OPTION) \
		> build/grids/$(GRID_NAME)/centres.txt
	grep '^centres' build/grids/$(GRID_NAME)/centres.txt

# COMMITTED VIEWS
views: all characterise
	cp build/rules/sg13g2.toml rules/sg13g2.toml
	cp $(LAYOUTS) layout/
	cp $(CELLS:%=build/lef/%.lef) build/lef/bl_slice.lef lef/
	cp $(CORNERS:%=build/lib/bitloom_%.lib) lib/
	cp build/verilog/*.v verilog/
	mkdir -p doc/datasheets
	cp $(CELLS:%=build/datasheets/%.md) $(CELLS:%=build/datasheets/%_layout.png) doc/datasheets/
	cp build/datasheets/*_delay.png doc/datasheets/
	cp build/doc/kit_comparison.md doc/kit_comparison.md

# TESTS
# Each stage prints its wall and CPU time and its ngspice points, and takes what the stages
# before it made as they are (-o).
test: $(VENV)/installed
	$(STAGE) build $(MAKE) all
	$(STAGE) characterise $(MAKE) characterise -o cells
	$(STAGE) centres $(MAKE) centres -o lib
	$(STAGE) pytest $(MAKE) pytest
	$(STAGE) "signoff bitloom" $(MAKE) signoff-bitloom
	$(STAGE) "signoff kitref" $(MAKE) signoff-kitref
	$(STAGE) "signoff cases" $(MAKE) signoff-cases

# One test worker for each ngspice worker (tests/conftest.py)
pytest:
	$(PYTHON) -m pytest -q -n $(or $(JOBS),auto)

signoff: signoff-bitloom signoff-kitref signoff-cases

# The carry chain's Liberty sum is checked against the carry4 logs of this run, so that the bench
# runs once, and the counter bit's min_period against its hand sum. Both checks run after a failed
# run too, and the target then fails.
signoff-bitloom:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'
	signoff run signoff/bitloom.toml; status=$$?; \
		$(PYTHON) -m bit_loom.carry || status=1; \
		$(PYTHON) -m bit_loom.counter hand || status=1; \
		exit $$status

signoff-kitref:
	signoff run signoff/kitref.toml

signoff-cases:
	signoff run signoff/cases.toml --only drc,lvs,pex,lef,lock

clean:
	rm -rf build
