SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/phaseshifter.toml
CORNERS := tt slow_cold fast_hot
JOBS ?= 2
BLOCK_BENCHES := rf_chain vector_dac vector_gm level_shift_switch dac_mismatch bias_dc bias_pd bias_wake
GENERATED := benches/states_codes.inc benches/switching_sources.inc benches/switching_codes.inc benches/decoder/vectors.hex
KLAYOUT ?= klayout
KLAYOUT_TECH := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all states generated layout picture test signoff check pending blocks offsets crossings clean
.PHONY: model model-band model-temperature

all: states

# 64 states at tt, no mismatch
states: generated layout
	$(SIGNOFF) sim $(CONFIG) states --corner tt --samples 0

generated: $(GENERATED)

benches/states_codes.inc: phaseshifter/decks.py phaseshifter/codes.py
	$(PYTHON) -m phaseshifter.decks states $@

benches/switching_sources.inc: phaseshifter/decks.py phaseshifter/codes.py
	$(PYTHON) -m phaseshifter.decks switching-sources $@

benches/switching_codes.inc: phaseshifter/decks.py phaseshifter/codes.py
	$(PYTHON) -m phaseshifter.decks switching $@

benches/decoder/vectors.hex: phaseshifter/decks.py phaseshifter/codes.py
	$(PYTHON) -m phaseshifter.decks decoder-vectors $@

# drawn blocks, rebuilt every time because a fault build patches a script
DRAWN := ppf rf_buffer vector_cell output_stage

layout:
	@for cell in $(DRAWN); do $(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/$$cell.py || exit 1; done

picture: layout
	$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/plot.py -rd cells="$(DRAWN)"

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the limits and bench lists are included, not run
signoff: generated layout decoder
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$' | grep -v '\.benches\.toml$$'); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending

check: test signoff

# block benches at every corner, outside CI
blocks: generated layout
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	done; done

# offsets over 10 fixed-seed mismatch samples a corner, outside CI
offsets: layout
	$(SIGNOFF) sim $(CONFIG) offsets --corner tt,slow_cold,fast_hot --samples 10 -j $(JOBS)

# shortest bench of each block at the crossings of benches/crossings.toml, outside CI
CROSSING_NAMES := slow_cold_high_supply fast_hot_low_supply slow_devices_fast_passives fast_devices_slow_passives \
	slow_cold_high_supply_low_logic fast_devices_slow_passives_low_supply
comma := ,
CROSSINGS := $(subst $() ,$(comma),$(strip $(CROSSING_NAMES)))
CROSSING_BENCHES := rf_chain vector_dac level_shift_switch bias_dc bias_pd bias_wake powerdown states

# the wake-up bench at state 0 adds the npn13G2 stress after PD falls
crossings: generated layout
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings
	$(SIGNOFF) sim benches/crossings.toml wakeup --corner $(CROSSINGS) --at state=0 -j $(JOBS) --out build/crossings_wakeup

# MODEL
# Verilog-A model against the transistors at tt
model: generated layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 --out build/model_tt

# model alone over 2 to 3 GHz at three corners, and over temperature at tt, outside CI
MODEL_TEMPERATURES := $(shell seq -s, -20 5 85)

model-band: layout
	$(SIGNOFF) sim $(CONFIG) model_band --corner tt,slow_cold,fast_hot -j $(JOBS) --out build/model_band
	$(PYTHON) -m phaseshifter.model_records band build/model_band

model-temperature: layout
	$(SIGNOFF) sim $(CONFIG) model_temperature --corner tt --at temp=$(MODEL_TEMPERATURES) -j $(JOBS) --out build/model_temperature
	$(PYTHON) -m phaseshifter.model_records temperature build/model_temperature

clean:
	rm -rf build

# BEAM AND FIGURES
# The beam calculation takes the model's phasors at every corner, and four mismatch samples of the
# transistors' 64 states as the four channels. Outside CI, about 15 min on two cores.
BEAM_WORK := build/beam
BEAM_CORNERS := tt,slow_cold,fast_hot

.PHONY: beam beam-model beam-states figures

beam: beam-model beam-states
	$(PYTHON) -m phaseshifter.beam_records --model $(BEAM_WORK)/model --states $(BEAM_WORK)/states \
	  --corners $(BEAM_CORNERS) --table doc/beam.txt --plot doc/beam.png

# the model alone, which no row judges at these corners
beam-model: layout
	$(SIGNOFF) sim $(CONFIG) model_band --corner $(BEAM_CORNERS) -j $(JOBS) --out $(BEAM_WORK)/model

# four samples, one a channel of the array, and the run without mismatch
beam-states: generated layout
	$(SIGNOFF) sim $(CONFIG) states --corner $(BEAM_CORNERS) --samples 4 -j $(JOBS) --out $(BEAM_WORK)/states

# the datasheet's curves, each from its own run in build/figures_*
figures: generated layout beam
	$(PYTHON) -m phaseshifter.figures --jobs $(JOBS)

# DECODER
# The routed decoder as a SPICE subcircuit of the kit's cells, for the top cell in the switching bench.
.PHONY: decoder

DECODER_WORK := build/decoder
DECODER_NETLIST := $(DECODER_WORK)/phase_decoder.sp
DECODER_SOURCES := rtl/phase_decoder.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl flow/timing.tcl \
	phaseshifter/flow.py phaseshifter/netlist.py

decoder: $(DECODER_NETLIST)

$(DECODER_NETLIST): $(DECODER_SOURCES)
	rm -rf $(DECODER_WORK)
	$(PYTHON) -m phaseshifter.flow --work $(DECODER_WORK)
	$(PYTHON) -m phaseshifter.netlist $(DECODER_WORK)/results/ihp-sg13g2/phase_decoder/base/6_final.v $@

# INTEGRATION
# Port impedances, IREF pin voltage and supply currents for the datasheet, at the corners and the
# crossings, outside CI.
.PHONY: ports

ports: generated layout decoder
	$(SIGNOFF) sim $(CONFIG) ports supplies --corner tt,slow_cold,fast_hot --samples 0 -j $(JOBS) --out build/ports
	$(SIGNOFF) sim benches/crossings.toml ports supplies --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/ports_crossings

# the model bench's fit at tt as the defaults of the model source
.PHONY: model-defaults

model-defaults: model
	$(PYTHON) -m phaseshifter.model_defaults build/model_tt/spec/model/tt/model_parameters.csv
