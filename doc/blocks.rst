Block results
=============

Each block bench loads its block with the next stage and runs without mismatch. The figures below come from
``make blocks``, which runs ``signoff sim signoff/phaseshifter.toml BENCH --corner CORNER`` for each bench and
corner, on the tree before the buffer, vector cells and output stage were drawn. There the polyphase filter was
the one drawn block, so every bench that holds it (``rf_chain`` and ``offsets`` here) simulated its extracted
layout (C only), and every other block was simulated from its schematic with estimated wire loads. Neither
``make blocks`` nor ``make offsets`` has been rerun with the signal path drawn. The chain bench's figures with
it drawn are those of the datasheet (run C) and of ``doc/crossings.rst``, and each drawn block's own note gives
what its extraction moved.

Signal chain (``rf_chain``)
---------------------------

The buffer, the two-stage polyphase filter, both vector cells and the output stage, with bench tail currents for
the vector cells at state 8 (26.5 and 4.5 units on each cell) and the bias block on the bench PTAT reference.
Gains are at 2.45 GHz; the I/Q errors are the worst over 2.3 to 2.7 GHz; swings are peak differential at
-25 dBm available from the 100 ohm source; noise resistances are each stage's own noise referred to its input.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Filter I/Q phase error (deg)
     - 0.15
     - 0.59
     - 0.80
   * - Filter I/Q gain error (dB)
     - 0.04
     - 0.03
     - 0.14
   * - Buffer gain (dB)
     - -7.8
     - -8.4
     - -7.0
   * - Filter gain, two stages loaded (dB)
     - 1.7
     - 2.1
     - 1.1
   * - Vector cells into the summing load (dB)
     - 14.2
     - 14.1
     - 14.1
   * - Output stage into the combiner pair (dB)
     - 6.5
     - 6.6
     - 6.4
   * - Chain (dB)
     - 14.6
     - 14.3
     - 14.6
   * - Swing at the buffer output (mV)
     - 20
     - 19
     - 22
   * - Swing at the filter I output (mV)
     - 24
     - 24
     - 25
   * - Swing at the summing node (mV)
     - 125
     - 120
     - 125
   * - Noise resistance, buffer (ohm)
     - 700
     - 859
     - 584
   * - Noise resistance, filter (ohm)
     - 134
     - 115
     - 167
   * - Noise resistance, vector cells (ohm)
     - 235
     - 270
     - 206
   * - Noise resistance, output stage (ohm)
     - 376
     - 409
     - 350
   * - Noise resistance, whole chain with the source (ohm)
     - 2605
     - 2972
     - 2379
   * - Buffer collector-emitter voltage (V)
     - 1.33
     - 1.34
     - 1.32

Each filter capacitor is four 10.25 by 10.25 um units (about 630 fF in all), sized on the extracted layout of the
first drawing so that the filter is centred over the corners. On the redrawn filter the I/Q phase error over the
band is 0.15 degrees at tt and 0.80 degrees at fast_hot, where the smaller capacitors (bcs) move the pole up,
and the gain error stays within 0.14 dB. The buffer drives the filter's input capacitance, which is lower in
impedance than planned. With the first cut's 65 ohm degeneration it lost 10 to 11 dB there, about 4 dB more than
planned, and its noise resistance of 1.1 kohm set a noise figure of 16.2 to 16.8 dB against the 15 dB stretch
row. The degeneration is now 33 ohm. The buffer loses 7 to 8.5 dB, each filter pair sees about 24 mV peak at
-25 dBm, and the noise figure is 13.8 to 14.5 dB with input P1dB at -23.9 to -22.5 dBm (``noise`` and
``compression`` at the three corners). The table comes from
``signoff sim signoff/phaseshifter.toml noise powerdown rf_chain compression --corner tt,slow_cold,fast_hot
--samples 0`` after VB_RF was referred to VDDA and the filter was redrawn.

The vector cells and the output stage are AC coupled, with the vector cells' bias port on the filter's CM2. The
coupling costs 1.3 dB in the vector cells and 0.2 dB in the output stage. With the extracted filter the chain
is 14.6 dB at tt.

The buffer's transistors carry the largest collector-emitter voltage of the chain, 1.32 to 1.34 V over the three
corners and at most 1.46 V at the crossings (``doc/crossings.rst``). Its base bias VB_RF hangs a PTAT drop below
VDDA, so that VCE no longer follows the supply. Every other stage stays below 0.86 V.

Vector cell and DAC (``vector_dac``, ``vector_gm``, ``level_shift_switch``)
---------------------------------------------------------------------------

