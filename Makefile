PYTHON ?= python3
LAYOUT_PYTHON ?= $(PYTHON)
CELLS := delay_cell ring_core converter converter_dummy vi_converter band_dac
# the ring core once more under another name, extracted with capacitance only for the long noise record
COPIES := ring_core_c
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(COPIES:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds) $(COPIES:%=build/gds/%.gds)
LAYOUT_SOURCES := $(wildcard layout/*.py layout/engine/*.py)

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all netlists layouts design views test signoff setup antenna clean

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

build/netlist/ring_core_c.spice: build/netlist/ring_core.spice
	sed 's/^\.subckt ring_core /.subckt ring_core_c /' $< > $@

build/gds/ring_core_c.gds: layout/ring_core.py $(LAYOUT_SOURCES) design/ring_vco.json | build/.setup
	@mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/ring_core.py $@ ring_core_c

build/gds/%.gds: layout/%.py $(LAYOUT_SOURCES) design/ring_vco.json | build/.setup
	@mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/$*.py $@

design: build/.setup
	$(PYTHON) -m badringsizer size

views: design
	$(PYTHON) -m badringsizer views

# signoff's drc runs no antenna rules, so the kit's antenna deck stands in
antenna: layouts
	$(PYTHON) -m badringsizer.antenna $(LAYOUTS)

test: build/.setup
	$(PYTHON) -m pytest -q tests

signoff: views
	$(MAKE) all
	signoff run signoff/ring_vco.toml

clean:
	rm -rf build spec
