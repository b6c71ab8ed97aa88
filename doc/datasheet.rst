orgvec-phaseshifter datasheet
=============================

orgvec-phaseshifter is a 2.45 GHz receive vector-sum phase shifter hard macro in IHP SG13G2. Each receive
channel of a four-element vital-sign radar carries one macro between its LNA and the channel combiner. The
macro shifts the phase of the LNA's differential signal in 64 steps of 5.625 degrees at constant gain and
drives the combiner's input pair. A 6-bit state is loaded on the rising edge of STROBE, and PD removes every
analog current.

- 2.3 to 2.7 GHz, 64 states, untrimmed
- RMS phase error 0.43 degrees and RMS amplitude error 0.069 dB at tt, at most 0.98 degrees and
  0.124 dB over the corners with mismatch
- 14.6 dB voltage gain at 2.45 GHz into the combiner pair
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

Every figure comes from transistors. The polyphase filter is simulated from its extracted layout
(capacitance only), and every other block from its schematic with estimated wire loads. Typical figures are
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
     - 0.44
     -
     - 0.98
     - deg
     - B
   * - RMS amplitude error, worst frequency
     - no mismatch
     - 0.069
     - 0.069
     - 0.093
     - dB
     - A, X
   * - RMS amplitude error, worst frequency
     - with mismatch
     - 0.069
     -
     - 0.124
     - dB
     - B
   * - Mean voltage gain, input pins to combiner input
     - 2.45 GHz, no mismatch
     - 12.4
     - 14.6
     - 16.4
     - dB
     - A, X
   * - Mean voltage gain, input pins to combiner input
     - 2.45 GHz, with mismatch
     - 14.0
     -
     - 14.9
     - dB
     - B
   * - Mean voltage gain, input pins to combiner input
     - 2.3 GHz, no mismatch
     - 14.8
     - 15.2
     - 15.2
     - dB
     - A
   * - Mean voltage gain, input pins to combiner input
     - 2.7 GHz, no mismatch
     - 13.3
     - 13.8
     - 13.9
     - dB
     - A
   * - Active power, worst state
     -
     - 17.6
     - 22.2
     - 28.0
     - mW
     - A, X
   * - VDDA and IREF current, PD high
     -
     - 1.37
     - 1.93
     - 2.21
     - uA
     - C, X
   * - Wake-up to 0.2 dB and 1 degree after PD falls
     - states 0 and 8
     - 74.3
     - 75.6
     - 80.6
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
     - 13.8
     - 14.1
     - 14.5
     - dB
     - C
   * - Input 1 dB compression, available power
     - 2.45 GHz, state 8
     - -23.9
     - -23.4
     - -22.5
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
     - 0.15
     - 0.15
     - 0.80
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

Every run was made on the tree after the buffer's base bias was referred to VDDA and the filter was redrawn:

- A: ``make figures`` (``python3 -m phaseshifter.figures``), which runs the states bench at the three corners
  and the wake-up bench at tt (states 0 and 8) without mismatch.
- B: the ``signoff run`` of a fresh-clone ``.ci/run``, whose states bench runs ten mismatch samples at each
  corner.
- C: ``signoff sim signoff/phaseshifter.toml noise powerdown rf_chain compression --corner tt,slow_cold,fast_hot
  --samples 0``.
- D: ``signoff sim signoff/phaseshifter.toml wakeup --corner slow_cold,fast_hot --at state=0,8 --samples 0``.
- E: the switching bench in that ``signoff run`` (0 state faults at every corner).
- F: that ``signoff run`` for the decoder's RTL bench, its gate-level run and its flow.
- X: ``make crossings`` (``doc/crossings.rst``).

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

The drawn polyphase filter, 14,914 um2 in the signoff run of its own configuration (``signoff/ppf.toml``, DRC
clean and LVS matched). ``doc/ppf_layout.rst`` describes its floorplan.

.. image:: ppf_layout.png
   :width: 60%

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
   * - Output settled after a state change
     -
     - 25
     - ns
   * - Output settled after PD falls
     -
     - 80.6
     - ns

The register loads STATE on the rising edge of STROBE, and all twelve DAC code bits change together on that
edge. RST_N is asynchronous and clears the register to state 0, which gives the DAC codes a defined start.
The decoder's flow is timed against the STROBE period and the STATE window above at the slow and fast corners
with a 5% derate, with the level shifters as its load.

The settling after a state change is counted from the rising edge of STROBE. The register's outputs settle
within 5 ns of the edge at the slow corner, as the decoder's flow constrains them. The DAC codes then drive
the vector cells through level shifters, which flip in 0.6 to 2.1 ns, and the tail currents settle to 1%
within 2.3 ns of the code edge (level_shift_switch block bench, slow_cold). RST_N must rise at least 1.5 ns
before a STROBE edge that is meant to load.

Power-down and wake-up
----------------------

With PD high the bias block opens IREF and pulls every mirror's gate or base to its off rail, so the macro draws
no current from the reference. The state register on VDDL keeps its value, and the macro wakes at the state last
loaded. The VDDA current in power-down is 1.84 to 1.93 uA over the corners (run C) and 1.37 to 2.21 uA over
the crossings (run X), counted at the VDDA pin plus IREF.

