# achene-loop

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
# Run the package from this tree, so that a patched copy runs its own code
TOOL := $(BIN)/python -m achene_loop
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := cap_multiplier charge_pump dc_servo cp_filter
LAYOUT_CELLS := cap_multiplier charge_pump dc_servo cp_filter
DESIGN := design/cp_filter.json design/cp_filter.params.spice design/cp_filter.tcl \
	$(foreach cell,$(CELLS),xschem/$(cell).sch xschem/$(cell).sym)

.PHONY: all install tables design loop sizing build netlists gds checks guard-ring signoff results test lock clean

# Main job: tables, loop, sizing, schematics, layout, checks and sign-off
all: install tables design build checks signoff results

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

tables: build/tables/.done

build/tables/.done: $(VENV)/.installed signoff/cp_filter.limits.toml achene_loop/tables.py achene_loop/mismatch.py achene_loop/ngspice.py
	$(TOOL) tables
	touch $@

# Regenerate the committed design point, schematics and layout parameters
design: loop sizing

# Solve the loop filter, which sets C in the design point
loop: install
	$(TOOL) loop

# Size the cells at the design point's C; a fault's build starts here
sizing: install
	$(TOOL) size
	$(TOOL) schematic
	$(TOOL) layout

# Build netlists and GDS from the committed sources
build: netlists gds

netlists: $(foreach cell,$(CELLS),build/xschem/$(cell).spice)

# The top cell's netlist holds its three cells' subcircuits
build/xschem/cp_filter.spice: $(foreach cell,cap_multiplier charge_pump dc_servo,xschem/$(cell).sch xschem/$(cell).sym)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o build/xschem $<
	test -s $@

gds: $(foreach cell,$(LAYOUT_CELLS),build/gds/$(cell).gds)

# The top cell places the three cells' saved views as subcells
build/gds/cp_filter.gds: $(foreach cell,cap_multiplier charge_pump dc_servo,build/gds/$(cell).gds)

# Magic exits 0 when a script fails, so the old GDS goes first and its absence fails the rule
build/gds/%.gds: layout/%.tcl layout/library.tcl design/cp_filter.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -s $@

# Layout checks that extraction cannot see
checks: gds guard-ring
	$(BIN)/python checks/centroid.py build/gds/cap_multiplier.gds --design design/cp_filter.json

# Guard rings of the charge pump; a fault's command runs this on its own build
guard-ring: build/gds/charge_pump.gds
	$(BIN)/python checks/guard_ring.py build/gds/charge_pump.gds

signoff:
	signoff run signoff/cp_filter.toml

# Short report of the last sign-off run, committed as doc/results.md
results: install
	$(TOOL) results

# Tests: set-up, build from source, unit tests, then the whole sign-off
test: install tables build checks
	$(BIN)/pytest -v -s
	signoff run signoff/cp_filter.toml

# Copy the locked specification; CI never runs this
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
