orgvec-phaseshifter datasheet
=============================

orgvec-phaseshifter is a 2.45 GHz receive vector-sum phase shifter hard macro in IHP SG13G2. Each receive
channel of a four-element vital-sign radar carries one macro between its LNA and the channel combiner. The
macro shifts the phase of the LNA's differential signal in 64 steps of 5.625 degrees at constant gain and
drives the combiner's input pair. A 6-bit state is loaded on the rising edge of STROBE, and PD removes every
analog current.

- 2.3 to 2.7 GHz, 64 states, untrimmed
- RMS phase error 0.43 degrees and RMS amplitude error 0.069 dB at tt, at most 0.73 degrees and
  0.102 dB over the corners with mismatch
- 12.1 dB voltage gain at 2.45 GHz into the combiner pair
- 22.2 mW from a 2.5 V analog and a 1.2 V logic supply
- at most 2.3 uA with PD high, and settled within 81 ns after PD falls

Block diagram
-------------

The I/Q generator is a two-stage gm-C polyphase filter. npn13G2 transconductors take the place of the
resistors of an RC polyphase filter, so the filter gives gain instead of loss, and its pole gm/C is held in
place over temperature by the PTAT reference current. Two Gilbert-type vector cells weight I and Q by sign and
magnitude, and their currents add in one resistive load. Each vector cell takes its tail currents from a
binary-weighted current DAC with five magnitude bits and a sign. The phase decoder maps the state to the two
DAC codes and holds them in its strobe register.

::

                                                   AC coupled             AC coupled
 RFIN_P ->|          |    |  two-stage   |-- I --||-->| vector   |--+                    |
 RFIN_N ->| rf_buffer|--->|  gm-C PPF    |           | cell (I) |  +--> summing --||--> | output_stage |--> OUT_P/N
          |          |    |  (ppf)       |-- Q --||-->| vector   |--+     load           |              |
                                ^                     | cell (Q) |
                                |                      ^      ^
 IREF (PTAT) --> bias ----------+----------------------|------|---------------------------------+
 PD  ----------> (power-down)                          |      |
                                             current_dac(I)  current_dac(Q)  <-- 2 x (sign, mag[4:0])
 STATE[5:0], STROBE, RST_N --> phase_decoder (strobe register and table) --------^

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - RFIN_P, RFIN_N
     - in
     - RF
     - Differential input from the LNA through 100 ohm. AC coupled inside, high impedance, no termination.
   * - OUT_P, OUT_N
     - out
     - RF
     - Differential output, DC coupled to the combiner's npn13G2 input pair.
   * - IREF
     - in
     - analog
     - PTAT reference current, 100 uA at 27 C, sunk by the macro while PD is low and opened while PD is high.
   * - STATE[5:0]
     - in
     - 1.2 V
     - Phase state k, for a shift of k x 5.625 degrees.
   * - STROBE
     - in
     - 1.2 V
     - Rising edge loads STATE. It is the state register's only clock.
   * - RST_N
     - in
     - 1.2 V
     - Low clears the state register to state 0, asynchronously.
   * - PD
     - in
     - 1.2 V
     - High turns every analog current off. The state register keeps its value.
   * - VDDA
     - supply
     -
     - Analog supply, 2.5 V.
   * - VDDL
     - supply
     -
     - Logic supply, 1.2 V, for the decoder and the input side of the level shifters.
   * - VSS
     - supply
     -
     - Ground.

The macro is the top cell ``phaseshifter_top``, in which the phase decoder drives the twelve DAC code bits
I_SIGN, I_MAG[4:0], Q_SIGN and Q_MAG[4:0] of the analog core (``phaseshifter_core``). The core alone has those
bits as ports in place of STATE, STROBE and RST_N.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Analog supply VDDA
     - 2.375
     - 2.5
     - 2.625
     - V
   * - Logic supply VDDL
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - IREF, proportional to absolute temperature
     - 84.3 at -20 C
     - 100 at 27 C
     - 119.3 at 85 C
     - uA
   * - RF source impedance, differential
     -
     - 100
     -
     - ohm
   * - Output common mode allowed by the combiner pair
     - 1.5
     -
     - VDDA - 0.3
     - V

