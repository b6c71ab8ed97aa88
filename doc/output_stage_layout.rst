Output stage layout
===================

The output stage holds the summing load, the AC coupling into the output pair, the rppd-loaded npn13G2 pair and
its tail. ``layout/output_stage.py`` draws it with klayout.db from the kit's PCells (rppd, cmim and the
sg13_hv_nmos tail) and the kit's fixed npn13G2 cell from sg13g2_pr.gds, and writes
``build/layout/output_stage.gds``, or the path in ``OUTPUT_STAGE_GDS`` when that is set. The script reads the
sizes and the wiring from ``circuit/output_stage.sp``, which is also the LVS reference, and stops if the netlist
no longer has the devices and nets that it draws.

.. image:: output_stage_layout.png
   :width: 90%

Floorplan
---------

The pair sits at the centre, between the two 2 pF coupling capacitors. Every device on the left has its partner
at the mirrored place on the right (CP and CN, RSP and RSN, and so on), and the common drop RCM lies on the axis.

- The eight npn13G2 cells form two abutted columns of four rows, QP as A and QN as B. The left column reads
  A B B A from the bottom and the right column B A A B, so both transistors have their centroid at the centre of
  the array and the right column is the left one with A and B exchanged. A dummy closes each row at either end,
  with every terminal on VSS, and LVS drops it.
- Each transistor has a Metal3 stub for its collector, base and emitter, which runs to a Metal4 bus over its own
  column. Every net therefore has one bus in each column, and the bus of a net on the right lies at the mirrored
  place of its partner's bus on the left. The two buses of a net meet on Metal3 below the array (collectors and
  emitters) or above it (bases).
- On each side a collector bus runs next to the emitter bus that swings in phase with it, and the two collector
  nets sit at opposite ends of the bus group. This keeps the extracted OUTP to OUTN coupling at 0.5 fF.
- Each capacitor is fed at its inner edge. The top plate leaves on a TopMetal1 tab and a Metal3 line, which
  also takes the base bias resistor's end, and crosses to the base bus. The bottom plate is on the summing node
  and is tapped at its upper edge, next to the summing resistor.
- The common-mode resistors (RMP and RMN, 38 um) and the base bias resistors (RBP and RBN) stand between the
  capacitors and the array. Their SUMCM ends meet on one Metal1 line below the array.
- Below the array are the degeneration resistors under the emitter buses, the loads RLP and RLN, the common drop
  and the tail, which is drawn as two halves of ng = 16 on either side of the axis. One Metal2 bar takes both
  halves' drains, and two mirrored risers join it to the degeneration resistors.
- VDDA runs along the top over the summing resistors and down the axis on TopMetal1 to the common drop.
- A VSS guard ring closes the cell. SUMP and SUMN are labelled on Metal2 at the summing resistors, OUTP and OUTN
  on Metal3 at the loads, VGT on Metal2 at the left end of the tail's gate line, VDDA on the supply rail and VSS
  on the ring.

Every device is placed unturned and unmirrored, and the halves mirror in position only.

Size and devices
----------------

The cell is 115.7 um by 73.4 um (8494 um2), guard ring included.

.. list-table::
   :header-rows: 1

   * - Kind
     - Instances
     - Contents
   * - npn13G2
     - 16
     - eight of the pair (four Nx = 1 for each transistor) and eight dummies
   * - nmosHV
     - 2
     - the tail MT in two halves
   * - rppd
     - 11
     - RSP, RSN, RMP, RMN, RBP, RBN, REP, REN, RLP, RLN and RCM
   * - cmim
     - 2
     - CP and CN

Checks and extraction
---------------------

``signoff run signoff/output_stage.toml`` ends SIGNOFF PASS. It gives zero DRC errors in the kit's KLayout deck,
an LVS match of 22 devices and 7 ports after the dummies are dropped and the tail halves merged, and 210.1 fF of
wiring capacitance (C only). The load of each net in that extraction:

.. list-table::
   :header-rows: 1

   * - Nets
     - Load (fF)
     - To VSS (fF)
   * - SUMP, SUMN
     - 19.2, 19.2
     - 16.0, 16.0
   * - BP, BN
     - 20.0, 20.2
     - 7.9, 8.1
   * - EP, EN
     - 14.6, 14.8
     - 2.7, 2.7
   * - OUTP, OUTN
     - 11.6, 11.8
     - 3.5, 3.5

The summing nodes' load is mostly the bottom plates. BP and BN see 3.7 fF to each other, and each collector
sees about 4.6 fF to the emitter that moves with it. Magic puts each rppd body on a floating net of its own, so
the body's capacitance to VSS (below 1 fF for most resistors here) is not counted on the resistor's terminals.

The block's row is the gain from the summing node to the combiner pair's input at 2.45 GHz (``benches/output.sp``),
with the stage driven by both vector cells at state 8 and loaded by the combiner pair. The row asks for at least
5.5 dB. The extracted figures are from the signoff run above. The schematic figures are from
``signoff sim signoff/output_stage.toml output --corner CORNER --schematic``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted (dB)
     - Schematic (dB)
   * - tt
     - 6.33
     - 6.53
   * - slow_cold
     - 6.36
     - 6.58
   * - fast_hot
     - 6.23
     - 6.41

The layout costs 0.18 to 0.22 dB, which leaves 0.73 dB of margin at fast_hot.

Nx = 1 split
------------

Each output transistor was one npn13G2 with Nx = 4. It is now four Nx = 1 instances, one for each drawn cell, and
the cell's own estimated wire loads (14 fF on each summing node and 5 fF on each base) are gone, because the
extraction now supplies them. The routes between blocks stay in ``circuit/route_loads.sp``. We ran
``signoff sim signoff/phaseshifter.toml rf_chain --corner tt`` on the schematic before the change, with the split
alone, and with the split and without the wire loads:

.. list-table::
   :header-rows: 1

   * - Figure
     - Nx = 4
     - Four Nx = 1
     - Four Nx = 1, no wire loads
   * - output_gain_db
     - 6.506
     - 6.504
     - 6.525
   * - vector_gain_db
     - 14.178
     - 14.175
     - 14.502
   * - chain_gain_db
     - 14.619
     - 14.614
     - 14.963
   * - output_vce_v
     - 0.806
     - 0.806
     - 0.806
   * - output_noise_ohm
     - 376.4
     - 373.3
     - 371.4

The split moves no figure by more than 0.005 dB or 1% of the noise resistance. Without the wire loads the
schematic chain reads 0.33 dB high, because the summing nodes lose 14 fF each. Every macro row simulates the
extracted stage, which carries 19.2 fF on each summing node.
