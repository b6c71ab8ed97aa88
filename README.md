# orgvec-phaseshifter

A 2.45 GHz receive vector-sum phase shifter hard macro in IHP SG13G2, one per receive channel of a four-element vital-sign radar. It takes the LNA's differential signal, shifts its phase in 64 steps of 5.625 degrees at constant gain, and drives the channel combiner's input pair. The I/Q generator is a two-stage gm-C polyphase filter: npn13G2 transconductors take the place of the resistors of an RC polyphase filter, so the filter gives gain instead of loss, and its pole gm/C is held in place over temperature by a PTAT tail current.

```
                                                   AC coupled             AC coupled
 RFIN_P ->|          |    |  two-stage   |-- I --||-->| vector   |--+                    |
 RFIN_N ->| rf_buffer|--->|  gm-C PPF    |           | cell (I) |  +--> summing --||--> | output_stage |--> OUT_P/N --> combiner pair
          |          |    |  (ppf, drawn)|-- Q --||-->| vector   |--+     load           |              |
                                ^     |  CM2 (base bias) -->| cell (Q) |
                                |                      ^      ^
 IREF (PTAT) --> bias ----------+----------------------|------|---------------------------------+
 PD  ----------> (power-down)   +--> DAC_GATE, CAS_GATE (one reference for both DACs)
                                             current_dac(I)  current_dac(Q)  <-- 2 x (sign, mag[4:0]) at 1.2 V
 STATE[5:0], STROBE, RST_N --> phase_decoder (strobe register and table, routed sg13g2_stdcell) --^
```

The top cell `phaseshifter_top` joins the routed decoder to the analog core `phaseshifter_core`. The datasheet is
`doc/datasheet.rst`.

## Results

The buffer, the polyphase filter, the vector cell and the output stage are drawn, and every macro row
simulates their extracted layouts (capacitance only), with the routes between them as estimated wire loads.
The DAC arrays, level shifters and bias block are simulated from their schematics with estimated wire loads,
and the decoder as its routed netlist of the kit's standard cells, in transistors. The rows are those of the
`signoff run` of each configuration in `signoff/` that `.ci/run` made in a fresh clone of this tree (commit
"Review mends: metal layers from the layout scripts' table, one account of the Sparse change"; the commits after
it change documents only). All five ended in `SIGNOFF PASS`: the macro (`phaseshifter.toml`) and the four drawn
blocks (`ppf.toml`, `rf_buffer.toml`, `vector_cell.toml`, `output_stage.toml`). That `.ci/run` took 18 min 55 s
on 8 cores and 86 CPU-minutes (user time), the four planted faults included. For its first minute an earlier
start of the same run, whose clone had been deleted under it, was still running its tests beside it; nothing
else ran. The run of the commit "States bench: solve with Sparse 1.3, where KLU lost an operating point", whose rows
gave the same text, took 16 min 42 s and 71 CPU-minutes
alone on the machine. Its RMS phase and amplitude error with mismatch, active power, wake-up and model state
difference are the figures that the documents quote. Earlier runs of the drawn signal path took 57 to 106
CPU-minutes for the same work, and no run has separated the cause. The run before the signal path was drawn
took 17 min 28 s and 75 CPU-minutes, and the three before that 138 to 174 CPU-minutes for the same benches, with
the machine's load at the time not recorded.

Each figure stands in one document, which the last column names.