The buffer's base bias VB_RF hangs 0.9 V below VDDA from an rppd and a sink on the tail mirror. With PD high
the sink is off and the buffer's bases rise to VDDA with its collectors, so no npn13G2 of the macro sees more
than 0.46 V between collector and emitter in power-down. After PD falls no npn13G2 carries more than a tenth of
its settled current above 1.46 V (runs A, D and X).

After PD falls the output is within 0.2 dB and 1 degree of its settled value in 74.3 to 80.6 ns over the
corners (runs A and D), and within 74.4 to 79.6 ns at state 0 over the crossings. The slowest path is the DAC
gate lines, which start from VSS and charge the gate capacitance of both arrays. The DAC full scale settles to
1% in 80 to 81 ns after PD falls (bias_wake block bench).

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
as routed to the analog core. ``doc/decoder.rst`` describes it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - RTL bench in Icarus: outputs that differ from the code table, over the 64 states
     - 0
     - F
   * - Output bits unknown after reset
     - 0
     - F
   * - The same bench on the routed gate netlist with the kit's cell models: failures, states checked, unknown outputs
     - 0, 64, 0
     - F
   * - Routing DRC, antenna, slew, capacitance and fanout violations
     - 0
     - F
   * - Worst setup or hold slack, slow and fast corners, 5% derate
     - 0.78 ns
     - F
   * - Cells, area and outline
     - 112 cells, 1410 um2, 103 um square
     - F


Four-element array
------------------

We take a uniform four-element array at half a wavelength at 2.45 GHz, steered from -60 to +60 degrees in
0.5 degree steps, with each element set to the state nearest its phase at 2.45 GHz. The beam direction is the
peak of the array factor, with no element pattern. The pointing error is the distance from where an exact 6-bit
shifter in every channel points the beam, worst over 2.3 to 2.7 GHz and the steering angles.

``make beam`` runs the model alone at each corner (``model_band``) and the states bench with four mismatch
samples at each corner (``--samples 4``, the same seeds at every corner), with the filter extracted and the other
blocks schematic, and ``python3 -m phaseshifter.beam_records`` makes every case from them. With four samples,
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
     - 0.75
     - 0.80
     - 0.83
   * - The same four samples, each channel calibrated once at 2.45 GHz
     - 0.32
     - 0.34
     - 0.44

The worst case is 0.83 degrees, at fast_hot, 2.3 GHz and 59.5 degrees, with the four mismatch samples as the
four channels and no calibration. Most of it comes from the channels' own offsets, which shift every state of a
channel alike. At 2.45 GHz the phases of the four samples' state 0 spread over 2.0 to 2.4 degrees, depending on
the corner, and their mean gains over 0.17 dB. With each channel divided by one complex number at 2.45 GHz (its
state 0 phase and its mean gain), which is the calibration an array makes of its channels, the worst falls to
0.44 degrees, and what remains is each channel's own spread over the states and its drift over the band. The
model holds no I/Q imbalance, so the mismatched channels come from the transistors' own sweeps and never from
the model. The exact 6-bit shifter itself squints by up to 8.5 degrees at the band edges, because a phase
shifter holds its phase rather than its delay across the band. These figures come from ``make beam JOBS=4``
(through ``make figures``) on the tree after the buffer's base bias was referred to VDDA and the filter was
redrawn.

``doc/beam.txt`` lists every case with the frequency, the angle and the order of the samples where it is worst,
and ``python3 -m phaseshifter.beam PHASORS --table FILE --plot FILE`` repeats the single-set calculation on any
phasor file or states bench run folder.

.. image:: beam.png
   :width: 70%

Model
-----

A Verilog-A model of the macro (``model/phaseshifter.va``), compiled with OpenVAF, holds the buffer gain, the
two filter stages as the equations of section 3.2.2.1 of the thesis "Research on microwave control circuit
technology for improving the performance of active electronically steered array antennas", each vector cell as
Gm(IA) - Gm(IB) with Gm(I) and its phase tabulated from a sweep of the tail current, the DAC weights and the
output stage. It is meant for AC analysis only. The model bench takes every parameter from block simulations
at the corner being judged, with the filter extracted, and fits none of them to the 64-state result of the
transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - RMS phase error, model (deg)
     - 0.424
     - 0.525
     - 0.680
   * - RMS phase error, transistors (deg)
     - 0.433
     - 0.533
     - 0.691
   * - Largest difference of the two RMS phase error curves over the band (deg)
     - 0.009
     - 0.008
     - 0.012
   * - Largest difference of any state's phase step, model against transistors (deg)
     - 0.082
     - 0.092
     - 0.127
   * - The same for the bare code table, with no circuit (deg)
     - 0.261
     - 0.736
     - 1.002

The specification requires agreement of the RMS phase errors within 0.3 degrees at tt. The code table's own
0.42 degrees dominates both RMS figures, so a project row also holds the largest per-state difference at tt to
0.12 degrees, well under the bare table's figure. The figures come from
``signoff sim signoff/phaseshifter.toml model --corner tt,slow_cold,fast_hot -j 1`` as recorded in
``doc/model.rst``, and the tt figures are those of the ``signoff run`` of run B. The model also carries the
longer records: the beam calculation above, and the RMS errors from 2.0 to 3.0 GHz at the three corners
(``make model-band``) and from -20 to 85 C at tt (``make model-temperature``), which ``doc/model.rst`` lists.
