Input buffer layout
===================

The input buffer is drawn by ``layout/rf_buffer.py`` with klayout.db from the kit's PCells (cap_cmim, rppd and the
sg13_hv_nmos tail) and the kit's fixed npn13G2 cell from sg13g2_pr.gds. It writes ``build/layout/rf_buffer.gds``.
The script reads the device sizes and the wiring from ``circuit/rf_buffer.sp``, which is also the LVS reference,
and stops if the netlist holds a device it does not draw or wiring that differs from its own. The picture below
comes from ``klayout -zz -r layout/plot.py -rd cells=rf_buffer`` on the built GDS.

.. image:: rf_buffer_layout.png
   :width: 90%

Floorplan
---------

The cell is built about one vertical axis. We call QP (base BP, collector OUTN, emitter EP) transistor A and QN
transistor B. Every device and wire of the P half lies left of the axis, and the right half is its mirror image in
position with each net exchanged for its partner (BP for BN, OUTP for OUTN, EP for EN, RFIN_P for RFIN_N).

- The pair is four abutted rows of four npn13G2 cells. The two centre columns hold the transistors and a dummy
  closes each row at either end. From the bottom row up, the left column reads A B B A and the right column
  B A A B, so each column is ABBA, each row holds one A and one B, and both transistors have their centroid at
  the centre of the array. Dummies have every terminal on VSS and are dropped by LVS.
- Each row has three pairs of Metal3 tracks, for its bases below it, its emitters through it and its collectors
  above it. Collector stubs tap the device on its outer side and base stubs on its inner side, and every stub
  crosses its whole pair of tracks. The two nets of a pair change heights at the axis, one with a Metal3 jog and
  the other with a Metal4 bridge, so each takes the lower track for half its length. Alternate rows start the
  other way round, so the P and N nets take the jog equally often.
- Metal4 spines at the two ends of the array gather each net from the four rows, the P nets on the left and the
  N nets on the right. The emitter spines (8.2 um from the axis) run down to the degeneration resistors, the
  collector spines (10.05 um) up to the loads and the base spines (11.9 um) out to the coupling capacitors, so
  no spine crosses another.
- The loads RLP and RLN sit above the array on the collector spines, and the common drop RCM sits on the axis
  above them with VDDA at its top end.
- REP and REN sit below the array on the emitter spines. The tail is drawn as one 24-finger device centred on the
  axis below them, with its drains on a Metal2 bar (TAIL), its gate line (VGT) above the fingers and its sources
  on a VSS bar that runs down to the ring at both ends.
- The coupling capacitors fill the two flanks. Their bottom plates are the input pins, each brought out on a
  Metal5 tab at the outer edge. TopMetal1 tabs take each top plate to its base spine and to its bias resistor,
  which stands below the capacitor. VB_RF runs on Metal3 along the bottom from RBP to RBN.
- A VSS guard ring closes the cell. The substrate rails of the four rows are joined by Metal1 straps along the
  outer dummy columns, which run up to the top of the ring.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - RFIN_P, RFIN_N
     - Metal5
     - tabs at the outer edges of the bottom plates, left and right
   * - OUTP, OUTN
     - Metal3
     - ends of the top row's collector tracks, left and right
   * - VB_RF
     - Metal3
     - on the axis, bottom
   * - VGT
     - Metal2
     - on the axis, on the tail's gate line
   * - VDDA
     - Metal2
     - on the axis, top end of RCM
   * - VSS
     - Metal2
     - guard ring, right side

Matching
--------

Every device is placed unturned and unmirrored: the 16 npn13G2 cells (eight of them dummies), the tail, the
seven resistors and the two capacitors. We checked the symmetry by comparing the GDS, layer by layer, with its
own mirror image about the axis. They differ only within 1 um of the axis, at the Metal3 jogs, Metal4 bridges and
Via3 cuts of the twelve track swaps.

The extraction shows the balance. Each net's load equals its partner's within 0.15 fF. The output tracks couple
OUTN more to BN than to BP (1.83 and 0.43 fF), so the wiring adds a little cross-coupled capacitance rather than
Miller capacitance to each transistor.

Size and devices
----------------

The cell is 95.1 um by 54.6 um (5196 um2 in the LVS figure).

.. list-table::
   :header-rows: 1

   * - Kind
     - Placed
     - Use
   * - npn13G2 (sg13g2_pr.gds)
     - 16
     - eight for QP1 to QP4 and QN1 to QN4, eight dummies
   * - nmosHV
     - 1
     - MT, w = 120 um, l = 1 um, 24 fingers
   * - rppd
     - 7
     - RBP, RBN, REP, REN, RLP, RLN, RCM
   * - cmim
     - 2
     - CP, CN, 30 um by 30 um

Schematic changes
-----------------

Two things changed in ``circuit/rf_buffer.sp``. No device size changed.

- The WIRE LOADS section (10 fF on each of BP and BN) is gone, because the block is now simulated extracted.
  The routes to the filter stay in ``circuit/route_loads.sp``.
- The coupling capacitors now list the base first, so that the top plate is on the base and the bottom plate on
  the pin, as in the vector cell and the output stage. The bottom plate's capacitance to the substrate (most of
  the 11 fF that RFIN_P carries to quiet nets below) then loads the 50 ohm source rather than the base. The kit's cap_cmim model is the same either way
  round, so only the extracted figures move (by 0.04 dB at slow_cold).

Checks and extraction
---------------------

``signoff run signoff/rf_buffer.toml`` (8 s) ends SIGNOFF PASS. It gives zero DRC errors in the kit's KLayout deck,
an LVS match of 18 devices and 8 ports after shorted dummies are dropped, and 157.7 fF of wiring capacitance
(C only). The load of each net in that extraction, in all and to quiet nets only (VSS, VGT, VDDA, VB_RF, CMB,
TAIL and the resistor bodies):

.. list-table::
   :header-rows: 1

   * - Net
     - Load (fF)
     - To quiet nets (fF)
   * - BP, BN
     - 24.0, 24.0
     - 10.5, 10.5
   * - OUTP, OUTN
     - 16.1, 16.1
     - 5.1, 5.0
   * - EP, EN
     - 19.3, 19.4
     - 4.0, 4.2
   * - RFIN_P, RFIN_N
     - 13.4, 13.4
     - 11.0, 11.0

BP and BN couple by 5.8 fF, OUTP and OUTN by 5.1 fF and EP and EN by 8.5 fF. Magic puts each rppd body on a
floating net of its own, which keeps the body's capacitance to VSS (about 7 fF for RCM and under 1.5 fF for each
of the others) away from the resistor's terminals.

The row holds the gain from the input pins to the filter's inputs at 2.45 GHz. The bench (``benches/buffer.sp``)
drives the buffer from two 50 ohm halves with the bias block on the PTAT reference, and loads it with the
schematic filter, both vector cells at state 8, the output stage, the combiner pair and the route loads. The
extracted figures are from the signoff run above, and the schematic figures from
``signoff sim signoff/rf_buffer.toml buffer --corner CORNER --schematic``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted (dB)
     - Schematic (dB)
   * - tt
     - −8.14
     - −7.89
   * - slow_cold
     - −8.93
     - −8.70
   * - fast_hot
     - −7.24
     - −6.96

The row is at least −9.5 dB, so slow_cold keeps 0.58 dB of margin. Before the wire loads were removed, the
schematic gave −7.95, −8.76 and −7.03 dB. With the extracted netlist at slow_cold, dropping every wiring capacitor
of BP and BN gives back 0.16 dB and dropping those of OUTP and OUTN 0.08 dB, so the base nets cost the most.
