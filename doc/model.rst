Verilog-A model
===============

The model of the macro is ``model/phaseshifter.va``, a small-signal circuit of transconductances, resistors and
capacitors that OpenVAF compiles for ngspice. It is meant for AC analysis only. Each internal node holds the
differential voltage of one pair of nodes of the macro (P less N), and each node equation is the difference of
the KCL equations of that pair, so the element values are those of the single-ended circuit. The output is
driven as +V/2 and -V/2, and the transfer of a state is (v(out_p) - v(out_n)) / (v(rfin_p) - v(rfin_n)) as in
the states bench. The code of a state is given by four instance parameters (``i_sign``, ``i_mag``, ``q_sign``,
``q_mag``), which the model steers to the vector cells' tails as the DAC does.

Every parameter comes from block simulations that the model bench runs at the corner being judged. None is
fitted to the 64-state result of the transistors.

Equations
---------

With s = jw, V_in the input, V_B the buffer output and V_I1, V_Q1, V_I2, V_Q2 the filter outputs:

- Buffer: (1/r_buf + s c_buf) V_B + s c_1 (2 V_B - V_I1 + V_Q1) = gm_buf V_in.
- First stage: (1/r_1 + s cp_1) V_I1 + s c_1 (V_I1 - V_B) + s c_2 (V_I1 - V_Q2) = gm_1 V_B, and
  (1/r_1 + s cp_1) V_Q1 + s c_1 (V_Q1 + V_B) + s c_2 (V_Q1 - V_I2) = gm_1 V_B.
- Second stage: (1/r_2 + s cp_2 + Y_in(m_I)) V_I2 + s c_2 (V_I2 - V_Q1) = gm_2 V_I1, and
  (1/r_2 + s cp_2 + Y_in(m_Q)) V_Q2 + s c_2 (V_Q2 - V_I1) = -gm_2 V_Q1, where m_I and m_Q are the state's I and Q
  magnitudes and Y_in(m) = g_in(m) + s c_in(m) is the input of a vector cell at magnitude m.
- Vector cells: (1/r_sum + s c_sum) V_S = [Gm(I_IA) - Gm(I_IB)] V_I2 + [Gm(I_QA) - Gm(I_QB)] V_Q2, with
  Gm(I) = g(I) / (1 + s tau(I)).
- DAC: the chosen pair carries dac_chosen plus dac_half_b for every set magnitude bit b, the other pair carries
  dac_half_b for every clear bit, and a set sign makes pair B the chosen one.
- Output stage into the combiner pair: V_out = gain_out V_S / (1 + s tau_out).

The filter equations are the stage equations of the gm-C polyphase filter ("Research on microwave control circuit
technology for improving the performance of active electronically steered array antennas", Chapter 3, section
3.2.2.1, equations 3-4 and 3-5). The load Z_Ln of each stage is written out as its resistor, its parasitic
capacitance and the next stage's cross capacitors, and the signs follow the wiring of ``circuit/ppf.sp``, whose
second stage takes its Q output inverted. With the loads removed, each stage gives I and Q exactly 90 degrees
apart at gm_n / c_n and equal in amplitude, as in equations 3-9 and 3-13.

g(I) and tau(I) are tables of 13 points at tail currents 0, gm_step, ..., 12 gm_step, where 12 gm_step is the
DAC's full scale (every half source on one pair), and are interpolated linearly. The pole tau carries the phase
of Gm at 2.45 GHz, and g is the magnitude there times sqrt(1 + (w tau)^2).

g_in and c_in are tables of the 32 magnitudes, taken at 2.45 GHz. A cell's input depends on its state mainly
through the idle pair at full scale. At magnitude 31 every half source sits on the chosen pair, the other pair
carries no current, and its emitter floats to about 0.3 V below the base, where its base-emitter junctions hold
much less charge than those of a pair that carries even 25 uA. On the extracted cell the input then drops from
174.1 fF at magnitude 30 to 172.3 fF at magnitude 31 (175.1 fF at magnitude 0). Each filter output sees the load of its own
cell, so a state with one cell at full scale and the other near zero loads I and Q unequally. A hand run at tt of
a copy of the states deck that also saved the filter outputs showed the ratio of the Q and I outputs moving by up
to 0.19 degrees and 0.05 dB between states, which the model would otherwise miss.

Note that OpenVAF does not group ``a / b % c`` from the left, so the model takes the code bits by shift and mask.

Block simulations
-----------------

The model bench (``python3 -m phaseshifter.model``) writes three decks into its run folder, each on the corner's
models and netlist (``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``), so the filter is the extracted layout:

