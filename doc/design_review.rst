Design review
=============

The plan went through a review before any design work, with only the requirements and the plan as its input.
Each finding below came with a failing case worked by hand or with a short script. The table keeps the case,
its severity, the fix taken into the plan, and the bench or run that covers it now. Rows R9 and R10 come from
a second reading of the plan against the specification. Row R11 was found by the first mismatch runs of the
transistor-level macro. Its fix changed the architecture, so the revised plan went through the same review,
with the first-cut netlists as its input, and that review gave rows R12 to R14. Rows R15 to R26 come from a
review of the built macro (netlists, benches and run folders, layout, model, beam and logic), and rows R27 and
R28 from the review of the plan for drawing the signal path.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Mean gain closed at only 4.5 to 6.3 dB at tt once the second filter stage loaded the first and the
       summing load was set by a 0.3 V drop.
     - Blocks the mean gain row
     - Every gain computed with gm_eff and the loaded filter, filter loads at gm_eff R near 1.5, a 0.45 V
       common drop with a 290 ohm summing load, Nx = 8 vector devices, a degenerated output stage.
     - ``states`` (mean_gain at every corner); ``rf_chain`` block bench prints each stage's gain
   * - R2
     - The filter pole set with gm = IC/VT landed near 1.7 GHz (3.4 degrees RMS at tt), and RE moves by 27 %
       over the HBT corners, which the PTAT tail does not cancel.
     - Blocks the RMS phase error row
     - Filter devices Nx = 4, capacitors sized from the simulated gm_eff less the parasitics, pole spread
       budgeted from C and RE together.
     - ``rf_chain`` prints the I/Q phase and gain error over 2.3 to 2.7 GHz at each corner; ``states``
   * - R3
     - The vector cell weight Gm(IA) - Gm(IB) is not linear in IA - IB once RE and high injection act;
       at Nx = 1 that alone costs 1.34 degrees RMS.
     - Blocks RMS phase error and model agreement
     - Vector devices Nx = 8, and the model tabulates Gm(I) from a tail current sweep.
     - ``vector_dac`` block bench (Gm against tail current); the model row once the model exists
   * - R4
     - In power-down IREF kept flowing to VSS, 119 uA per channel at fast_hot, hidden because only the VDDA
       pin was metered.
     - Blocks the power-down row
     - PD opens IREF and clamps every mirror off, the bench reference has finite compliance from VDDA, and
       the figure counts the VDDA pin plus the IREF pin.
     - ``powerdown`` (supply_current_ua); ``bias_*`` block benches
   * - R5
     - No bench switched a level shifter. Every operating point sets the latches by Newton, so a shifter
       that cannot flip from 1.14 V at slow_cold would pass every row.
     - Function rows could pass on a failing circuit
     - The function rows use a transient that toggles each of the 12 code bits both ways and compares each
       settled phasor with its ideal phase and with its own AC response.
     - ``switching`` (state_faults) at every corner; ``level_shift`` transient in the ``vector_dac`` bench
   * - R6
     - Two planned faults failed no row (DAC bits 0 and 1 exchanged, a first-stage capacitor at half value).
     - Faults check
     - Bits 3 and 4 exchanged in the DAC (function row), the DAC's top bit drawn at bit 3's size (the model's
       RMS phase error), an index slip that merges eight filter capacitor units (LVS), and the decoder's Q
       sign inverted in one quadrant (decoder bench).
     - ``fault_dac_bits``, ``fault_dac_msb`` and ``fault_decoder_sign`` in ``signoff/phaseshifter.toml``, and
       ``fault_layout_unit`` in ``signoff/ppf.toml``
   * - R7
     - Settling a current to 0.2 dB takes about six time constants, so two 40 ns nodes in cascade already
       take 316 ns.
     - Costs wake-up margin
     - The time constants along any bias path add up to no more than 30 ns.
     - ``wakeup`` at every corner; ``bias_*`` block bench prints the settling times
   * - R8
     - The stretch rows sat at their limits: four undegenerated pairs at 30 mV peak compress by 1 to
       1.6 dB at -25 dBm, and the noise figure came to 14 to 15 dB.
     - Stretch rows
     - About 20 mV peak per undegenerated pair, buffer loss ahead of the filter, gain taken after the vector
       cells.
     - ``compression`` and ``noise``; ``rf_chain`` prints each stage's peak swing at -25 dBm
   * - R9
     - No bench drives the decoder together with the analog core. With the magnitude buses joined in
       reversed bit order, state 4 gives 14.6 degrees instead of 22.5, state 0 stays right, and every row
       that drives the core's code ports directly still passes.
     - Function rows could pass on a wrongly joined macro
     - A top cell joins the routed decoder netlist to phaseshifter_core, and the switching bench drives
       STATE, STROBE and RST_N of that cell instead of the code ports.
     - Built: ``circuit/phaseshifter_top.sp`` joins the routed decoder (``make decoder``) to the core, and
       ``switching`` (state_faults, every corner) loads the sequence through STATE, STROBE and RST_N.
   * - R10
     - Wake-up had no independent settled value. Taking the end of the record as settled lets a slow tail
       pass: 0.5 dB x exp(-t/1 us) ending 600 ns after PD falls reads as 55 ns instead of 916 ns.
     - Wake-up row could pass on a slow circuit
     - The settled phasor comes from a second transient in the same state that starts from the PD-low
       operating point, and the figure is the last time the output lies outside either tolerance. A record
       that ends while still outside is refused.
     - ``wakeup``; the slow-tail case is a test of the wake-up measurement

   * - R11
     - The first cut was DC coupled from the buffer collectors to the output stage, and the kit's npn13G2
       mismatch model varies each device's area by 10 % (one sigma) whatever its Nx, about 2.5 mV of VBE. In
       three fixed-seed samples at fast_hot the vector cell inputs sat up to 41 mV apart and the summing node
       up to 187 mV, which unbalanced the vector pairs and the output pair. Over ten samples a corner the RMS
       phase error was 1.3 to 30.9 degrees (12 of 30 outside) and the amplitude error 0.13 to 9.8 dB.
     - Blocks the RMS phase and amplitude error rows
     - Built: the vector cells and the output stage are AC coupled (2 pF cap_cmim, 5 kohm rppd to the
       common mode of the stage ahead), and the buffer and filter transistors are each four Nx = 1 devices.
     - ``states`` with ten samples at every corner (rms_phase_error, rms_amplitude_error); ``offsets``
       block bench
   * - R12
     - The buffer's offset was left out of the revised plan. Its single Nx = 4 pair gives 3.7 mV sigma, and
       about 1.5 times that reaches both second-stage pairs, where it multiplies the pairs' own difference
       in the I-versus-Q gm, 2 Vc (aI - aQ)/(2VT)^2: 4.6 % for a 13.5 mV common offset and a 4.6 mV
       difference, against a 2 % budget.
     - Costs 0.6 degrees of the 0.7 degree phase margin
     - Built: the buffer transistors are four Nx = 1 devices as well, and the second-stage imbalance is
       budgeted at 4 %.
     - ``offsets`` prints the buffer and filter offsets and the filter's I/Q errors per sample; ``states``
       with samples
   * - R13
     - Each DAC array had its own reference diode fed by its own PMOS mirror, so each full scale had about
       1.0 % sigma and the I/Q ratio about 1.4 %, 2.6 % at the worst of ten samples: 0.6 degrees RMS and
       0.12 dB.
     - Costs 0.6 degrees of phase margin
     - Built: one source diode and one cascode diode in the bias block feed the gate lines of both arrays,
       so the I/Q ratio rests on each array's 62 half-unit sources (about 0.15 % sigma). Gate width and
       current both doubled, which keeps the line's time constant.
     - ``offsets`` prints the ratio of the I and Q full scales per sample; ``dac_mismatch`` block bench
   * - R14
     - The vector pairs' own offsets were missing from the budget. A single Nx = 8 pair keeps 3.7 mV sigma
       after the coupling, and its weight IA sech^2(xA) - IB sech^2(xB) then leaks a fixed 1.5 % of full
       scale into every state at 2.5 sigma, about 1.05 degrees RMS; a few percent of ten-sample runs at
       fast_hot would exceed 2.5 degrees.
     - Blocks the RMS phase error row in a few percent of runs
     - Built: each vector transistor is four Nx = 2 devices, which halves the offset and quarters its
       gm loss.
     - ``states`` with samples; ``offsets`` prints the vector inputs' offsets
   * - R15
     - The buffer's base bias VB_RF was referred to ground while its collectors hang from VDDA, so with PD
       high every buffer npn13G2 sat at VCE = VDDA, past vce_max (1.6 V) and BVCEO (about 1.7 V), and after
       PD falls the tails conducted before VB_RF had settled.
     - Reliability at every wake-up; no row failed
     - Built: VB_RF hangs 0.9 V below VDDA from a 3 kohm rppd with a sink of six tail units on VGT, and the
       old pull-down in power-down is gone. The old bias gives 2.62 V with PD high and 2.57 V while
       conducting at fast_hot, the new one 0.24 to 0.46 V and at most 1.46 V over the corners and crossings.
     - ``wakeup`` prints the highest VCE of any npn13G2 while it carries more than a tenth of its settled
       current and with PD high, held to 1.5 V by the project rows npn_vce_waking and npn_vce_powered_down;
       ``make crossings``
   * - R16
     - The model agreement row compares two RMS figures that the code table's 0.42 degrees dominates. The
       bare table, with no circuit at all, agrees with the transistors within 0.007 degrees at tt.
     - The model was only weakly shown to be right
     - Built: the model bench prints the largest per-state difference of the phase and amplitude steps
       between the model and the transistors, and the bare table's figures beside them. A per-state
       difference in the filter's Q/I ratio led to the vector cells' input load being tabulated by DAC
       magnitude.
     - ``model`` (project row model_state_difference at tt, 0.12 degrees, against the bare table's 0.22)
   * - R17
     - The beam pointing error was quoted at tt with one set of phasors in all four channels (0.16
       degrees); fast_hot and mismatched channels give more.
     - Headline figure optimistic
     - Built: ``make beam`` runs at every corner from the model and with four mismatch samples of the
       transistors as the channels, and the datasheet quotes the worst case.
     - ``make beam`` records (``doc/beam.txt``)
   * - R18
     - The filter's four-fold rotation turned every device with its quarter, so I/Q balance rested on
       orientation effects that no kit model holds, and the capacitor units of a differential pair sat about
       90 um apart.
     - Silicon I/Q balance; invisible to simulation
     - Built: every device of the filter is placed unturned and unmirrored, the I and Q pairs share rows,
       and each stage's capacitor units form one common-centroid row.
     - ``tests/test_layout.py`` reads the built GDS and checks one orientation for every matched
       device; LVS and the quadrature row in ``signoff/ppf.toml``
   * - R19
     - The routed decoder was checked against the code table in three states only, and its reset was never
       exercised in transistors.
     - Coverage
     - Built: the RTL testbench also runs on the routed gate netlist in Icarus, and the switching transient
       resets the decoder while state 47 is held (R26).
     - ``flow`` (project rows on the gate-level failures, states checked and unknown outputs);
       ``switching`` (function rows)
   * - R20
     - The planted layout fault scaled one capacitor by 0.9 in an explicit line, which no designer would
       write.
     - The fault tested nothing real
     - Built: the capacitor placement loop counts its units from 0 instead of 1, so eight units merge in four
       pairs.
     - ``fault_layout_unit`` in ``signoff/ppf.toml`` (LVS)
   * - R21
     - The bench's PTAT reference mirror drew mismatch in the sampled rows (IREF 99.73 to 100.38 uA over four
       samples at tt).
     - Bench error, small
     - Built: mm_ok=0 on the reference's MOS devices. IREF is now 99.942 to 99.945 uA over three samples
       (``signoff sim signoff/phaseshifter.toml bias_dc --corner tt --samples 3``).
     - ``states`` with samples
   * - R22
     - No crossing paired the highest VDDA with the lowest VDDL, and the datasheet's minimum and maximum
       columns were contradicted by crossings that its operating conditions allow.
     - Datasheet wrong at allowed conditions
     - Built: that crossing and the buffer's lowest-tail crossing are added, every crossing was rerun after
       the changes, and the datasheet's limits cover the crossings.
     - ``make crossings``, ``doc/crossings.rst``, and ``make ports`` for the datasheet's port and supply rows
   * - R23
     - The nets from the routed decoder to the core carried no estimated wire load.
     - Coverage, small
     - Built: estimated loads on the twelve code nets, STROBE and RST_N in the top cell.
     - ``switching``
   * - R24
     - A gate-level run with the kit's specify blocks merely stripped leaves every flip-flop output unknown,
       because only the specify block drives the delayed_X nets that feed each cell's primitive.
     - Breaks the gate-level check
     - Built: the flow bench strips the specify blocks and replaces each delayed_X net by its pin X.
     - ``flow`` (gate-level rows, which pass on the routed decoder)
   * - R25
     - A beam with four mismatch samples taken from the model shows no mismatch, because the model holds one
       parameter set for I and Q.
     - A deliverable figure understated
     - Built: the mismatched channels are the transistors' own 64-state sweeps of four samples.
     - ``make beam`` records
   * - R26
     - A reset pulsed while state 47 is held and followed by a strobe to state 0 ends in state 0 whether or
       not the reset reaches a flip-flop.
     - A check that cannot fail
     - Built: the reset replaces the last strobe. RST_N is asserted with state 47 held and STROBE low, and the
       state after it must be state 0.
     - ``switching`` (function rows)
   * - R27
     - The drawn buffer's and output stage's gain rows at -10 dB and 5 dB needed 20 times the cells' own
       wire estimates to fail.
     - Locked rows that catch nothing
     - Locked at -9.5 dB and 5.5 dB. Built: the buffer, vector cells and output stage are drawn, and each
       has its own configuration with its locked row on its extracted layout.
     - ``signoff run`` of ``signoff/rf_buffer.toml`` and ``signoff/output_stage.toml``
   * - R28
     - Moving route loads from the leaves into the core would drop them from every deck that builds the
       chain from leaves.
     - Model and block figures would stop describing the macro
     - Built: ``circuit/route_loads.sp`` holds the wire part of the routes between the blocks. The core,
       the offsets bench's copy of the core, the chain bench, the filter's quadrature bench and the model's
       chain deck each instantiate it, and the leaves keep only the estimates inside a cell until it is
       drawn. The states bench and the model bench at tt gave the same figures before and after the move.
     - The model bench, the chain bench and the drawn blocks' benches

