PYTHON ?= python3
LAYOUT_PYTHON ?= $(PYTHON)
CELLS := delay_cell ring_core converter converter_dummy vi_converter band_dac ring_vco
# the ring core once more under another name, extracted with capacitance only for the long noise record
COPIES := ring_core_c
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(COPIES:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds) $(COPIES:%=build/gds/%.gds)
LAYOUT_SOURCES := $(wildcard layout/*.py layout/engine/*.py)

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all netlists layouts design views test signoff setup antenna rc-check clean

all: netlists layouts

# Python packages and xschem's home folder, so both commands work on a fresh machine
setup: build/.setup

build/.setup: pyproject.toml
	@mkdir -p build "$(HOME)/.xschem"
	$(PYTHON) -m pip install -q -e .
	@touch $@

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/netlist.sh | build/.setup
	bash xschem/netlist.sh $*

build/netlist/ring_core.spice: xschem/delay_cell.sch

build/netlist/ring_vco.spice: $(filter-out xschem/ring_vco.sch,$(wildcard xschem/*.sch))

build/netlist/ring_core_c.spice: build/netlist/ring_core.spice
	sed 's/^\.subckt ring_core /.subckt ring_core_c /' $< > $@

build/gds/ring_core_c.gds: layout/ring_core.py $(LAYOUT_SOURCES) design/ring_vco.json | build/.setup
	@mkdir -p $(dir $@)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(LAYOUT_PYTHON) layout/ring_core.py $@ ring_core_c; status=$$?; rm -rf $$tmp; exit $$status

# the kit's PCell loader writes its preprocessed modules under the temporary folder by fixed names,
# so each layout gets a folder of its own and make -j cannot mix two of them
build/gds/%.gds: layout/%.py $(LAYOUT_SOURCES) design/ring_vco.json | build/.setup
	@mkdir -p $(dir $@)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(LAYOUT_PYTHON) layout/$*.py $@; status=$$?; rm -rf $$tmp; exit $$status

design: build/.setup
	$(PYTHON) -m badringsizer size

views: design
	$(PYTHON) -m badringsizer views

# signoff's drc runs no antenna rules, so the kit's antenna deck stands in
antenna: layouts
	$(PYTHON) -m badringsizer.antenna $(LAYOUTS)

# the tune bench once on an RC extraction of ring_vco at tt, 27 C, beside the last sign-off run
rc-check: all
	$(PYTHON) -m badringsizer rccheck

test: build/.setup
	$(PYTHON) -m pytest -q tests

signoff: views
	$(MAKE) all
	signoff run signoff/ring_vco.toml

clean:
	rm -rf build spec