- ``chain``: the bias block on the PTAT reference, the buffer, the filter, both vector cells on two dac_array at
  state 8, the output stage and the combiner pair, from a 100 ohm source. One AC sweep from 2.0 to 3.0 GHz
  (10 MHz steps) records the differential voltages of every node above and the tail currents, and a cap_cmim of
  the filter's unit size beside the chain gives the unit capacitance at the corner. The tails come from real
  DACs rather than bench sources, so they always lie within the Gm table, whose top is the DAC's full scale.
- ``dac``: one dac_array on the bias block, its tails held at the vector emitters' level from the chain, at
  magnitudes 0, 1, 2, 4, 8 and 16 with the sign clear.
- ``vector``: one vector cell from a 100 ohm source, collectors and bias at the chain's levels, pair A swept over
  the 13 table currents and pair B off, with an AC point at 2.45 GHz for each.
- ``load``: one vector cell on a dac_array and the bias block, from a 100 ohm source with collectors and bias at
  the chain's levels, at each of the 32 magnitudes with the sign clear, with an AC point at 2.45 GHz for each. Its
  input admittance is the current from the source over the voltage at the cell's pins. The DAC sets both tails,
  because the idle pair's emitter level, and so its junction capacitance, depends on what holds that node. In a
  hand run at tt, a bench current source of zero gave 104.5 fF at full scale, and the DAC gives 105.3 fF.

The fits are linear least squares over the chain's 101 frequencies:

- c_1 and c_2 are the number of units in each cross branch of the filter netlist times the unit capacitance. The
  bench stops if the eight branches differ in count or unit size.
- With c_n known, the node equations of each stage give gm_n, r_n and cp_n, and the buffer's node equation gives
  gm_buf, r_buf and c_buf. The chain runs at state 8, magnitude 22 in both cells, so the cells' inputs at that
  magnitude are taken off the second stage's node equations first, and r_2 and cp_2 are the filter's own.
- The summing node's load is the measured V_S over the cells' current, which the Gm table gives from the metered
  tail currents and the measured V_I2 and V_Q2. The output stage is V_out over V_S.
- Half 1 of every DAC bit always sits on the chosen pair, so only their sum (dac_chosen) can be seen at the
  ports. dac_half_b is the current that moves from TAILB to TAILA when magnitude 2^b is set, and the bench stops
  if the two sides differ by more than 1 %.

Parameters at tt (``signoff sim signoff/phaseshifter.toml model --corner tt,slow_cold,fast_hot -j 3``, with the
buffer, filter, vector cells and output stage extracted and the DAC arrays, level shifters and bias block from
their schematics). They are also the defaults of ``model/phaseshifter.va``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value at tt
     - Block simulation
   * - gm_buf, r_buf, c_buf
     - 9.70 mS, 122.9 ohm, 206 fF
     - chain, buffer node
   * - gm_1, r_1, c_1, cp_1
     - 10.20 mS, 147.5 ohm, 637 fF, 111 fF
     - chain, first-stage nodes, with c_1 from the unit capacitor
   * - gm_2, r_2, c_2, cp_2
     - 9.99 mS, 153.2 ohm, 637 fF, 66.1 fF
     - chain, second-stage nodes, with the vector cells' inputs taken off
   * - gm_step
     - 129.0 uA
     - dac, full scale over 12
   * - gm_01, gm_06, gm_12
     - 2.22, 12.55, 23.51 mS
     - vector
   * - tau_01 to tau_12
     - 124.8 to 115.3 fs
     - vector, phase of Gm at 2.45 GHz
   * - c_in_00, c_in_22, c_in_30, c_in_31
     - 175.1, 174.8, 174.1, 172.3 fF
     - load
   * - g_in_00 to g_in_31
     - 208.8 to 207.5 uS
     - load
   * - dac_chosen
     - 774.2 uA
     - dac, magnitude 0
   * - dac_half_0 to dac_half_4
     - 24.97, 49.93, 99.87, 199.73, 399.45 uA
     - dac, magnitudes 1 to 16
   * - r_sum, c_sum
     - 269.1 ohm, 290 fF
     - chain, summing node
   * - gain_out, tau_out
     - 2.149, 17.9 ps
     - chain, output into the combiner pair

The Gm table at tt falls 11.7 % below a straight line through its first point at full scale, which is the
curvature that the model carries into the state weights. The fitted filter reproduces the chain's I/Q phase
within 0.044 degrees at tt (``filter_fit_deg``), 0.031 at slow_cold and 0.066 at fast_hot. The drawn vector
cells load the filter and the summing node more than their schematics did. Each cell's input carries its
coupling capacitors' bottom plates and wiring (c_in near 175 fF against 108 fF on the schematic), and each
collector about 84 fF against 47 fF, which c_sum (290 fF against 197 fF) and tau take up. The mean gain is
2.5 dB lower than on the schematic signal path, and the phase error did not move.

Agreement with the transistors
------------------------------

