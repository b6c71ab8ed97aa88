SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/phaseshifter.toml
CORNERS := tt slow_cold fast_hot
BLOCK_BENCHES := rf_chain vector_dac vector_gm level_shift_switch dac_mismatch bias_dc bias_pd bias_wake
GENERATED := benches/states_codes.inc benches/switching_sources.inc benches/switching_codes.inc

.PHONY: all states generated test signoff check pending blocks clean

all: states

# 64 states at tt, no mismatch
states: generated
	$(SIGNOFF) sim $(CONFIG) states --corner tt --samples 0

generated: $(GENERATED)

benches/states_codes.inc: phaseshifter/decks.py phaseshifter/codes.py
	$(PYTHON) -m phaseshifter.decks states $@

benches/switching_sources.inc: phaseshifter/decks.py phaseshifter/codes.py
	$(PYTHON) -m phaseshifter.decks switching-sources $@

benches/switching_codes.inc: phaseshifter/decks.py phaseshifter/codes.py
	$(PYTHON) -m phaseshifter.decks switching $@

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the limits files are included, not run
signoff: generated
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending

check: test signoff

# block benches at every corner, outside CI
blocks: generated
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	done; done

clean:
	rm -rf build