| Row | Limit | Status | Figure in |
|---|---|---|---|
| RMS phase error, 64 states, worst frequency 2.3 to 2.7 GHz, 10 fixed-seed mismatch samples a corner | at most 2.5 deg | met | datasheet, Electrical characteristics |
| RMS amplitude error, same conditions | at most 0.5 dB | met | datasheet, Electrical characteristics |
| Mean voltage gain at 2.45 GHz, pins to combiner input | at least 6 dB | met | datasheet, Electrical characteristics |
| Active power, worst state, tt | at most 30 mW | met | datasheet, Electrical characteristics |
| States 0, 7 and 47 loaded and a reset to state 0, through STATE, STROBE and RST_N of the top cell in a transient: states off their phase or their AC response | 0 | met | `doc/decoder.rst`, Switching bench |
| VDDA plus IREF current with PD high, fast_hot | at most 5 uA | met | datasheet, Electrical characteristics |
| Wake-up to 0.2 dB and 1 degree after PD falls, states 0 and 8 | at most 500 ns | met | datasheet, Electrical characteristics |
| Highest VCE of any npn13G2 while it carries more than a tenth of its settled current after PD falls (project row) | at most 1.5 V | met | datasheet, Electrical characteristics |
| Highest VCE of any npn13G2 with PD high (project row) | at most 1.5 V | met | datasheet, Electrical characteristics |
| Noise figure at 2.45 GHz, from .noise, referred to 290 K (stretch) | at most 15 dB | met | datasheet, Electrical characteristics |
| Input 1 dB compression, state 8 (stretch) | at least -25 dBm | met | datasheet, Electrical characteristics |
| Verilog-A model against the transistors, RMS phase error, worst frequency, tt | within 0.3 deg | met | `doc/model.rst`, Agreement with the transistors |
| The model's own RMS phase error, tt (project row) | at most 2.5 deg | met | `doc/model.rst`, Agreement with the transistors |
| The model against the transistors, largest difference of any state's phase step, tt (project row) | at most 0.12 deg | met | `doc/model.rst`, Agreement with the transistors |
| Decoder RTL bench in Icarus: failures, states checked, unknown outputs after reset | 0, at least 64, 0 | met | `doc/decoder.rst`, RTL testbench |
| The same bench on the routed gate netlist (project rows) | 0, at least 64, 0 | met | `doc/decoder.rst`, Gate-level testbench |
| Decoder through the stock OpenROAD flow: violations, worst setup and hold slack at slow and fast with 5% derate | 0, at least 0 ns | met | `doc/decoder.rst`, Flow |
| Filter I/Q phase error, worst of 2.3 to 2.7 GHz (`signoff/ppf.toml`) | at most 1.6 deg | met | `doc/ppf_layout.rst` |
| Buffer gain into the filter at 2.45 GHz, extracted buffer (`signoff/rf_buffer.toml`) | at least -9.5 dB | met | `doc/rf_buffer_layout.rst` |
| Vector cell output at magnitude 0 against magnitude 31, 10 samples, extracted cell (`signoff/vector_cell.toml`; the locked row at tt, a project row at every corner) | at most -40 dB | met | `doc/vector_cell_layout.rst` |
| Output stage gain into the combiner pair at 2.45 GHz, extracted stage (`signoff/output_stage.toml`) | at least 5.5 dB | met | `doc/output_stage_layout.rst` |

All four planted faults are caught in that run: the DAC with bits 3 and 4 exchanged fails the typical function
row (and failed the function row at every corner in the earlier runs), the DAC's top bit drawn at bit 3's size
fails the model's own RMS phase error row (`doc/model.rst`), the decoder with the Q sign inverted in the second
quadrant (states 16 to 31) fails its RTL bench (`doc/decoder.rst`), and the filter's capacitor placement loop
counting its units from 0 instead of 1 merges eight units and fails LVS.

The datasheet also gives what a designer needs to place the macro in a receive channel: the port impedances, the
IREF pin voltage, the VDDA and VDDL currents apart, the timing of STROBE and RST_N, the drawn blocks' sizes and
how to instantiate the Verilog-A model. Its section Four-element array gives the beam pointing error of a
four-element array with the macro in every channel (`make beam`).

The first cut missed both mismatch rows, because npn13G2 offsets piled up along its DC-coupled chain. The vector
cells and the output stage are now AC coupled and the critical transistors are split into separate devices
(design review R11 to R14, `doc/design_failures.rst`). The buffer's emitter degeneration was later halved, which
brought the noise figure under its stretch row. A review of the built macro then moved the buffer's base bias
from a drop above ground to a drop below VDDA, so that no npn13G2 sees more than its VCE rule in power-down or
while it wakes, redrew the filter with every device unturned and its capacitor units in common centroid, ran the
decoder's bench on its routed netlist, and made the switching transient end in a reset (design review R15 to
R26, `doc/design_review.rst`). The signal path was drawn next: the buffer, the vector cell and the output stage
each have a layout script and a configuration of their own, and every macro row simulates them extracted, with
the routes between the blocks as one include of estimated wire loads (design review R27 and R28). The offsets
bench (`make offsets`) shows what is left of the offsets along the chain, and `doc/blocks.rst` gives its spread
and the block figures. The drawn blocks are described in `doc/ppf_layout.rst`, `doc/rf_buffer_layout.rst`,
`doc/vector_cell_layout.rst` and `doc/output_stage_layout.rst`, the crossings of the specification's ranges in
`doc/crossings.rst`, the model in `doc/model.rst` and the decoder with its flow and the top cell in
`doc/decoder.rst`. Everything not met or not
built yet is listed in `signoff/pending`, which CI prints.