The bench sweeps the model's 64 states in one AC analysis (64 instances on one source, 2.3 to 2.7 GHz in 10 MHz
steps), checks them against the same network solved in Python (they must agree within 0.01 degrees and
0.001 dB), and then runs the states bench's own deck (``benches/states.sp`` with ``benches/states_codes.inc``,
included whole) at the same corner. Both sweeps go through ``phaseshifter.errors``. ``agreement_deg`` is the
largest absolute difference of the two RMS phase error curves over the band. The row ``model_agreement``
(at most 0.3 degrees) is judged at tt. The project row ``model_phase_error`` holds the model's own RMS phase
error at tt to the specification's 2.5 degrees.

The two RMS curves are dominated by the code table's own 0.42 degrees, so agreement there says little about the
circuit. The bench therefore compares the sweeps state by state as well. At each frequency the phase step of a
state is its phase against state 0, and its amplitude step is its gain against the mean over the 64 states.
``state_difference_deg`` and ``state_difference_db`` are the largest differences between the model's and the
transistors' steps over the 64 states and 2.3 to 2.7 GHz. ``table_state_difference_deg`` and
``table_state_difference_db`` are the same figures for the bare code table (the quantised I and Q weights of
``phaseshifter.codes``, with no circuit at all) against the transistors. The project row
``model_state_difference`` holds the model's phase figure at tt to 0.12 degrees, about half of the table's (given
in the results below), so that a model without the circuit's own state-to-state effects fails it. The previous
revision of the model, whose cp_2 held the cells' inputs at state 8 for every state, gave 0.151 degrees at tt on
the same measure, on the macro before VB_RF moved.

Results of ``signoff sim signoff/phaseshifter.toml model --corner tt,slow_cold,fast_hot -j 3``, no mismatch, with
the buffer, filter, vector cells and output stage extracted:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - RMS phase error, model (deg)
     - 0.423
     - 0.528
     - 0.677
   * - RMS phase error, transistors (deg)
     - 0.432
     - 0.531
     - 0.686
   * - Agreement (deg)
     - 0.008 at 2.30 GHz
     - 0.004 at 2.59 GHz
     - 0.009 at 2.41 GHz
   * - Largest phase step difference, model (deg)
     - 0.077, state 10 at 2.30 GHz
     - 0.080, state 55 at 2.70 GHz
     - 0.124, state 54 at 2.30 GHz
   * - Largest phase step difference, code table (deg)
     - 0.252
     - 0.714
     - 0.993
   * - Largest amplitude step difference, model and code table (dB)
     - 0.019, 0.049
     - 0.020, 0.069
     - 0.024, 0.098
   * - RMS amplitude error, model and transistors (dB)
     - 0.067, 0.069
     - 0.076, 0.076
     - 0.088, 0.091
   * - Mean gain at 2.45 GHz, model and transistors (dB)
     - 12.13, 12.10
     - 11.69, 11.65
     - 12.24, 12.21

The row ``model_state_difference`` names tt only, and this run with three corners judges it at each of them, so
it reports the row missed at fast_hot (0.124 degrees). At slow_cold and fast_hot the model's per-state difference
is largest at the band edge where the filter is furthest from its centre, and it stays below a seventh of the
table's. With only the filter extracted the same run gave 0.082, 0.092 and 0.127 degrees, and the first run of
this revision of the model, before VB_RF moved and the filter was redrawn, gave 0.061, 0.119 and 0.135 degrees.

Both sweeps write their phasors in the bench's run folder, ``model_phasors.csv`` and ``transistor_phasors.csv``
(header ``frequency_hz,state,real,imag``, one row a frequency and state). ``make model`` runs the bench at tt
into ``build/model_tt``, so the model's phasors are in ``build/model_tt/spec/model/tt/model_phasors.csv``.

Planted fault
-------------

``tests/faults/dac_msb.patch`` draws the half sources of bit 4 and their cascodes at bit 3's size (8 fingers
for 16). Applied by hand to a copy of the tree and run at tt, the model's RMS phase error is 5.70 degrees and
the transistors' 5.70 degrees (agreement 0.003 degrees), so ``model_phase_error`` fails. The dac simulation sees
dac_half_4 and the sum of the half 1 sources both fall by 200 uA, and the mean gain falls to 12.02 dB in the
model and 11.99 dB on transistors. The model follows the fault state by state (0.059 degrees), while the bare
code table now differs from the transistors by 9.35 degrees.

Records on the model
--------------------

``make model-band`` runs the model alone from 2.0 to 3.0 GHz at three corners (``model_band``), and
``make model-temperature`` runs it from 2.3 to 2.7 GHz at tt and 2.5 V from -20 to 85 C in 5 C steps
(``model_temperature``). Each run simulates its own blocks at its own temperature and writes its RMS curves in
its run folder, and ``python3 -m phaseshifter.model_records`` turns them into the tables below.

