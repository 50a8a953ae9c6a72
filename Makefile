# aucbidi build, lane and tests

PYTHON  ?= python3
CELLS   := tx_mux2 predriver driver replica pad_esd sum_amp slicer deser4 clock_buffer clock_divider summing_short detector_phase echo_tap
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
CORNER  ?= tt
NETLIST := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist lane model logic offset test unit signoff setup plots clean flow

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

# Stock ORFS flow of the logic through routing, figures on stdout
flow: setup
	signoff sim signoff/aucbidi.toml flow

# Slicer offset over the mismatch seeds at one corner
offset: setup netlist
	signoff sim signoff/aucbidi.toml offset --corner $(CORNER)

UNIT_TESTS  = $(PYTHON) -m pytest -q tests
SIGNOFF_RUN = signoff run signoff/aucbidi.toml
PENDING     = echo "pending rows:"; cat signoff/pending

unit: setup netlist
	$(UNIT_TESTS)

signoff: setup netlist
	$(SIGNOFF_RUN)
	@$(PENDING)

# The unit tests run beside signoff run, into their own log, which is printed
# after it; the target fails when either fails
test: setup netlist
	@mkdir -p build
	@$(UNIT_TESTS) > build/unit-tests.log 2>&1 & unit=$$!; \
	$(SIGNOFF_RUN); judged=$$?; \
	wait $$unit; tested=$$?; \
	echo "unit tests (exit $$tested):"; cat build/unit-tests.log; \
	$(PENDING); \
	test $$tested -eq 0 && test $$judged -eq 0

# Redraw the committed plots, the eye from the last lane run
plots: setup
	$(PYTHON) -m aucbidi.plot_channel
	$(PYTHON) -m aucbidi.plot_eye build/signoff/aucbidi.sim.lane/spec/lane/$(CORNER)/lane --corner $(CORNER)

# Block benches at the crossed corners, outside CI; writes the README table
.PHONY: crossed
crossed: setup netlist
	$(PYTHON) -m aucbidi.crossed

# Two dies at different corners on the model and the transistor lane, outside CI
.PHONY: cross
cross: setup netlist
	$(PYTHON) -m aucbidi.cross_die

# Clock detector over the fixed mismatch seeds, outside CI; about 400 CPU seconds a seed and corner
DETECTOR_CORNERS ?= tt ss_hot ss_cold ff_cold
DETECTOR_SEEDS ?= all
.PHONY: detector-seeds
detector-seeds: setup netlist
	for corner in $(DETECTOR_CORNERS); do \
	  DETECTOR_SEEDS=$(DETECTOR_SEEDS) signoff sim signoff/aucbidi.toml detector --corner $$corner \
	    --out build/detector-seeds/$$corner || exit 1; \
	done

clean:
	rm -rf build

# Every margin with the driver's and summing amplifier's wire loads doubled, outside CI; writes doc/wireload.md
# BASELINE=FILE takes the normal netlists' figures from FILE instead of running them
.PHONY: wireload
wireload: setup netlist
	$(PYTHON) -m aucbidi.wireload $(if $(BASELINE),--baseline $(BASELINE))