Every one of the 64 sign and magnitude codes is an operating point of a vector cell on its current DAC with
summing loads. The DAC takes its gate lines from the bias block on the bench PTAT reference, and a second array
at code 0 loads the same lines, as the Q array does in the macro. At tt the unit is 50.3 uA, the tail sum
varies by 0.007 % over the codes, and the worst weight error is 0.003 units. These three figures predate the last change to the cascode reference,
which follows.

At a crossing of the supply and temperature ranges (fast and hot at the low supply, ``doc/crossings.rst``) the
cascodes left saturation by 50 mV, so the cascode diode in the bias block went from 2 to 2.5 um wide, which
lowers CAS_GATE by about 0.1 V and moves that much headroom from the sources to the cascodes. A rerun of
``vector_dac`` after the change (``signoff sim signoff/phaseshifter.toml vector_dac --corner tt,slow_cold,fast_hot``
and the same bench on ``benches/crossings.toml`` at its four crossings) gave at the chain's own tail levels a
margin to saturation of at least 0.093 V on the sources and 0.065 V on the cascodes, over the three corners and
the four crossings, and a worst weight error of 0.006 units at the corners and 0.010 at the crossings. With the
tails forced to 1.05 V at slow_cold the sources keep 0.093 V and the cascodes 0.27 V. Forced to 1.05 V at
fast_hot, where the chain's tails sit at 1.44 V, the cascodes would sit 11 mV out of saturation, which the
chain never asks of them. In the same rerun the gate lines' time constants, seen from a current injected into
each line, are 10.9 to 11.2 ns (DAC_GATE) and 9.8 to 10.1 ns (CAS_GATE).

The vector cell's short-circuit Gm, from its input ports ahead of the coupling, is 0.90, 6.99, 13.5 and 24.5 mS
at 1, 8, 16 and 31 units (``vector_gm``, tt), 12.4 % below linear at full scale, with a phase of -0.07 degrees.
The coupling network takes about 4 % of the Gm and leads its phase by about 0.4 degrees.

The level shifter drives the sign switches, its heaviest load, and flips both ways at every corner from 100 ps
edges through 50 ohm in 0.6 to 2.1 ns. The tail difference settles to 1 % within 2.3 ns of the input edge
(slow_cold), and the shifter draws at most 4 nA when idle (fast_hot).

Bias (``bias_dc``, ``bias_pd``, ``bias_wake``)
----------------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Tail unit current, drain at 1 V (uA)
     - 49.8
     - 41.9
     - 59.5
   * - VB_RF (V)
     - 1.57
     - 1.52
     - 1.62
   * - DAC unit current, full scale over 31 (uA)
     - 49.9
     - 41.6
     - 60.1
   * - Bias block's own VDDA current (uA)
     - 531
     - 447
     - 634
   * - Settling to 1 % after PD falls, tail unit (ns)
     - 35
     - 38
     - 34
   * - Settling to 1 % after PD falls, VB_RF (ns)
     - 61
     - 72
     - 52
   * - Settling to 1 % after PD falls, DAC full scale (ns)
     - 80
     - 81
     - 80
   * - Settling to 1 % after PD falls, CAS_GATE (ns)
     - 88
     - 97
     - 84

The bench loads the bias block with every tail unit of the chain, the buffer's bases and both DAC arrays, whose
tails meet in one meter each at 1.2 V. The DAC figures are therefore each array's full scale, which shares one
reference diode pair in the bias block. VB_RF hangs 0.9 V below VDDA from a 3 kohm rppd, pulled down by six
tail units on VGT, so the buffer's VCE no longer follows the supply. With PD high the bias block and its loads
draw 16 nA at fast_hot, most of it the two arrays' leakage. The time constants from IREF are 4.9 to 5.0 ns to a
tail unit, 12.1 to 15.9 ns to VB_RF, 15.9 to 16.3 ns to the DAC full scale and 18.0 to 18.7 ns to CAS_GATE,
against the 30 ns budget. These figures and the table come from
``signoff sim signoff/phaseshifter.toml bias_dc bias_wake bias_pd --corner tt,slow_cold,fast_hot`` after VB_RF
was referred to VDDA.

The DAC full scale takes 80 to 81 ns to settle to 1 % after PD falls, and CAS_GATE 84 to 97 ns. The one
reference pair now charges the gate capacitance of both arrays, which the earlier bench, with a bench diode on
each reference pin, did not load at all. The lines slew while they charge that capacitance, so they settle
later than the time constants from IREF suggest (15.9 to 18.7 ns in all, inside the 30 ns of design review R7,
which counts time constants alone). The macro's wake-up is 75 to 82 ns with it, well inside its 500 ns row. The
DAC unit currents lie within -0.7 and +1.6 % of half the IREF current, and both arrays move together.

Offsets (``offsets``)
----------------------