Found sound in the first review: the quantised code table (0.42 degrees, 0.07 dB), the constant-current DAC
steering, the phase error sensitivities, the power budget, DAC headroom at slow_cold, VCB near zero through the
chain, the decoder's input window and reset order, and the CPU time of the locked rows.

Found sound in the review of the revision: the split filter in layout (one emitter a drawn device, so the
mismatch draws stay separate after extraction), passive mismatch, base-current drops, the coupling networks
(0.4 degrees of high-pass lead common to every state, about 0.25 dB of loading), the switching bench with a
summing-node step, wake-up with both plates of each coupling capacitor moving together, headroom, and
power-down.

Found sound in the review of the built macro: the benches' source impedance, combiner load, PTAT reference and
supplies, the states bench's extraction (recomputed independently from the raw AC data), power, power-down
current from a transient, wake-up against an independent settled run, the noise figure, input P1dB, DC
headroom with PD low, the mismatch libraries and seeds, the filter's extraction in every macro row, the model's
equations, the beam calculation and the decoder's mapping, constraints and derate.

Found sound in the review of the plan for drawing the signal path: VB_RF referred to VDDA (buffer VCE, the
sink's drain, supply ripple, wake-up, power-down, gain, noise figure and P1dB), the split of the vector
transistors into Nx = 1 kit cells, the vector cell's leakage row, and the slip of the planted layout fault.