Run time of one bench on one core at tt (`signoff sim -j 1 signoff/phaseshifter.toml BENCH --corner tt`). The states
bench was measured with the signal path drawn and extracted, and the others with only the filter extracted:

| Bench | Target | Measured |
|---|---|---|
| states | 60 s | 43 s with Sparse 1.3 and 41 s with KLU, alone on the machine |
| switching, through the top cell | | 8 min 52 s, alone on the machine |
| wakeup, one state | 5 min | 4 min 46 s to 5 min 2 s, beside other simulations |
| model, with the transistors' 64 states | 3 min | 1 min 1 s, alone on the machine |
| flow, with NUM_CORES = 2 | 10 min | 4 min 1 s, beside other simulations |
| decoder | | about 1 s |

The switching bench's time is mostly the machine's: the tree before this revision took 10 min 10 s for it on the
same day beside one other run, against 4 min 53 s to 5 min 14 s when it was first measured.

The first Newton pass of a macro operating point never converges. An npn13G2 that carries no current, such as the
drawn filter's dummies, sends the kit's self-heating network to NaN there, and the pass failed as well in a run of
one state with the dummies taken out of the netlist. The benches therefore go straight to gmin stepping
(`noopiter`) and step gmin down by 2.5 rather than 10 (`gminfactor`), which halves the iterations. The states bench
takes each state's power from the operating point of its own AC sweep (`keepopinfo`), so it solves 64 operating
points instead of 128. It solves with Sparse 1.3, because with KLU no operating point was found for state 55 of
mismatch sample 5 at tt; the other benches keep KLU. The wake-up bench lets PD fall at 10 ns, records 510 ns after it
(the row's 500 ns and a little more), and integrates with the trapezoidal rule at a 35 ps step. It finds every npn13G2 of the flattened
macro in ngspice's listing and saves its collector current and terminal voltages for the VCE rows. Most of the
switching bench is its 100 ns transient at 10 ps, in which the decoder's 804 transistors cost more than the whole
analog core.

## Known issues

No rule of the kit or limit of the project is known to be broken. One check of the sign-off DRC does not see
what it should:

- The kit's KLayout deck, which signoff's DRC runs, runs the wide-metal space rules M1.e, M1.f and Mn.e, Mn.f
  (n = 2 to 5) but reports none of them even where they are broken. It takes the separation of each metal from
  its own opening, and KLayout returns no pair there: two 11.45 um squares of Metal5 0.55 um apart give none.
  `tests/test_layout.py` checks these rules on each of the four drawn blocks from the kit's rule table, and
  none of the four breaks them. It plants `tests/faults/plate_space.patch` (the filter's capacitor units at a
  pitch of 12.0 um, under `ppf:drc:ppf/M5.f`) in a copy of the layout scripts and must find the 30 gaps of
  0.55 um that it leaves. The check measures the space from the wide part of each polygon to the other polygons
  of its metal, not a notch within one polygon.

## Use

```
make          # the 64-state sweep at tt: RMS phase and amplitude error, mean gain and power
make layout   # the drawn blocks (filter, buffer, vector cell, output stage), build/layout/CELL.gds
make picture  # doc/CELL_layout.png from each GDS
make decoder  # the decoder through the stock OpenROAD flow, and its routed netlist as SPICE in build/decoder
make model    # the Verilog-A model against the transistors at tt; phasors in build/model_tt/spec/model/tt/
make beam     # beam pointing error at every corner, model and four mismatch samples, doc/beam.txt and doc/beam.png
make figures  # the datasheet's curves (states at three corners, wake-up at tt, the beam), doc/*.png
make check    # pytest, then the layout, the decoder and signoff run on every configuration in signoff/, then the open items
```

`make ports` runs the ports and supplies benches (port impedances, IREF pin voltage, VDDA and VDDL currents) at
the three corners and the six crossings, for the datasheet. `make model-defaults` writes the model bench's fit at
tt into the defaults of `model/phaseshifter.va`. `make blocks` runs the block benches (`benches/blocks/`) at the
three corners. They are not judged by any row.
`make offsets` runs the offsets bench over ten fixed-seed mismatch samples at the three corners, and
`make crossings` runs each block's shortest bench and the wake-up bench at the six crossings of `benches/crossings.toml`
(`doc/crossings.rst`). `make model-band` and `make model-temperature` record the model alone over 2 to 3 GHz at
the three corners and over -20 to 85 C at tt (`doc/model.rst`). None of these is part of CI. They run at most
`JOBS` simulations at a time (default 2).

## Tools

The project needs:
- `signoff`, the sign-off command installed on the design machine. It runs the benches over the corners and mismatch and holds each figure to the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout with its Python module, which draws the filter, the buffer, the vector cell and the output stage from the kit's PCells and npn13G2 cell (`KLAYOUT_PATH` is set by the Makefile). signoff's own DRC and LVS use the kit's KLayout deck, Magic and Netgen.
- OpenVAF (`openvaf`), which compiles `model/phaseshifter.va` for ngspice.
- Icarus Verilog (`iverilog`, `vvp`) for the decoder's RTL bench, and Yosys with read_slang and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` for its flow.
- `patch`, with which signoff plants the faults of `tests/faults/` in a copy of the tree, and `tests/test_layout.py` the filter's plate-space fault in a copy of the layout scripts.
- Python 3 with numpy, and pytest for the tests. `make beam` and `make figures` also need matplotlib, which the tests do not.

`.ci/run` installs make, patch and the Python packages where they are missing, checks that signoff, ngspice, KLayout, OpenVAF, Icarus, Yosys and OpenROAD are there, and runs `make check`. CI fails on `SIGNOFF FAIL` and passes on `SIGNOFF OPEN` or `SIGNOFF PASS`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `circuit/` | one subcircuit a file: the leaf cells rf_buffer, ppf, vector_cell, dac_array, level_shift, output_stage and bias, the estimated routes between them (route_loads), and the parents current_dac, phaseshifter_core and phaseshifter_top |
| `benches/` | the macro's ngspice decks (states, switching, powerdown, wakeup, noise, compression, and ports and supplies for the datasheet), the filter's quadrature bench, the decoder's RTL testbench and vectors, bench cells (PTAT reference, combiner pair), block benches and the crossings configuration |
| `rtl/` | the phase-state decoder |
| `flow/` | the decoder's flow settings, constraints and per-corner timing script |
| `model/` | the Verilog-A model of the macro |
| `phaseshifter/` | the code table, the RMS error extraction, the phasor measurements and post scripts, the model bench, its fits and the writer of its defaults, the decoder and flow benches, the routed netlist's conversion to SPICE, the beam calculation and the datasheet's figures |
| `layout/` | one klayout.db script a drawn block (ppf, rf_buffer, vector_cell, output_stage), their few shared helpers (`drawing.py`), and the script that pictures them |
| `signoff/` | the macro's configuration and one for each drawn block (`ppf.toml`, `rf_buffer.toml`, `vector_cell.toml`, `output_stage.toml`), the macro's bench and cell lists (also included by `benches/crossings.toml`), the copy of the locked limits, and the pending list |
| `doc/` | the datasheet, the design review table, the notes on design failures, block results, one note a drawn block, the crossings, the model and the decoder |
| `tests/` | pytest cases of the product code, and the planted faults (`tests/faults/`) |

`circuit/dac_array.sp`, the `benches/*.inc` files and `benches/decoder/vectors.hex` are generated (`circuit/dac_array.py`, `python3 -m phaseshifter.decks`), and a test checks that the committed copies match their generators. The `doc/*_layout.png` pictures are drawn from the built GDS files by `layout/plot.py` (`make picture`). `doc/beam.txt` and `doc/beam.png` are written by `python3 -m phaseshifter.beam_records` (`make beam`), and the other PNGs in `doc/` by `python3 -m phaseshifter.figures` (`make figures`); neither is checked in CI, because both need simulations. The defaults of
`model/phaseshifter.va` are written by `python3 -m phaseshifter.model_defaults` from the model bench's fit at tt
(`make model-defaults`). A test checks that the source holds every parameter once and rewrites to itself, but not
that its defaults equal a fit, which needs a simulation.