The offsets bench is the macro at state 0 on the states bench's fixture, with ten fixed-seed mismatch samples
a corner (``make offsets``, which runs ``signoff sim signoff/phaseshifter.toml offsets --corner
tt,slow_cold,fast_hot --samples 10``). Its copy of phaseshifter_core differs from the macro only by 0 V meters in
the four DAC tail lines and in the vector cells' collector lines, and a test holds the copy to the macro. The
table gives the worst magnitude over the ten samples and, in parentheses, the median magnitude. Offsets are
differential DC voltages. The second stage's gm imbalance is estimated from the current split that its load
drops show, without the emitter resistance. The table predates the last two bias changes (the buffer's base
bias resistor and the DAC cascode diode); a rerun of ``make offsets`` after them gave the same worst figures
within 0.2 mV and 0.02 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - slow_cold
     - fast_hot
   * - Buffer outputs (mV)
     -
     - 4.7 (1.7)
     - 4.2 (1.5)
     - 5.4 (1.9)
   * - First stage, I outputs (mV)
     -
     - 5.5 (1.8)
     - 5.2 (1.8)
     - 5.9 (1.9)
   * - First stage, Q outputs (mV)
     -
     - 8.5 (3.4)
     - 7.8 (3.1)
     - 9.1 (3.7)
   * - Second stage, I outputs (mV)
     -
     - 10.2 (4.1)
     - 10.0 (4.2)
     - 10.3 (4.1)
   * - Second stage, Q outputs (mV)
     -
     - 10.7 (6.2)
     - 10.5 (5.9)
     - 10.9 (6.4)
   * - Vector cell I, bases (mV)
     -
     - 0.39 (0.15)
     - 0.41 (0.15)
     - 0.34 (0.13)
   * - Vector cell Q, bases (mV)
     -
     - 0.29 (0.08)
     - 0.30 (0.08)
     - 0.25 (0.07)
   * - Output stage, bases (mV)
     -
     - 0.41 (0.16)
     - 0.45 (0.18)
     - 0.35 (0.14)
   * - Summing node (mV)
     -
     - 39.0 (10.9)
     - 35.1 (9.7)
     - 43.3 (12.2)
   * - Vector cell I, collector current imbalance (%)
     -
     - 3.9 (1.2)
     - 3.8 (1.2)
     - 4.1 (1.3)
   * - Vector cell Q, collector current imbalance (%)
     -
     - 6.9 (1.0)
     - 6.9 (1.0)
     - 6.9 (1.0)
   * - Second stage, I/Q gm imbalance (%)
     - 4
     - 2.0 (0.7)
     - 2.2 (0.8)
     - 1.8 (0.5)
   * - I against Q DAC full scale (%)
     - 0.5
     - 0.29 (0.08)
     - 0.34 (0.08)
     - 0.23 (0.08)
   * - Filter I/Q gain error at 2.3 GHz (dB)
     - 0.2
     - 0.12 (0.03)
     - 0.17 (0.02)
     - 0.16 (0.12)
   * - Filter I/Q gain error at 2.45 GHz (dB)
     - 0.2
     - 0.14 (0.02)
     - 0.17 (0.03)
     - 0.10 (0.06)
   * - Filter I/Q gain error at 2.7 GHz (dB)
     - 0.2
     - 0.15 (0.02)
     - 0.14 (0.04)
     - 0.11 (0.01)
   * - Filter I/Q phase error at 2.3 GHz (deg)
     - 1.6
     - 0.54 (0.28)
     - 0.65 (0.32)
     - 1.10 (0.54)
   * - Filter I/Q phase error at 2.45 GHz (deg)
     - 1.6
     - 0.63 (0.30)
     - 0.59 (0.30)
     - 0.73 (0.23)
   * - Filter I/Q phase error at 2.7 GHz (deg)
     - 1.6
     - 0.57 (0.33)
     - 1.05 (0.43)
     - 0.61 (0.29)

The DC-coupled offsets grow along the filter to 11 mV at the second stage's outputs, and the coupling stops
them there. The vector bases and the output bases sit within 0.45 mV, which is the base current mismatch through
the 5 kohm bias resistors. The vector pairs' own offsets show in their collector currents. At state 0 the I
cell's pair A carries all 31 units, and its worst imbalance at tt (3.9 %) is an offset of about 2.2 mV. The Q
cell's figure is the difference of its two pairs, and one sample holds it at 6.9 % at every corner. The summing
node's DC offset reaches 43 mV in that sample, which the output stage's coupling keeps away from its pair.

The second stage's I/Q gm imbalance stays within 2.2 % and the I/Q full-scale ratio within 0.34 %, both inside
their budgets. The filter's I/Q gain error stays within 0.17 dB and its phase error within 1.10 degrees, inside
the 0.2 dB and 1.6 degree budgets.