The load in every figure below is the combiner input pair: an npn13G2 pair with Nx = 4, 50 ohm emitter
degeneration, a 1 mA tail and 100 ohm rppd loads. The reference reaches IREF through a PMOS mirror from VDDA,
so it saturates when PD opens IREF.

Electrical characteristics
--------------------------

Every figure comes from transistors. The buffer, the polyphase filter, both vector cells and the output stage
are simulated from their extracted layouts (capacitance only), with estimated loads on the routes between them.
The DAC arrays, level shifters and bias block are simulated from their schematics with estimated wire loads, and
the decoder, where a run includes it, as its routed netlist of the kit's cells. Typical figures are
at tt without mismatch. Min and max are the extremes over the tt, slow_cold and fast_hot corners, over the ten
fixed-seed mismatch samples of each corner where the conditions say so, and over the six crossings of the
operating conditions in ``doc/crossings.rst`` where the Run column holds X. The other rows were not run at the
crossings.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 8 8

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Frequency range
     -
     - 2.3
     -
     - 2.7
     - GHz
     -
   * - Phase step
     - 64 states
     -
     - 5.625
     -
     - deg
     -
   * - RMS phase error, worst frequency
     - no mismatch
     - 0.43
     - 0.43
     - 0.69
     - deg
     - A, X
   * - RMS phase error, worst frequency
     - with mismatch
     - 0.42
     -
     - 0.73
     - deg
     - B
   * - RMS amplitude error, worst frequency
     - no mismatch
     - 0.069
     - 0.069
     - 0.091
     - dB
     - A, X
   * - RMS amplitude error, worst frequency
     - with mismatch
     - 0.067
     -
     - 0.102
     - dB
     - B
   * - Mean voltage gain, input pins to combiner input
     - 2.45 GHz, no mismatch
     - 9.96
     - 12.1
     - 13.8
     - dB
     - A, X
   * - Mean voltage gain, input pins to combiner input
     - 2.45 GHz, with mismatch
     - 11.4
     -
     - 12.4
     - dB
     - B
   * - Mean voltage gain, input pins to combiner input
     - 2.3 GHz, no mismatch
     - 12.4
     - 12.8
     - 12.8
     - dB
     - A
   * - Mean voltage gain, input pins to combiner input
     - 2.7 GHz, no mismatch
     - 10.5
     - 11.0
     - 11.2
     - dB
     - A
   * - Active power, worst state
     -
     - 17.6
     - 22.2
     - 28.0
     - mW
     - A, X
   * - VDDA current
     - PD low, state 0, at rest
     - 7.38
     - 8.84
     - 10.63
     - mA
     - G, X
   * - VDDL current, decoder and level shifters
     - PD low, at rest
     - 0.002
     - 0.016
     - 0.75
     - uA
     - G, X
   * - VDDL charge of one state load
     - state 0 to 40 and back
     - 0.84
     - 0.94
     - 1.07
     - pC
     - G, X
   * - VDDA charge of one state load, above the current at rest
     - state 0 to 40 and back
     - 1.48
     - 1.71
     - 2.01
     - pC
     - G, X
   * - IREF pin voltage
     - PD low, IREF as in the operating conditions; the three corners and the crossings only
     - 1.10
     - 1.11
     - 1.16
     - V
     - G, X
   * - VDDA and IREF current, PD high
     -
     - 1.37
     - 1.94
     - 2.21
     - uA
     - C, X
   * - Wake-up to 0.2 dB and 1 degree after PD falls
     - states 0 and 8
     - 74.4
     - 76.2
     - 80.9
     - ns
     - A, D, X
   * - Highest npn13G2 VCE while it carries more than a tenth of its settled current
     - after PD falls
     - 1.26
     - 1.34
     - 1.46
     - V
     - A, D, X
   * - Highest npn13G2 VCE
     - PD high
     - 0.24
     - 0.33
     - 0.46
     - V
     - A, D, X
   * - STROBE edge or RST_N to settled output
     - states 0, 7, 47, reset
     -
     -
     - 25
     - ns
     - E
   * - Noise figure, from .noise, referred to 290 K
     - 2.45 GHz, state 0
     - 14.2
     - 14.4
     - 14.8
     - dB
     - C
   * - Input 1 dB compression, available power
     - 2.45 GHz, state 8
     - -23.4
     - -22.6
     - -21.6
     - dBm
     - C
   * - Output common mode
     - state 8
     - 1.74
     - 2.01
     - 2.18
     - V
     - C, X
   * - Filter I/Q phase error, worst frequency
     - no mismatch
     - 0.16
     - 0.16
     - 0.81
     - deg
     - C, X

