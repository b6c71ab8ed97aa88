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

Every figure below comes from the schematic (transistor level, with estimated wire loads, nothing drawn yet). The
rows come from one `signoff run signoff/phaseshifter.toml` (the run that `make check` makes) in a fresh clone of
this tree; the no-mismatch RMS errors come from `signoff sim signoff/phaseshifter.toml states --corner CORNER
--samples 0`.

| Figure | Specification | Value | Status |
|---|---|---|---|
| RMS phase error, 64 states, worst frequency 2.3 to 2.7 GHz, 10 fixed-seed mismatch samples a corner | at most 2.5 deg | 1.3 to 30.9 deg, 12 of 30 samples outside | missed |
| RMS amplitude error, same conditions | at most 0.5 dB | 0.13 to 9.8 dB, 20 of 30 samples outside | missed |
| RMS phase error without mismatch | | 0.49 deg tt, 0.44 deg slow_cold, 1.02 deg fast_hot | |
| RMS amplitude error without mismatch | | 0.075 dB tt, 0.069 dB slow_cold, 0.13 dB fast_hot | |
| Mean voltage gain at 2.45 GHz, pins to combiner input | at least 6 dB | 14.5 dB tt, 14.1 dB slow_cold, 14.6 dB fast_hot | met |
| Active power, worst state, tt | at most 30 mW | 22.3 mW | met |
| Code sequence switched in a transient: states off their phase or their AC response | 0 | 0 at every corner | met |
| VDDA plus IREF current with PD high, fast_hot | at most 5 uA | 1.84 uA | met |
| Wake-up to 0.2 dB and 1 degree after PD falls, states 0 and 8 | at most 500 ns | 73 to 80 ns | met |
| Noise figure at 2.45 GHz, from .noise (stretch) | at most 15 dB | 15.3 to 16.2 dB | missed |
| Input 1 dB compression, state 8 (stretch) | at least -25 dBm | -22.5 to -21.4 dBm | met |

The quantised code table alone gives 0.42 degrees and 0.067 dB (`python3 -m phaseshifter.codes`). The mismatch
rows are missed because npn13G2 offsets pile up along the DC-coupled chain; `doc/design_failures.rst` gives the
analysis and `doc/design_review.rst` (R11) the proposed fix. Block figures are in `doc/blocks.rst`. Everything
not met or not built yet is listed in `signoff/pending`, which CI prints. The whole `make check` took 30 minutes
on 8 cores.

Run time of one bench on one core at tt (`signoff sim -j 1 signoff/phaseshifter.toml BENCH --corner tt`, extracted
filter), with a second simulation running beside it on the shared machine:

| Bench | Target | Measured |
|---|---|---|
| states | 60 s | 39 s |
| switching | 3 min | 1 min 50 s |
| wakeup, one state | 5 min | 2 min 51 s |

The first Newton pass of a macro operating point never converges, because the drawn filter's dummy npn13G2 carry
no current and the kit's self-heating network gives NaN there. The benches therefore go straight to gmin stepping
(`noopiter`) and step gmin down by 2.5 rather than 10 (`gminfactor`), which halves the iterations. The states
bench takes each state's power from the operating point of its own AC sweep (`keepopinfo`), so it solves 64
operating points instead of 128. The wake-up bench lets PD fall at 10 ns, records 510 ns after it (the row's
500 ns and a little more), and integrates with the trapezoidal rule at a 35 ps step. Most of the switching bench is its
100 ns transient at 10 ps.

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

`.ci/run` installs the Python packages and runs `make check`. CI fails on `SIGNOFF FAIL` and passes on `SIGNOFF OPEN` or `SIGNOFF PASS`.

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

`circuit/dac_array.sp` and the `benches/*.inc` files are generated (`circuit/dac_array.py`, `python3 -m phaseshifter.decks`), and a test checks that the committed copies match their generators.