Over the band (model, fitted with the buffer, filter, vector cells and output stage extracted), from the
``model_band`` runs that ``make beam`` made:

.. list-table::
   :header-rows: 1

   * - Corner
     - RMS phase error, worst of 2.3 to 2.7 GHz (deg)
     - At 2.0 GHz (deg)
     - At 3.0 GHz (deg)
     - RMS amplitude error, worst of 2.3 to 2.7 GHz (dB)
     - Band within 2.5 deg
   * - tt
     - 0.42 at 2.30 GHz
     - 0.71
     - 0.51
     - 0.067
     - 2.00 to 3.00 GHz, the whole sweep
   * - slow_cold
     - 0.53 at 2.70 GHz
     - 0.43
     - 0.95
     - 0.076
     - 2.00 to 3.00 GHz, the whole sweep
   * - fast_hot
     - 0.68 at 2.30 GHz
     - 1.61
     - 0.42
     - 0.088
     - 2.00 to 3.00 GHz, the whole sweep

The RMS phase error stays within 2.5 degrees over the whole sweep at every corner, so the record gives no band
edge. The filter's centre moves down at slow_cold and up at fast_hot, which shows as the rise at the upper and
lower end of the sweep.

Over temperature at tt and 2.5 V (model, filter extracted and the other blocks from their schematics), from
``make model-temperature`` on the macro with VB_RF referred to VDDA and the redrawn filter, before the signal
path was drawn:

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - RMS phase error, worst (deg)
     - Worst frequency (GHz)
     - RMS amplitude error, worst (dB)
   * - -20
     - 0.428
     - 2.30
     - 0.068
   * - -15
     - 0.427
     - 2.30
     - 0.068
   * - -10
     - 0.427
     - 2.30
     - 0.068
   * - -5
     - 0.427
     - 2.30
     - 0.068
   * - 0
     - 0.426
     - 2.30
     - 0.068
   * - 5
     - 0.426
     - 2.30
     - 0.068
   * - 10
     - 0.425
     - 2.30
     - 0.068
   * - 15
     - 0.425
     - 2.30
     - 0.068
   * - 20
     - 0.424
     - 2.30
     - 0.068
   * - 25
     - 0.424
     - 2.30
     - 0.067
   * - 30
     - 0.424
     - 2.53
     - 0.067
   * - 35
     - 0.424
     - 2.53
     - 0.067
   * - 40
     - 0.424
     - 2.52
     - 0.067
   * - 45
     - 0.424
     - 2.52
     - 0.067
   * - 50
     - 0.424
     - 2.52
     - 0.067
   * - 55
     - 0.424
     - 2.51
     - 0.067
   * - 60
     - 0.424
     - 2.51
     - 0.067
   * - 65
     - 0.425
     - 2.50
     - 0.067
   * - 70
     - 0.425
     - 2.50
     - 0.067
   * - 75
     - 0.425
     - 2.50
     - 0.067
   * - 80
     - 0.425
     - 2.49
     - 0.067
   * - 85
     - 0.426
     - 2.49
     - 0.067


Over the 22 runs the RMS phase error moves between 0.424 and 0.428 degrees and the RMS amplitude error between
0.067 and 0.068 dB, so the PTAT tail current holds the filter in place over temperature as intended. The RMS
curve is nearly flat over the band, so its worst point moves from 2.3 GHz to mid-band from 30 C while its value
changes by less than 0.001 degrees.

Run times
---------

On one core, with other simulations running on the machine:

- ``signoff sim signoff/phaseshifter.toml model --corner tt -j 1``: 57 to 70 s, of which the transistor sweep
  takes 48 to 60 s and the block simulations, fits, compilation and model sweep about 9 s (the load deck 4 s).
  With the machine idle, the transistor sweep took about 25 s, and the whole bench 61 s on the repaired macro.
- ``make model-band``: 37 s for the three corners, two at a time.
- ``make model-temperature``: 113 s for the 22 temperatures, two at a time, and 48 s six at a time on the
  repaired macro.

Limits of the model
-------------------

- It holds no mismatch. A run with samples fits each sample's blocks, but one dac_array and one vector cell
  stand for both I and Q, and each filter stage is fitted as one symmetric stage.
- Only the sum of the half 1 DAC sources is measured. A slip in one half 1 source alone moves the model only
  through that sum.
- The Gm table is taken with pair B off, so the second pair's share of the base node is not in it. The
  per-state difference above includes what this costs.
- The input table is taken at 2.45 GHz as a conductance and a capacitance, and the filter's second stage is fitted
  as one symmetric stage with the cells' loads taken off at state 8.