The STROBE row is the switching bench. It drives STATE, STROBE and RST_N of the top cell, with the routed
decoder as transistors, loads states 0, 7 and 47 and then resets the register with RST_N while state 47 is
held, and finds every state settled to its phase and to its own AC response within its 25 ns slot at every
corner. The active power is specified at tt only. The power-down current is specified at fast_hot, and is
highest at a crossing with slow devices and fast passives. The two VCE rows are the project's own, from the
wake-up bench, which finds every npn13G2 of the macro in its flattened netlist. The highest VCE while
conducting (1.46 V) lies at fast devices with slow passives, 85 C and the low supply, 40 mV under the macro's
1.5 V rule and 0.14 V under the kit's vce_max. The output common mode and the filter's I/Q error come from the
chain block bench (rf_chain), which sets the vector cells' tails by bench sources at state 8. Every row of the
specification that is measured on transistors is met, the stretch rows included.

The supply rows come from the supplies bench, which runs the top cell with the routed decoder as transistors
and the RF input quiet. RST_N rises at 1 ns, and STATE goes from 0 to 40 (seven of the twelve code bits change),
is loaded, and goes back to 0 and is loaded again, 25 ns apart. The currents at rest are the means over the 9 ns
before the first load. The charge of a load is the supply's charge over its 25 ns less that of the current at
rest, averaged over the two loads. The VDDL figures are the decoder's, because the core's level shifters draw
only 0.5 nA from VDDL at tt (ports bench). A load in every cycle of the shortest STROBE period (20 ns) adds
about 47 uA to VDDL at tt. VDDL at rest is highest with fast devices at 85 C, from the decoder's leakage. The
VDDA charge of a load comes from the level shifters and the DAC switches, and it is under 1 % of what VDDA
delivers at rest in the same 25 ns.

The IREF pin sits at 1.111 V at tt, 1.161 V at slow_cold and 1.098 V at fast_hot while PD is low, and within
1.10 to 1.16 V at the crossings. A PTAT reference that holds its current down to 1.16 V at its output is
enough at these corners and crossings only. The pin rises higher at 85 C with typical or slow MOS. With slow
MOS at 85 C and VDDA at 2.375 V the macro does not sink the full PTAT current at any pin voltage below VDDA, so
there the bias is set by the reference's output compliance. The last two statements come from DC sweeps of the
pin voltage from a source, on the ports bench's circuit with PD low and state 0 (the bias block from its
schematic), at tt and at ss MOS with wcs HBT and passives, at 85 C; the sweeps are not a bench of this tree.
With PD high an sg13_hv NMOS in the bias block opens the pin, which then rises as far as the reference drives
it (to VDDA in the benches).

Every run was made on the tree with the buffer, filter, vector cells and output stage drawn and extracted:

- A: ``make figures`` (``python3 -m phaseshifter.figures``), which runs the states bench at the three corners
  and the wake-up bench at tt (states 0 and 8) without mismatch.
- B: the ``signoff run`` of a fresh-clone ``.ci/run``, whose states bench runs ten mismatch samples at each
  corner.
