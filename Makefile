PYTHON ?= python3
CONFIG := signoff/mallard.toml
CORNER ?= tt
DEPS := build/.deps

.PHONY: deps test loop loop-full signoff wire2 margins budget bench plots grid grid-table clean

include rtl/logic.mk

$(DEPS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

deps: $(DEPS)

# measurement code and the loop model, each planted mutation of tests/mutations caught by a test,
# then the control logic's synthesis and testbenches
test: $(DEPS)
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m pytest -q tests
	$(PYTHON) tests/mutations.py
	$(MAKE) rtl-synth rtl-reset rtl-test

# closed loop at one corner, with its figures
loop: $(DEPS)
	signoff sim $(CONFIG) loop --corner $(CORNER)

# one bench at one corner: make bench BENCH=vco CORNER=ss_cold
bench: $(DEPS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole loop on transistors from preset codes with a phase error, until settled
loop-full: $(DEPS)
	signoff sim bench/full/loop-full.toml full --corner tt

# every check of the configuration
signoff: $(DEPS)
	signoff run $(CONFIG)

# every check again with every wire load doubled, outside CI for its length
wire2: $(DEPS)
	signoff run wire2/mallard-wire2.toml

# the regulator over the extremes of every range, outside CI for its length, then its table:
# make grid, then make grid-table RUN="name of the grid run" (printed, for the note on the regulator's grid)
grid: $(DEPS)
	signoff sim grid/mallard-grid.toml ripple

grid-table: $(DEPS)
	$(PYTHON) -m mallard.grid build/signoff/mallard-grid.sim.ripple/spec/ripple --name "$(RUN)"

# doc/wire_margins.md from the last whole runs of both configurations:
# make margins RUN="name of the wire-1 run" WIRE2="name of the wire-2 run"
margins: $(DEPS)
	$(PYTHON) -m mallard.margins build/signoff/mallard build/signoff/mallard-wire2 \
		--name1 "$(RUN)" --name2 "$(WIRE2)" > build/wire_margins.md && mv build/wire_margins.md doc/wire_margins.md

# doc/jitter_budget.md and the phase-noise plot from the model bench folders of a whole run:
# make budget RUN="name of the whole run", and for a section on an offset part
# OFFSET=its model bench jitter.json OFFSET_NAME="its run" OFFSET_PART="what its rails are"
budget: $(DEPS)
	$(PYTHON) -m mallard.jitter build/signoff/mallard --name "$(RUN)" $(if $(OFFSET),--offset "$(OFFSET)" --offset-name "$(OFFSET_NAME)" --offset-part "$(OFFSET_PART)")

# README plots from the last whole run and the last make loop-full:
# make plots RUN="name of the whole run" FULL="name of the loop-full run"
plots: $(DEPS)
	$(PYTHON) -m mallard.plots build/signoff/mallard --name "$(RUN)" \
		--full build/signoff/loop-full.sim.full --full-name "$(FULL)"

clean:
	rm -rf build
