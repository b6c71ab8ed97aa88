Polyphase filter layout
=======================

The polyphase filter was the first block of the macro to be drawn. ``layout/ppf.py`` draws it with klayout.db from the
kit's PCells (cap_cmim, rppd and the sg13_hv_nmos tails) and the kit's fixed npn13G2 cell from sg13g2_pr.gds,
and writes ``build/layout/ppf.gds`` (``make layout``, about 5 s), or the path in ``PPF_GDS`` when that is set.
The script reads the device sizes and the wiring from ``circuit/ppf.sp``, which is also the LVS reference, and
stops if the netlist no longer matches the wiring it draws. ``make picture`` draws ``doc/ppf_layout.png`` from
the built GDS.

.. image:: ppf_layout.png
   :width: 90%

Floorplan
---------

The filter is one band of transistors between two rows of capacitor units, stage 2 above the band and stage 1
below it. We number the phases of stage 1 as I1P, Q1P, I1N and Q1N (0 to 3), and phases 0 and 2 form the I
pair. The left and right halves of the band are mirror images, with phase k + 2 on the right where phase k is on
the left. Every kit device is symmetric about its own vertical axis, so the halves mirror in position while every
device is placed unturned.

- Two abutted npn13G2 rows, stage 1 below the axis and stage 2 above, each hold 16 devices with a dummy at
  either end. A column holds one phase in both rows, so a stage-1 collector and the stage-2 base that it drives
  share a column. Each group of four columns holds every phase once, so all four transistors of a stage, I and Q
  alike, have their centroid at the centre of the band. Dummies have every terminal on VSS and are dropped by
  LVS.
- Each tail is drawn as two halves (ng = 6 each), one at each end of its row. The I and Q emitters run along the
  row on two Metal3 wires.
- Each stage's 16 capacitor units form one row, in the order 0 1 1 2 2 3 3 0 0 3 3 2 2 1 1 0 by phase from left
  to right. Every capacitor is symmetric about the centre line, so the units of each differential pair (C1A and
  C1B, for example) and those of the I and Q capacitors share one centroid. Each unit has exactly one neighbour
  of another phase, every two adjacent phases meet twice, and the two halves of a differential pair never touch,
  so the side coupling between plates loads the four phases alike. The units sit at a pitch of 12.1 um, which
  leaves 0.65 um between their 11.45 um square Metal5 bottom plates, where M5.f asks at least 0.6 um beside a
  line wider than 10 um over a run of more than 10 um.
- Each unit is tapped on the side that faces the band, the bottom plate on Metal5 and the top plate through a
  TopMetal1 tab, and a Metal4 riser takes each tap to the track of its net.
- The four phase nets of a stage run on four Metal3 tracks along the band, in four equal lengths, and the tracks
  change order at each boundary (a jog on Metal3 and a bridge on Metal4). Every two phases then run side by side
  for the same length. I takes the lowest track twice and Q the highest. To load them alike, every device stub
  crosses its whole group of tracks, and a grounded line lies above the outputs at the gap that the emitter wire
  leaves below them.
- The loads lie between the band and the capacitor rows, 12 and 24 um from the centre line, and the common drops
  R1CM and R2CM lie on the centre line. VDDA crosses the band on Metal5 from one drop to the other, and VGT runs
  along the axis on TopMetal1 between the tails at the two ends.
- A VSS guard ring closes the cell. INP, INN and the four outputs are labelled on Metal3 at the ends of their
  tracks, INP, IN and QP on the left and INN, IP and QN on the right.

The datasheet (Drawn blocks) gives the size of the cell.

Orientation
-----------

Every device is placed unturned and unmirrored: the 36 npn13G2 cells, the eight tail halves, the ten resistors
and the 32 capacitor units. I/Q balance therefore does not rest on effects that no model in the kit holds, such
as the direction of the 0.07 um emitter stripe or the tilt and stress of a MOS. ``tests/test_layout.py``
builds the GDS in a temporary folder and fails unless all instances of each kind share one rotation and mirror,
and it shows that one turned or mirrored instance of any kind is caught.

Checks and extraction
---------------------

``signoff run signoff/ppf.toml`` (22 s) gives zero DRC errors in the kit's KLayout deck, an LVS match of 78
devices and 10 ports after parallel devices are merged and dummies dropped, and 616.1 fF of wiring capacitance
(C only). The kit's deck runs the wide-metal space rules (M1.e, M1.f, Mn.e and Mn.f) but reports none of them
even where they are broken, so ``tests/test_layout.py`` checks them on each drawn block from the kit's rule
table: the filter has no gap under them. The planted ``tests/faults/plate_space.patch`` puts the units back at
a pitch of 12.0 um on a copy of the script, and the check must find the 30 gaps of 0.55 um that it leaves. The
load of each phase net in that extraction, in all and to quiet nets only (VSS, VGT, VDDA, the common-mode
nodes, the emitters and the resistor bodies):

.. list-table::
   :header-rows: 1

   * - Net
     - Load (fF)
     - To quiet nets (fF)
   * - I1P, Q1P, I1N, Q1N
     - 72.5, 72.2, 72.4, 72.4
     - 35.1, 34.3, 34.5, 34.3
   * - IN, QP, IP, QN
     - 50.7, 49.3, 50.1, 49.1
     - 21.3, 20.0, 20.4, 19.9
   * - INP, INN
     - 60.9, 60.3
     - 26.9, 26.4

Each pair of adjacent phases is coupled by 8.7 to 8.9 fF in stage 1 and by 7.9 fF at the outputs. Phase 0
holds the capacitor units at the centre line and at both ends of each row, next to the common drops, the VGT
taps and the guard ring, which puts I1P and IN up to 0.8 and 1.4 fF above the other phases to quiet nets. Magic puts each
rppd body on a floating net of its own, which keeps the body's capacitance to VSS (about 0.9 fF for a load and
8 fF for a common drop) away from the resistor's terminals.

The filter's own row holds its I/Q phase error, driven by the buffer and loaded by both vector cells. The same
signoff run (extracted) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - I/Q phase error (deg)
     - I/Q gain error (dB)
   * - tt
     - 0.15
     - 0.04
   * - slow_cold
     - 0.59
     - 0.04
   * - fast_hot
     - 0.80
     - 0.14

The row is at most 1.6 degrees. The capacitor unit of 10.25 um was centred on the earlier layout, whose phase
nets carried about half this load (36 fF in stage 1 and 30 fF at the outputs). That layout turned every device
with its quarter and gave 0.12, 0.54 and 0.77 degrees. We kept the unit, because the figures moved by no more
than 0.05 degrees.

The macro runs on this extraction, with the buffer, the vector cells and the output stage extracted as well. The
states bench at tt without mismatch (``signoff sim signoff/phaseshifter.toml states --corner tt --samples 0``, the
states run of ``make figures``) gives an RMS phase error of 0.432 degrees, an RMS amplitude error of 0.069 dB and
a mean gain of 12.10 dB.

The planted fault ``fault_layout_unit`` (``tests/faults/layout_unit.patch``) counts the capacitor units from 0
instead of 1 in the loop that places them. Every unit moves one pitch towards the centre line, and in each row
the innermost unit of either side lands on the unit across the line, so eight units merge in four pairs. LVS
catches it on the ports that the merged plates and taps short (INP with IN and QN in the run above).
