PYTHON ?= python3
CONFIG := signoff/mallard.toml
CORNER ?= tt
DEPS := build/.deps

.PHONY: deps test loop loop-full signoff bench plots clean

$(DEPS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

deps: $(DEPS)

# measurement code
test: $(DEPS)
	$(PYTHON) -m pytest -q tests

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

# README plots from the last whole run and the last make loop-full:
# make plots RUN="name of the whole run" FULL="name of the loop-full run"
plots: $(DEPS)
	$(PYTHON) -m mallard.plots build/signoff/mallard --name "$(RUN)" \
		--full build/signoff/loop-full.sim.full --full-name "$(FULL)"

clean:
	rm -rf build