- C: ``signoff sim signoff/phaseshifter.toml noise powerdown rf_chain compression --corner tt,slow_cold,fast_hot
  --samples 0``.
- D: ``signoff sim signoff/phaseshifter.toml wakeup --corner slow_cold,fast_hot --at state=0,8 --samples 0``.
- E: the switching bench in that ``signoff run`` (0 state faults at every corner).
- F: that ``signoff run`` for the decoder's RTL bench, its gate-level run and its flow.
- G: ``make ports``, which runs the ports and supplies benches at the three corners and at the six crossings
  without mismatch.
- X: ``make crossings`` (``doc/crossings.rst``), and for the rows of run G the crossings of ``make ports``.

Port impedances
~~~~~~~~~~~~~~~

Differential impedances at state 0, from the ports bench (run G). The input impedance is taken from the
100 ohm source into RFIN_P and RFIN_N. The output impedance is that of the macro alone: a test current enters
OUT_P and leaves OUT_N, and the share that flows into the combiner pair is metered and taken out. Neither port
depends on the state in any way that matters, because the buffer isolates the input from the vector cells and
the output stage comes after the summing node. The range is over the three corners and the six crossings.

.. list-table::
   :header-rows: 1

   * - Port
     - Frequency (GHz)
     - Typical, tt (ohm)
     - R range (ohm)
     - X range (ohm)
   * - Input, RFIN_P to RFIN_N
     - 2.3
     - 1134 - j1719
     - 1070 to 1195
     - -1852 to -1592
   * - Input, RFIN_P to RFIN_N
     - 2.45
     - 1042 - j1674
     - 978 to 1104
     - -1798 to -1556
   * - Input, RFIN_P to RFIN_N
     - 2.7
     - 909 - j1599
     - 847 to 972
     - -1708 to -1494
   * - Output, OUT_P to OUT_N
     - 2.3
     - 514 - j97
     - 468 to 562
     - -118.1 to -79.0
   * - Output, OUT_P to OUT_N
     - 2.45
     - 512 - j102
     - 466 to 558
     - -123.5 to -82.8
   * - Output, OUT_P to OUT_N
     - 2.7
     - 507 - j109
     - 462 to 553
     - -132.3 to -89.0

At 2.45 GHz the input is 3.73 kohm in parallel with 28.0 fF at tt (3.37 to 4.14 kohm and 27.0 to 28.9 fF over
the corners and crossings), so the pins take 0.21 to 0.26 dB less than the open-circuit voltage of the 100 ohm
source. Most of the capacitance is the bottom plates of the buffer's coupling capacitors, which face the pins so
that they load the source and not the bases. The output is 532 ohm in parallel with 24.4 fF at tt (481 to 585 ohm
and 23.3 to 25.4 fF), set by the output stage's rppd loads. The combiner pair's input adds its own load to that,
and every gain figure above includes it.

Corners
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - HBT
     - Resistors and capacitors
     - Temperature
     - VDDA
     - VDDL
   * - tt
     - tt
     - typical
     - typical
     - 27 C
     - 2.5 V
     - 1.2 V
   * - slow_cold
     - ss
     - wcs
     - wcs
     - -20 C
     - 2.375 V
     - 1.14 V
   * - fast_hot
     - ff
     - bcs
     - bcs
     - 85 C
     - 2.625 V
     - 1.26 V

The other pairings of process, supply and temperature that the ranges allow are covered by ``doc/crossings.rst``.

Typical curves
~~~~~~~~~~~~~~

Gain and phase of the 64 states at tt (run A). Each state is drawn relative to state 0.

.. image:: states_tt.png
   :width: 70%

RMS phase and amplitude error over the band at the three corners, without mismatch (run A).

.. image:: states_error.png
   :width: 70%

Gain and phase of the output against their settled values after PD falls, at tt (run A). The phase is drawn
once the output is within 10 dB of its settled gain. The dashed lines are the 0.2 dB and 1 degree limits.

