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
```

## Results

The polyphase filter is drawn, and every macro row simulates its extracted layout (capacitance only); every
other block is simulated from its schematic with estimated wire loads. The rows come from the `signoff run
signoff/phaseshifter.toml` that `.ci/run` made in a fresh clone of this tree (commit "Crossings note wording"),
and the filter's own row from `signoff run signoff/ppf.toml` in the same run. That `.ci/run` took 8 min 51 s on
8 cores (48 CPU-minutes), both planted faults included, and a second one on the final tree 9 min 40 s
(59 CPU-minutes).

| Figure | Specification | Value | Status |
|---|---|---|---|
| RMS phase error, 64 states, worst frequency 2.3 to 2.7 GHz, 10 fixed-seed mismatch samples a corner | at most 2.5 deg | 0.44 to 0.61 deg tt, 0.52 to 0.80 deg slow_cold, 0.59 to 0.78 deg fast_hot | met |
| RMS amplitude error, same conditions | at most 0.5 dB | 0.069 to 0.082 dB tt, 0.076 to 0.090 dB slow_cold, 0.085 to 0.106 dB fast_hot | met |
| RMS phase error without mismatch | | 0.43 deg tt, 0.51 deg slow_cold, 0.68 deg fast_hot | |
| RMS amplitude error without mismatch | | 0.069 dB tt, 0.075 dB slow_cold, 0.093 dB fast_hot | |
| Mean voltage gain at 2.45 GHz, pins to combiner input | at least 6 dB | 12.2 dB tt, 11.7 dB slow_cold, 12.3 dB fast_hot; 11.3 to 12.5 dB over the mismatch samples | met |
| Active power, worst state, tt | at most 30 mW | 22.2 mW | met |
| Code sequence switched in a transient: states off their phase or their AC response | 0 | 0 at every corner | met |
| VDDA plus IREF current with PD high, fast_hot | at most 5 uA | 1.84 uA | met |
| Wake-up to 0.2 dB and 1 degree after PD falls, states 0 and 8 | at most 500 ns | 75 to 82 ns | met |
| Filter I/Q phase error, worst of 2.3 to 2.7 GHz (`signoff/ppf.toml`) | at most 1.6 deg | 0.12 deg tt, 0.54 deg slow_cold, 0.77 deg fast_hot | met |
| Noise figure at 2.45 GHz, from .noise, referred to 290 K (stretch) | at most 15 dB | 16.2 to 16.8 dB | missed |
| Input 1 dB compression, state 8 (stretch) | at least -25 dBm | -21.3 to -19.9 dBm | met |

The quantised code table alone gives 0.42 degrees and 0.067 dB (`python3 -m phaseshifter.codes`). The first cut
missed both mismatch rows, because npn13G2 offsets piled up along its DC-coupled chain. The vector cells and the
output stage are now AC coupled and the critical transistors are split into separate devices (design review
R11 to R14, `doc/design_failures.rst`). The offsets bench (`make offsets`) shows what is left of the offsets
along the chain, and `doc/blocks.rst` gives its spread and the block figures. The drawn filter is described in
`doc/ppf_layout.rst`, and the crossings of the specification's ranges in `doc/crossings.rst`. Both planted faults
of this stage are caught: the DAC with bits 3 and 4 exchanged fails the function row at every corner (one of the
four states of the switching sequence lands 12.5 to 13.0 degrees off, in a hand run on the schematic filter), and a filter capacitor drawn from a smaller unit fails LVS. Everything not
met or not built yet is listed in `signoff/pending`, which CI prints.

Run time of one bench on one core at tt (`signoff sim -j 1 signoff/phaseshifter.toml BENCH --corner tt`, extracted
filter), with a second simulation running beside it on the shared machine:

| Bench | Target | Measured |
|---|---|---|
| states | 60 s | 39 s |
| switching | 3 min | 1 min 50 s |
| wakeup, one state | 3 min | 2 min 51 s |

The first Newton pass of a macro operating point never converges, because the drawn filter's dummy npn13G2 carry no
current and the kit's self-heating network gives NaN there. The benches therefore go straight to gmin stepping
(`noopiter`) and step gmin down by 2.5 rather than 10 (`gminfactor`), which halves the iterations. The states bench
takes each state's power from the operating point of its own AC sweep (`keepopinfo`), so it solves 64 operating
points instead of 128. The wake-up bench lets PD fall at 10 ns, records 510 ns after it (the row's 500 ns and a
little more), and integrates with the trapezoidal rule at a 35 ps step. Most of the switching bench is its 100 ns
transient at 10 ps.

## Use

```
make          # the 64-state sweep at tt: RMS phase and amplitude error, mean gain and power
make layout   # the drawn filter, build/layout/ppf.gds
make picture  # doc/ppf_layout.png from that GDS
make check    # pytest, then the layout and signoff run on every configuration in signoff/, then the open items
```

`make blocks` runs the block benches (`benches/blocks/`) at the three corners. They are not judged by any row.
`make offsets` runs the offsets bench over ten fixed-seed mismatch samples at the three corners, and
`make crossings` runs each block's shortest bench at the four crossings of `benches/crossings.toml`
(`doc/crossings.rst`). Neither is part of CI. Both run at most `JOBS` simulations at a time (default 2).

## Tools

The project needs:
- `signoff`, the sign-off command installed on the design machine. It runs the benches over the corners and mismatch and holds each figure to the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout with its Python module, which draws the filter from the kit's PCells (`KLAYOUT_PATH` is set by the Makefile). signoff's own DRC and LVS use the kit's KLayout deck, Magic and Netgen.
- `patch`, with which signoff plants the faults of `tests/faults/` in a copy of the tree.
- Python 3 with numpy, and pytest for the tests.

`.ci/run` installs make, patch and the Python packages where they are missing, checks that signoff, ngspice and KLayout are there, and runs `make check`. CI fails on `SIGNOFF FAIL` and passes on `SIGNOFF OPEN` or `SIGNOFF PASS`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `circuit/` | one subcircuit a file: the leaf cells rf_buffer, ppf, vector_cell, dac_array, level_shift, output_stage and bias, and the parents current_dac and phaseshifter_core |
| `benches/` | the macro's ngspice decks (states, switching, powerdown, wakeup, noise, compression), the filter's quadrature bench, bench cells (PTAT reference, combiner pair), block benches and the crossings configuration |
| `phaseshifter/` | the code table, the RMS error extraction, the phasor measurements and the post scripts that the benches call |
| `layout/` | the klayout.db script that draws the polyphase filter, and the script that pictures it |
| `signoff/` | the macro's configuration and the drawn filter's (`ppf.toml`), the macro's bench and cell lists (also included by `benches/crossings.toml`), the copy of the locked limits, and the pending list |
| `doc/` | the design review table, the notes on design failures, block results, the filter layout and the crossings |
| `tests/` | pytest cases of the measurement code, and the planted faults (`tests/faults/`) |

`circuit/dac_array.sp` and the `benches/*.inc` files are generated (`circuit/dac_array.py`, `python3 -m phaseshifter.decks`), and a test checks that the committed copies match their generators. `doc/ppf_layout.png` is drawn from the built GDS by `layout/plot.py` (`make picture`).
