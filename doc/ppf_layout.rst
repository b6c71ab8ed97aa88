Polyphase filter layout
=======================

The polyphase filter is the one drawn block of the macro. ``layout/ppf.py`` draws it with klayout.db from the
kit's PCells (cap_cmim, rppd and the sg13_hv_nmos tails) and the kit's fixed npn13G2 cell from sg13g2_pr.gds,
and writes ``build/layout/ppf.gds`` (``make layout``, about 4 s). The script reads the device sizes and the
wiring from ``circuit/ppf.sp``, which is also the LVS reference, and stops if the netlist no longer matches the
wiring it draws. ``make picture`` writes ``doc/ppf_layout.png`` from the GDS.

.. image:: ppf_layout.png
   :width: 60%

Floorplan
---------

- Four quarters, each the first turned by 90 degrees, so that every phase sees the same wiring. Quarter k holds
  phase k and its partner phase k + 2 shares the arm rows, so each pair's nets meet in the centre.
- Each arm holds two abutted npn13G2 rows, one a stage, in the order dummy, A, B, B, A, dummy. Each transistor
  has two of its four devices in one arm and two in the opposite arm, so every pair is interleaved with its
  partner and has its centroid at the centre of the filter. Dummies have every terminal on VSS and are dropped
  by LVS.
- Each capacitor's four units sit in a 2 by 2 block around the block's centre, and the two capacitors of one
  differential path (C1A and C1B for I, C1C and C1D for Q, and likewise in the second stage) sit in opposite
  quarters. A linear gradient across the filter then moves the two halves of each path by equal and opposite
  amounts, which cancels to first order in the differential response, and leaves the I and Q paths the same
  mean value. The units are not interleaved with those of other capacitors, so a gradient does convert a
  little of the differential signal to common mode.
- Each tail is drawn as two halves (ng = 6 each), one in each arm of its pair.
- A VSS guard ring, then rings for VGT, INN, CM1, INP and CM2. CM1 runs between the two input rings to keep
  their coupling down. The outputs IP, IN, QP and QN are labelled at the edges on Metal4. In the centre the I
  nets cross on Metal4 and Metal5 and the Q nets on Metal2 and Metal3, the only asymmetry of the plan.

The cell is 139.7 um square (19,732 um2).

Checks and extraction
---------------------

``signoff run signoff/ppf.toml`` gives zero DRC errors in the kit's KLayout deck, an LVS match of 78 devices
and 10 ports after parallel devices are merged and dummies dropped, and 597 fF of wiring capacitance (C only).
Extraction puts 30 to 36 fF on each filter output, balanced between phases within 0.4 fF, about 105 fF on each
input and 20.6 fF between the two inputs.

The filter's own row holds its I/Q phase error, driven by the buffer and loaded by both vector cells. With the
capacitor units at 10.25 um and the bias block on the PTAT reference, ``signoff sim signoff/ppf.toml
quadrature`` (extracted) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - I/Q phase error (deg)
     - I/Q gain error (dB)
   * - tt
     - 0.12
     - 0.03
   * - slow_cold
     - 0.54
     - 0.02
   * - fast_hot
     - 0.77
     - 0.14

The row is at most 1.6 degrees. A sweep of the unit from 9 to 11 um in a copy of the tree, made while the bench
still had a stand-in PTAT bias in place of the bias block, put the best centring between 10.25 and 10.5 um (0.77
and 0.84 degrees at the worst corner) and left DRC and LVS clean at every size.

The planted fault ``fault_layout_unit`` (``tests/faults/layout_unit.patch``) draws the four units of one
second-stage capacitor at 0.9 of their width and length. LVS catches it on size.
