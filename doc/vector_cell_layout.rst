Vector cell layout
==================

The vector cell is drawn once and used twice in the macro, for I and for Q. ``layout/vector_cell.py`` draws it
with klayout.db from the kit's PCells (cap_cmim and rppd) and the kit's fixed npn13G2 cell from sg13g2_pr.gds,
and writes ``build/layout/vector_cell.gds`` (``make layout``). The script reads the sizes and the wiring of the
devices from ``circuit/vector_cell.sp``, which is also the LVS reference, and stops if the netlist no longer
holds what it draws.

.. image:: vector_cell_layout.png
   :width: 90%

Floorplan
---------

The four transistors share one array of 32 npn13G2 cells in four abutted rows, with a dummy at each end of every
row. Pair A is normal (QA1 collector OUTN, base BP; QA2 collector OUTP, base BN; emitters TAILA) and pair B is
crossed (QB1 collector OUTP, base BP; QB2 collector OUTN, base BN; emitters TAILB). The left and right halves of
the cell are mirror images in position with P and N exchanged, so QA1 sits on the right where QA2 sits on the
left, and QB1 where QB2. Every device is placed unturned and unmirrored.

- The left half of each row holds, from the centre outwards, A1 B2 B2 A1 in rows 0 and 3 and B1 A2 A2 B1 in rows
  1 and 2. Every row and every column of the array reads ABBA, and each of the four transistors has its centroid
  at the centre of the array.
- Each half row holds one collector net (OUTN on the left of rows 0 and 3, OUTP on the left of rows 1 and 2), so
  OUTP and OUTN never run side by side along a row. Each row carries one collector track above the emitters,
  the two emitter wires (TAILA and TAILB) along its axis, and the two base tracks below. The base tracks change
  places at the axis with a Metal3 jog and a Metal4 bridge, and every base stub crosses both of them.
- A grounded Metal3 line lies between each row's base tracks and the next row's collector track, and above and
  below the array, so that every row sees the same surroundings.
- Metal4 spines beyond the dummies join the rows. From the array outwards they are the two tails, the two
  collector spines, VSS and the two bases. The tail spines are exchanged on the right, so TAILA leaves on the
  left and TAILB on the right at mirrored positions. Two Metal5 links over the array join the left and right
  halves of each collector net, and OUTP and OUTN are labelled on their outer collector spines as mirror images.
- The two 36 x 36 um coupling capacitors lie below the array, CP on the left and CN on the right, with the bottom
  plate (Metal5) on INP and INN and the top plate reached through a TopMetal1 tab under the base spine. The two
  5 kohm rppd lie on either side of the axis between the capacitors, and their VB ends join on the axis.
- A VSS guard ring closes the cell, and each row's substrate ring is tied to it on Metal1.

Exchanging pairs A and B together with OUTP and OUTN turns row 0 into row 1 and row 2 into row 3, devices and
tracks alike. Each base therefore reaches OUTP and OUTN through the same wiring, which is what lets the crossed
pair cancel the normal pair's base-collector coupling. In the extraction BP couples 0.45 fF to OUTN and 0.42 fF
to OUTP.

Size and devices
----------------

The cell measures 89.9 x 78.0 um (7011 um2 in signoff's figure).

.. list-table::
   :header-rows: 1

   * - Device
     - Placed in the GDS
     - In the schematic
   * - npn13G2 (Nx = 1)
     - 40, of which 8 dummies
     - 32
   * - cap_cmim 36 x 36 um
     - 2
     - 2
   * - rppd 1 x 18.5 um
     - 2
     - 2

Checks and results
------------------

``signoff run signoff/vector_cell.toml`` ends SIGNOFF PASS. DRC gives zero errors in the kit's KLayout deck, LVS
matches 36 devices and 8 ports after the dummies are dropped, and the extraction holds 270.9 fF of wiring
capacitance (C only). Magic puts each rppd body on a floating net of its own, which keeps about 3 fF of body
capacitance of each resistor away from its terminals.

The row is run by ``benches/leakage.sp``. The cell under test sits on the filter's I outputs with its bias port on
the filter's second-stage common mode, driven by the buffer from a 100 ohm source, with its tails from a
dac_array on the bias block and its collectors on the summing load, the output stage and the combiner pair. A
second vector cell loads the filter's Q outputs into a copy of the summing load. The bench runs AC at magnitude 31
(sign 0) and again at magnitude 0 with only the code sources changed, and prints the largest ratio of the two
outputs over 2.3 to 2.7 GHz. The locked row holds it at tt, and a row of our own configuration holds the same
limit at all three corners. Figures below are from the extracted cell, 10 fixed-seed samples at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - leakage_db, worst of 10 samples
     - Limit
   * - tt
     - -50.9 dB
     - -40 dB
   * - slow_cold
     - -50.4 dB
     - -40 dB
   * - fast_hot
     - -51.4 dB
     - -40 dB

Without mismatch the extracted cell leaks -76.9 dB at tt, so the figure comes from the devices and the DAC, not
from the layout.

Output capacitance
------------------

The collector wiring adds capacitance at the summing node, which both cells share. We measured it with the
vector_gm bench on the extracted cell at tt (a scratch copy of the configuration with that bench added). Each
collector sees 83.9 fF in differential mode at 16 units against 46.9 fF on the schematic, Gm at 31 units falls
from 24.57 to 23.53 mS (the base wiring loads the coupling capacitors), and the phase into the 290 ohm load at 16
units moves from -11.9 to -20.6 degrees. A first arrangement, with both collector tracks in every row, gave 140.6
fF, because OUTP and OUTN then ran side by side over the whole array. Every macro row now simulates the extracted
cell with this load.

Splitting the transistors to Nx = 1
-----------------------------------

Each transistor was four npn13G2 of Nx = 2 and is now eight of Nx = 1, one for each drawn cell, and the cell's
own estimated wire loads went with the drawing. Both benches below ran on the schematic at tt (``signoff sim
signoff/phaseshifter.toml BENCH --corner tt``), the chain bench on a copy of the committed tree so that the other
blocks stayed as they were.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nx = 2
     - Nx = 1, wire loads kept
     - Nx = 1, wire loads removed
   * - gm_ms_u16, gm_ms_u31
     - 13.484, 24.512
     - 13.481, 24.509
     - 13.514, 24.569
   * - gm_compression_pct
     - 12.43
     - 12.41
     - 12.42
   * - out_cap_ff_u16
     - 44.8
     - 46.9
     - 46.9
   * - loaded_phase_deg_u16
     - -11.35
     - -11.87
     - -11.87
   * - vector_gain_db (rf_chain)
     - 14.178
     - 14.107
     - 14.128
   * - chain_gain_db (rf_chain)
     - 14.619
     - 14.547
     - 14.596
   * - iq_phase_error_deg (rf_chain)
     - 0.150
     - 0.150
     - 0.149

The split adds 2.1 fF to each collector, because eight Nx = 1 devices carry more junction periphery than four of
Nx = 2, and costs 0.07 dB of vector gain. Removing the estimated loads (14 fF on each input, 5 fF on each base)
gives back 0.2 % of Gm and 0.05 dB of chain gain, so the chain ends 0.02 dB below the Nx = 2 cell. No DC level
moved by more than 0.1 mV.