.. image:: wakeup.png
   :width: 70%

The drawn polyphase filter, DRC clean and LVS matched in the signoff run of its own configuration
(``signoff/ppf.toml``). ``doc/ppf_layout.rst`` describes its floorplan.

.. image:: ppf_layout.png
   :width: 60%

Drawn blocks
------------

The signal path (buffer, polyphase filter, vector cell and output stage) and the decoder are drawn, each as a
cell of its own. The DAC arrays, level shifters and bias block are schematics with estimated wire loads, and
the core is not assembled yet, so the macro has no outline. The vector cell is placed twice.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Source
   * - rf_buffer, the input buffer
     - 95.1 by 54.6 um
     - 5,196 um2
     - ``make layout``, DRC and LVS in ``signoff run signoff/rf_buffer.toml`` (run B)
   * - ppf, the polyphase filter
     - 196.5 by 76.5 um
     - 15,028 um2
     - ``make layout``, DRC and LVS in ``signoff run signoff/ppf.toml`` (run B)
   * - vector_cell, one of two
     - 89.9 by 78.0 um
     - 7,011 um2
     - ``make layout``, DRC and LVS in ``signoff run signoff/vector_cell.toml`` (run B)
   * - output_stage
     - 115.7 by 73.4 um
     - 8,494 um2
     - ``make layout``, DRC and LVS in ``signoff run signoff/output_stage.toml`` (run B)
   * - phase_decoder, 112 cells
     - 103 by 103 um
     - 1410 um2 of cells
     - the decoder's flow (run F)

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - STROBE period
     - 20
     -
     - ns
   * - STATE setup before the rising edge of STROBE
     - 2
     -
     - ns
   * - STATE hold after the rising edge of STROBE
     - 2
     -
     - ns
   * - RST_N high before the rising edge of STROBE that loads
     - 1.5
     -
     - ns
   * - RST_N low
     - 10
     -
     - ns
   * - Output settled after the rising edge of STROBE or the fall of RST_N
     -
     - 25
     - ns
   * - Output settled after PD falls
     -
     - 80.9
     - ns

The register loads STATE on the rising edge of STROBE, and all twelve DAC code bits change together on that
edge. RST_N is asynchronous and clears the register to state 0, which gives the DAC codes a defined start.
The decoder's flow is timed against the STROBE period and the STATE window above at the slow and fast corners
with a 5% derate, with the level shifters as its load.

The settling after a state change is counted from the rising edge of STROBE. The register's outputs settle
within 5 ns of the edge at the slow corner, as the decoder's flow constrains them. The DAC codes then drive
the vector cells through level shifters, whose edges and the settling of the tail currents after them are
given in ``doc/blocks.rst`` (level_shift_switch block bench).

The 25 ns settling row is what the switching bench shows and no less: it judges each state by its phasor over
the last ten carrier cycles of a 25 ns slot, against its phase and its own AC response, and finds every state
settled at every corner. It does not measure a shorter settling time. The reset in that bench holds RST_N low
for 10 ns while state 47 is held and STROBE stays low, and the state after it is state 0. No shorter pulse was
shown to clear a state other than 0, so the RST_N low row is the 10 ns that was run. RST_N must rise at least
1.5 ns before a STROBE edge that is meant to load, which the decoder's flow holds as a bound on the path from
RST_N to the clears, recovery included (``doc/decoder.rst`` gives its slack).

Power-down and wake-up
----------------------

With PD high the bias block opens IREF and pulls every mirror's gate or base to its off rail, so the macro draws
no current from the reference. The state register on VDDL keeps its value, and the macro wakes at the state last
loaded. The VDDA current in power-down is 1.84 to 1.94 uA over the corners (run C) and 1.37 to 2.21 uA over
the crossings (run X), counted at the VDDA pin plus IREF.

