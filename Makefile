# Aegen: 2.4 GHz class-AB power-amplifier driver on SKY130

PYTHON ?= python3
# the layout scripts need the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG := signoff/aegen.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := function compression sparam bias

DRAWN := pa_stage pa_bias
GDS := $(DRAWN:%=build/gds/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)

.PHONY: all test unit signoff layout extract plots curves two_tone datasheet corners clean

# whole amplifier at typical, with its results table
# A missed row does not stop the job, since signoff/pending lists it; a
# bench that prints no figures does.
MAIN_LOGS := build/main
all: extract
	@mkdir -p $(MAIN_LOGS)
	@for bench in $(MAIN_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt 2>&1 | tee $(MAIN_LOGS)/$$bench.log; \
	done
	@echo
	@$(PYTHON) -m design.results signoff/pending $(MAIN_BENCHES:%=$(MAIN_LOGS)/%.log)

# measurement tests, then every configuration's full sign-off run
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: extract
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		signoff run $$config || exit 1; \
	done

# the drawn core, written into build/ only
layout: $(GDS)

build/gds/%.gds: layout/%.py layout/primitives.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) $< $@

# Magic's extraction with each transistor's fingers merged, which the
# configurations simulate in place of the schematics
extract: $(MERGED)

build/merged/%.spice: build/gds/%.gds layout/merge.py cells/%.spice
	@mkdir -p build/merged
	signoff extract layout/extract.toml $*
	$(PYTHON) layout/merge.py build/extracted/$*.spice $@

# the layout pictures in doc/, committed with this target as their generator
plots: layout
	@for cell in $(DRAWN); do \
		$(KLAYOUT_PYTHON) layout/plot.py build/gds/$$cell.gds doc/$$cell.png || exit 1; \
	done

# the datasheet curves in doc/, from signoff sim runs at tt (needs matplotlib)
CURVE_BENCHES := model sparam ringdown
curves: extract
	@for bench in $(CURVE_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/curves/$$bench || \
			echo "$$bench: a row is missed or the run failed; design.curves checks its files"; \
	done
	$(PYTHON) -m design.curves build/curves doc

# the datasheet's table of rows, from the build folder of a make test run
# of commit COMMIT
datasheet:
	$(PYTHON) -m design.datasheet build $(COMMIT) doc/datasheet_rows.rst

# two-tone IM3 on transistors at 6 dB back-off, tt, outside CI
two_tone: extract
	signoff sim design/aegen.toml two_tone --corner tt --samples 0 --out build/two_tone

clean:
	rm -rf build spec
