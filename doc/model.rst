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
- Second stage: (1/r_2 + s cp_2) V_I2 + s c_2 (V_I2 - V_Q1) = gm_2 V_I1, and
  (1/r_2 + s cp_2) V_Q2 + s c_2 (V_Q2 - V_I1) = -gm_2 V_Q1.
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

The fits are linear least squares over the chain's 101 frequencies:

- c_1 and c_2 are the number of units in each cross branch of the filter netlist times the unit capacitance. The
  bench stops if the eight branches differ in count or unit size.
- With c_n known, the node equations of each stage give gm_n, r_n and cp_n, and the buffer's node equation gives
  gm_buf, r_buf and c_buf.
- The summing node's load is the measured V_S over the cells' current, which the Gm table gives from the metered
  tail currents and the measured V_I2 and V_Q2. The output stage is V_out over V_S.
- Half 1 of every DAC bit always sits on the chosen pair, so only their sum (dac_chosen) can be seen at the
  ports. dac_half_b is the current that moves from TAILB to TAILA when magnitude 2^b is set, and the bench stops
  if the two sides differ by more than 1 %.

Parameters at tt (``signoff sim signoff/phaseshifter.toml model --corner tt``, filter extracted, other blocks
schematic):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value at tt
     - Block simulation
   * - gm_buf, r_buf, c_buf
     - 10.01 mS, 121.1 ohm, 273 fF
     - chain, buffer node
   * - gm_1, r_1, c_1, cp_1
     - 10.24 mS, 146.5 ohm, 637 fF, 83 fF
     - chain, first-stage nodes, with c_1 from the unit capacitor
   * - gm_2, r_2, c_2, cp_2
     - 9.98 mS, 147.8 ohm, 637 fF, 149 fF
     - chain, second-stage nodes, where cp_2 holds the vector cells' inputs
   * - gm_step
     - 129.0 uA
     - dac, full scale over 12
   * - gm_01, gm_06, gm_12
     - 2.31, 13.08, 24.49 mS
     - vector
   * - tau_01 to tau_12
     - 90.5 to 80.1 fs
     - vector, phase of Gm at 2.45 GHz
   * - dac_chosen
     - 774.2 uA
     - dac, magnitude 0
   * - dac_half_0 to dac_half_4
     - 24.97, 49.93, 99.87, 199.73, 399.45 uA
     - dac, magnitudes 1 to 16
   * - r_sum, c_sum
     - 269.2 ohm, 197 fF
     - chain, summing node
   * - gain_out, tau_out
     - 2.168, 14.6 ps
     - chain, output into the combiner pair

The Gm table at tt falls 11.7 % below a straight line through its first point at full scale, which is the
curvature that the model carries into the state weights. The fitted filter reproduces the chain's I/Q phase
within 0.045 degrees at tt (``filter_fit_deg``), 0.037 at slow_cold and 0.093 at fast_hot.

Agreement with the transistors
------------------------------

The bench sweeps the model's 64 states in one AC analysis (64 instances on one source, 2.3 to 2.7 GHz in 10 MHz
steps), checks them against the same network solved in Python (they must agree within 0.01 degrees and
0.001 dB), and then runs the states bench's own deck (``benches/states.sp`` with ``benches/states_codes.inc``,
included whole) at the same corner. Both sweeps go through ``phaseshifter.errors``. ``agreement_deg`` is the
largest absolute difference of the two RMS phase error curves over the band. The row ``model_agreement``
(at most 0.3 degrees) is judged at tt. The project row ``model_phase_error`` holds the model's own RMS phase
error at tt to the specification's 2.5 degrees.

Results of ``signoff sim signoff/phaseshifter.toml model --corner tt,slow_cold,fast_hot``, no mismatch, filter
extracted, other blocks schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - RMS phase error, model (deg)
     - 0.425
     - 0.533
     - 0.705
   * - RMS phase error, transistors (deg)
     - 0.429
     - 0.513
     - 0.680
   * - Agreement (deg)
     - 0.009 at 2.52 GHz
     - 0.020 at 2.70 GHz
     - 0.025 at 2.30 GHz
   * - RMS amplitude error, model and transistors (dB)
     - 0.067, 0.069
     - 0.074, 0.075
     - 0.090, 0.093
   * - Mean gain at 2.45 GHz, model and transistors (dB)
     - 14.52, 14.49
     - 14.16, 14.12
     - 14.54, 14.51