The buffer's base bias VB_RF hangs 0.9 V below VDDA from an rppd and a sink on the tail mirror. With PD high
the sink is off and the buffer's bases rise to VDDA with its collectors, so no npn13G2 of the macro sees more
than 0.46 V between collector and emitter in power-down. After PD falls no npn13G2 carries more than a tenth of
its settled current above 1.46 V (runs A, D and X).

After PD falls the output is within 0.2 dB and 1 degree of its settled value in 74.4 to 80.9 ns over the
corners (runs A and D), and within 74.5 to 80.2 ns at state 0 over the crossings. The slowest path is the DAC
gate lines, which start from VSS and charge the gate capacitance of both arrays. ``doc/blocks.rst`` gives the
settling of the DAC full scale after PD falls (bias_wake block bench).

Phase decoder
-------------

State k stands for a phase θk = k x 5.625 degrees. The decoder sets I_MAG to ``round(31 |cos θk|)`` and Q_MAG
to ``round(31 |sin θk|)``, and sets each sign bit where its cosine or sine is negative.
``python3 -m phaseshifter.codes`` prints the table, which both the states bench and the decoder's bench take as
their reference. The quantised table alone gives 0.42 degrees and 0.067 dB of RMS error, which is most of the
macro's error at tt.

Each magnitude bit of a DAC is split into two half-weight current sources, and the unit is 50 uA at 27 C. With
the bit set, both halves go to the vector cell pair chosen by the sign, and with it clear one half goes to each
pair. Each vector cell therefore carries 31 units in every state, and the load on the filter does not change
with the state.

The decoder (``rtl/phase_decoder.sv``) holds the first quadrant of the table and folds it by the quadrant
bits, and its 12 flip-flops drive the DAC code bits. It is built from sg13g2_stdcell by the kit's stock
OpenROAD flow, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries and a 5% derate, and is joined
as routed to the analog core. ``doc/decoder.rst`` describes it and gives the results of its RTL and gate-level
testbenches and its flow (run F).


Four-element array
------------------

We take a uniform four-element array at half a wavelength at 2.45 GHz, steered from -60 to +60 degrees in
0.5 degree steps, with each element set to the state nearest its phase at 2.45 GHz. The beam direction is the
peak of the array factor, with no element pattern. The pointing error is the distance from where an exact 6-bit
shifter in every channel points the beam, worst over 2.3 to 2.7 GHz and the steering angles.

``make beam`` runs the model alone at each corner (``model_band``) and the states bench with four mismatch
samples at each corner (``--samples 4``, the same seeds at every corner), with the buffer, filter, vector cells
and output stage extracted, and ``python3 -m phaseshifter.beam_records`` makes every case from them. With four samples,
each sample feeds one element, and the table gives the worst of the 24 ways to place them.

.. list-table::
   :header-rows: 1

   * - Worst pointing error (deg)
     - tt
     - slow_cold
     - fast_hot
   * - Model, one phasor set in all four channels
     - 0.17
     - 0.17
     - 0.35
   * - Transistors without mismatch, one set in all four channels
     - 0.17
     - 0.17
     - 0.34
   * - Four mismatch samples on transistors, as simulated
     - 0.46
     - 0.49
     - 0.60
   * - The same four samples, each channel calibrated once at 2.45 GHz
     - 0.26
     - 0.26
     - 0.38

The worst case is 0.60 degrees, at fast_hot, 2.3 GHz and -56.5 degrees, with the four mismatch samples as the
four channels and no calibration. Most of it comes from the channels' own offsets, which shift every state of a
channel alike. At 2.45 GHz the phases of the four samples' state 0 spread over 1.04 to 1.28 degrees, depending
on the corner, and their mean gains over 0.25 to 0.26 dB. With each channel divided by one complex number at
2.45 GHz (its state 0 phase and its mean gain), which is the calibration an array makes of its channels, the
worst falls to 0.38 degrees, and what remains is each channel's own spread over the states and its drift over the band. The
model holds no I/Q imbalance, so the mismatched channels come from the transistors' own sweeps and never from
the model. The exact 6-bit shifter itself squints by up to 8.5 degrees at the band edges, because a phase
shifter holds its phase rather than its delay across the band. These figures come from the commands of ``make beam``,
run with up to five simulations at a time on the tree with the signal path drawn. A sample is one fixed seed, and which
draw a device takes depends on where the extracted netlist lists it: a layout change that reorders a block's
devices gives other samples from the same seeds. With only the filter drawn the four samples gave 0.75 to 0.83 degrees. The vector cells' transistors are now eight separate devices each instead of four,
which lowers their offsets, but no run has separated that from the other changes of the drawn signal path.

