# aucbidi build, lane and tests

PYTHON  ?= python3
CELLS   := tx_mux2 predriver driver replica pad_esd sum_amp slicer deser4 clock_buffer clock_divider
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
CORNER  ?= tt
NETLIST := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist lane model logic test unit signoff setup plots clean

all: netlist

# Netlist each leaf schematic
netlist: $(NETLIST)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/symbols/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $${HOME:-/tmp}/.xschem
	$(XSCHEM) -o build/xschem $<
	@if grep -q 'IS MISSING' $@; then echo "error: $@ has missing symbols"; rm -f $@; exit 1; fi

# Install Python packages the project imports
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Typical-corner transistor lane, figures on stdout
lane: setup netlist
	signoff sim signoff/aucbidi.toml lane --corner $(CORNER)

# Real-number model with the logic at one corner, and the logic bench
model: setup netlist
	signoff sim signoff/aucbidi.toml model --corner $(CORNER)

logic: setup
	signoff sim signoff/aucbidi.toml logic

unit: setup netlist
	$(PYTHON) -m pytest -q tests

signoff: setup netlist
	signoff run signoff/aucbidi.toml
	@echo "pending rows:"; cat signoff/pending

test: unit signoff

# Redraw the committed plots, the eye from the last lane run
plots: setup
	$(PYTHON) -m aucbidi.plot_channel
	$(PYTHON) -m aucbidi.plot_eye build/signoff/aucbidi.sim.lane/spec/lane/$(CORNER)/lane --corner $(CORNER)

clean:
	rm -rf build
