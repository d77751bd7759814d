# Aegen: 2.4 GHz class-AB power-amplifier driver on SKY130

PYTHON ?= python3
CONFIG := signoff/aegen.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := function compression sparam bias

.PHONY: all test unit signoff corners clean

# whole amplifier at typical, with its results table
all:
	@for bench in $(MAIN_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# measurement tests, then every configuration's full sign-off run
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build spec