``doc/beam.txt`` lists every case with the frequency, the angle and the order of the samples where it is worst,
and ``python3 -m phaseshifter.beam PHASORS --table FILE --plot FILE`` repeats the single-set calculation on any
phasor file or states bench run folder.

.. image:: beam.png
   :width: 70%

Model
-----

A Verilog-A model of the macro (``model/phaseshifter.va``), compiled with OpenVAF, holds the buffer gain, the
two filter stages, each vector cell as Gm(IA) - Gm(IB) with Gm(I) and its phase tabulated from a sweep of the
tail current, the DAC weights and the output stage. The filter stages are the stage equations of Chapter 3,
section 3.2.2.1 of Akihito Hirai, "Research on microwave control circuit technology for improving the
performance of active electronically steered array antennas" (title translated from the Japanese), doctoral
thesis, Chiba University, 2024. The model is meant for AC analysis of the array, for example a beam or
calibration study that needs the 64 states of several channels in one run. Its parameters come from block
simulations at one corner, and none of them is fitted to the 64-state result of the transistors.
``doc/model.rst`` gives its equations, its fits and its agreement with the transistors at the three corners.

.. list-table::
   :header-rows: 1

   * - Terminal or parameter
     - Kind
     - Description
   * - rfin_p, rfin_n
     - input
     - The voltage at the macro's input pins. The model draws no current, so the input impedance above is
       added outside it where the source impedance matters.
   * - out_p, out_n
     - output
     - The voltage at the combiner pair's input, driven as +V/2 and -V/2 about ground by ideal sources. The
       combiner pair's load is inside the model, so nothing more is connected here.
   * - i_sign, q_sign
     - instance, integer 0 or 1
     - The sign bits of the state code, default 0.
   * - i_mag, q_mag
     - instance, integer 0 to 31
     - The magnitudes of the state code, defaults 31 and 0 (state 0). ``python3 -m phaseshifter.codes``
       prints the code of every state.
   * - gm_buf to tau_out
     - model, real
     - The block parameters. Their defaults are the model bench's fit at tt, written into the source by
       ``python3 -m phaseshifter.model_defaults``. The fit at another corner is the file
       ``model_parameters.csv`` of ``signoff sim signoff/phaseshifter.toml model --corner CORNER``, whose
       names and values go on the ``.model`` line.

In ngspice, after ``openvaf model/phaseshifter.va -o phaseshifter.osdi``, each state is one instance:

::

    .control
    pre_osdi phaseshifter.osdi
    .endc
    .model shifter phaseshifter_model
    Vin_p rfin_p 0 dc 0 ac 0.5
    Vin_n rfin_n 0 dc 0 ac -0.5
    Nstate0 rfin_p rfin_n out_p0 out_n0 shifter i_sign=0 i_mag=31 q_sign=0 q_mag=0
    Nstate8 rfin_p rfin_n out_p8 out_n8 shifter i_sign=0 i_mag=22 q_sign=0 q_mag=22

With the defaults, an AC point at 2.45 GHz gives 12.13 dB for state 0, 12.13 dB for state 8 and 44.9 degrees
from state 0 to state 8, which is what this example printed when it was run on the committed source. The model has no DC
operating point, no power-down, no noise and no compression, and one parameter set serves I and Q, so it holds
no mismatch. The longer records that it carries (the beam calculation above, and the RMS errors from 2.0 to
3.0 GHz and from -20 to 85 C) are in ``doc/model.rst``.