Both sweeps write their phasors in the bench's run folder, ``model_phasors.csv`` and ``transistor_phasors.csv``
(header ``frequency_hz,state,real,imag``, one row a frequency and state). ``make model`` runs the bench at tt
into ``build/model_tt``, so the model's phasors are in ``build/model_tt/spec/model/tt/model_phasors.csv``.

Planted fault
-------------

``tests/faults/dac_msb.patch`` draws the half sources of bit 4 and their cascodes at bit 3's size (8 fingers
for 16). Applied by hand to a copy of the tree and run at tt, the model's RMS phase error is 5.71 degrees and
the transistors' 5.70 degrees (agreement 0.008 degrees), so ``model_phase_error`` fails. The dac simulation sees
dac_half_4 and the sum of the half 1 sources both fall by 200 uA, and the mean gain falls to 12.01 dB in the
model and 11.98 dB on transistors.

Records on the model
--------------------

``make model-band`` runs the model alone from 2.0 to 3.0 GHz at three corners (``model_band``), and
``make model-temperature`` runs it from 2.3 to 2.7 GHz at tt and 2.5 V from -20 to 85 C in 5 C steps
(``model_temperature``). Each run simulates its own blocks at its own temperature and writes its RMS curves in
its run folder, and ``python3 -m phaseshifter.model_records`` turns them into the tables below.

Over the band (model, filter extracted):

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
     - 0.75
     - 0.52
     - 0.067
     - 2.00 to 3.00 GHz, the whole sweep
   * - slow_cold
     - 0.53 at 2.70 GHz
     - 0.44
     - 0.94
     - 0.074
     - 2.00 to 3.00 GHz, the whole sweep
   * - fast_hot
     - 0.71 at 2.30 GHz
     - 1.68
     - 0.42
     - 0.090
     - 2.00 to 3.00 GHz, the whole sweep

The RMS phase error stays within 2.5 degrees over the whole sweep at every corner, so the record gives no band
edge. The filter's centre moves down at slow_cold and up at fast_hot, which shows as the rise at the upper and
lower end of the sweep.

Over temperature at tt and 2.5 V (model, filter extracted):

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - RMS phase error, worst (deg)
     - Worst frequency (GHz)
     - RMS amplitude error, worst (dB)
   * - -20
     - 0.432
     - 2.30
     - 0.068
   * - -5
     - 0.429
     - 2.30
     - 0.067
   * - 10
     - 0.427
     - 2.30
     - 0.067
   * - 25
     - 0.425
     - 2.30
     - 0.067
   * - 40
     - 0.423
     - 2.30
     - 0.067
   * - 55
     - 0.421
     - 2.30
     - 0.067
   * - 70
     - 0.420
     - 2.30
     - 0.067
   * - 85
     - 0.419
     - 2.70
     - 0.067

The table shows every third of the 22 runs. Over all of them the RMS phase error moves between 0.419 and
0.432 degrees and the RMS amplitude error between 0.067 and 0.068 dB, so the PTAT tail current holds the filter
in place over temperature as intended.

Run times
---------

On one core, with other simulations running on the machine:

- ``signoff sim signoff/phaseshifter.toml model --corner tt -j 1``: 30 to 33 s, of which the transistor sweep
  takes about 25 s and the block simulations, fits, compilation and model sweep about 4 s.
- ``make model-band``: 14 s for the three corners, two at a time.
- ``make model-temperature``: 38 s for the 22 temperatures, two at a time.

Limits of the model
-------------------

- It holds no mismatch. A run with samples fits each sample's blocks, but one dac_array and one vector cell
  stand for both I and Q, and each filter stage is fitted as one symmetric stage.
- Only the sum of the half 1 DAC sources is measured. A slip in one half 1 source alone moves the model only
  through that sum.
- The Gm table is taken with pair B off, so the base loading of the idle pair is not in it. The agreement at
  the three corners, within 0.025 degrees, bounds what this costs.
