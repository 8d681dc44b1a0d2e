BUILD := build
OPTERN := $(BUILD)/cmake/optern
CELLS := sti tmin tha tdffrs
VENV := $(BUILD)/venv
PYTHON ?= $(VENV)/bin/python
JOBS ?= 2
PREFIX ?= /usr/local
STAGE := tools/stage.sh

GENERATOR_SOURCES := CMakeLists.txt $(shell find src -name '*.cpp' -o -name '*.hpp' -o -name '*.inc')
VIEWS := $(foreach cell,$(CELLS),$(BUILD)/cells/$(cell).gds)
EXTRACTED := $(foreach cell,$(CELLS),$(BUILD)/extracted/$(cell).spice)

.PHONY: all generator cells extract lef venv check signoff test energy cost install clean

all: cells extract

# PYTHON PACKAGES
# The copy of requirements.txt is written only once pip has installed every pin, so a failed
# install is tried again. A PYTHON given on the command line brings its own packages.
INSTALLED := $(VENV)/requirements.txt
PYTHON_SETUP := $(if $(filter $(VENV)/bin/python,$(PYTHON)),venv)

venv:
	@$(STAGE) venv "$$(grep -c . requirements.txt) pip packages" $(MAKE) --no-print-directory $(INSTALLED)

$(INSTALLED): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	cp requirements.txt $@

# GENERATOR
generator:
	@$(STAGE) generator "1 build" $(MAKE) --no-print-directory $(OPTERN)

$(OPTERN): $(GENERATOR_SOURCES)
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/cmake -j $(JOBS)

# Every device size of every schematic is simulated at each corner before anything is drawn
$(BUILD)/sizes.tsv: tools/check_sizes.py $(wildcard cells/*.cdl)
	OMP_NUM_THREADS=1 python3 tools/check_sizes.py --out $@

# CELLS
cells: generator
	@$(STAGE) views "$(words $(CELLS)) layouts" $(MAKE) --no-print-directory $(VIEWS)

$(BUILD)/cells/%.gds: $(OPTERN) cells/%.cdl $(BUILD)/sizes.tsv
	$(OPTERN) cell $* --out $(BUILD)/cells --sizes $(BUILD)/sizes.tsv

# The committed LEF follows the drawn layout
lef: cells
	cp $(foreach cell,$(CELLS),$(BUILD)/cells/$(cell).lef) lef/

# EXTRACTION, the netlist that characterisation and the benches use
extract: cells
	@$(STAGE) extraction "$(words $(CELLS)) netlists" $(MAKE) --no-print-directory $(EXTRACTED)

$(BUILD)/extracted/%.spice: $(BUILD)/cells/%.gds cells/%.cdl
	signoff extract signoff/optern.toml $*

# CHECKS
check: all signoff test

signoff: all
	@$(STAGE) signoff "1 run of signoff/optern.toml" signoff run signoff/optern.toml

test: all $(PYTHON_SETUP)
	@$(STAGE) pytest "the tests under tests/" env OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

# ENERGY STUDY of the decoders, which CI does not run; its tests are part of make test
energy: $(PYTHON_SETUP)
	@$(STAGE) energy "the sizings of benches/energy_sizings.toml" env OMP_NUM_THREADS=1 $(PYTHON) benches/energy_study.py study --out $(BUILD)/energy --jobs $(JOBS) --table doc/energy_results.md --plot doc/energy.png

# COST OF CHARACTERISATION, one arc of each cell timed on its extracted netlist; CI runs its tests only
cost: extract $(PYTHON_SETUP)
	@$(STAGE) cost "one arc of each of $(words $(CELLS)) cells at tt and ss" env OMP_NUM_THREADS=1 $(PYTHON) benches/char_cost.py --out $(BUILD)/cost --jobs $(JOBS)

# INSTALL
install: generator
	install -d $(DESTDIR)$(PREFIX)/bin
	install -m 755 $(OPTERN) $(DESTDIR)$(PREFIX)/bin/optern

clean:
	rm -rf $(BUILD)
