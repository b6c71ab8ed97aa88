Phase-state decoder and top cell
================================

The decoder turns the 6-bit phase state into the sign and magnitude codes of the two current DACs. It is a
table and a 12-bit register on the 1.2 V logic supply (VDDL). The rising edge of STROBE loads the decoded
codes of STATE into the register, whose flip-flops drive the DAC inputs, so all 12 bits change together
and no decoding glitch reaches a level shifter. RST_N clears the register asynchronously to state 0. The RTL
is ``rtl/phase_decoder.sv``. It is taken through the kit's stock OpenROAD flow, and the routed netlist is
joined to the analog core in ``circuit/phaseshifter_top.sp``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Function
   * - STATE[5:0]
     - in
     - phase state k, for a shift of k x 5.625 degrees
   * - STROBE
     - in
     - rising edge loads STATE, the register's only clock
   * - RST_N
     - in
     - low clears the register to state 0, without a clock edge
   * - I_SIGN, I_MAG[4:0]
     - out
     - sign and magnitude of the I DAC
   * - Q_SIGN, Q_MAG[4:0]
     - out
     - sign and magnitude of the Q DAC

Code table
----------

State k has I_MAG = round(31 abs(cos(k x 5.625 deg))) and Q_MAG = round(31 abs(sin(k x 5.625 deg))), and a
sign bit is set where the cosine or sine is negative. A magnitude of zero keeps its sign bit clear, so states
16, 32 and 48 have a single sign set, as the code table in ``phaseshifter/codes.py`` has them.

We write the table as its first quadrant and fold it. STATE[3:0] is the step within a quadrant and
STATE[5:4] the quadrant. The cosine magnitude of step j is the entry for j and the sine magnitude the entry
for 16 - j:

.. list-table::
   :header-rows: 1

   * - Step j
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
   * - Magnitude
     - 31
     - 31
     - 30
     - 30
     - 29
     - 27
     - 26
     - 24
     - 22
     - 20
     - 17
     - 15
     - 12
     - 9
     - 6
     - 3
     - 0

Odd quadrants exchange the I and Q magnitudes. I is negative in quadrants 1 and 2, and Q in quadrants 2
and 3.

Timing
------

- STROBE is timed as a 20 ns clock. STATE must be valid from 2 ns before to 2 ns after the rising edge.
  Outside that window it may take any value, and the register holds.
- The outputs settle within 5 ns of the rising edge. Every output is one flip-flop, behind an inverter for
  the I magnitude bits, whose reset value is 1.
- RST_N is asynchronous. It must rise at least 1.5 ns before a STROBE edge that should load, and the SDC
  bounds its path to the clears, recovery included, to that time. The reset test asserts it with STROBE high
  and without an edge.
- PD does not reach the decoder. The register keeps its state while the analog core is powered down, and
  the DACs return to that state when PD falls.

RTL testbench
-------------

``benches/decoder/phase_decoder_tb.sv`` runs in Icarus (``python3 -m phaseshifter.decoder``, the command
bench ``decoder``). Its reference is ``benches/decoder/vectors.hex``, written from the code table by
``python3 -m phaseshifter.decks decoder-vectors benches/decoder/vectors.hex``. The bench does the following:

- It starts from power-up with nothing initialised, asserts RST_N, and checks every output bit for X or Z and
  against state 0.
- It loads the 64 states in order, with STATE driven only within the 2 ns window and unknown outside it, and
  compares all 12 outputs with the vectors at the end of each cycle.
- It loads state 47, asserts RST_N half-way through the next cycle with no STROBE edge following, and checks
  the outputs for X or Z and against state 0. A STROBE edge while RST_N is low must not load, and the first
  edge after its release must.

It prints ``failures``, ``checked_states`` and ``unknown_outputs``, and fails when Icarus is missing, the RTL
does not compile, or the output is incomplete. The clean RTL gives 0, 64 and 0 in about 1 s. The planted fault
``fault_decoder_sign`` marks Q negative in quadrant 1 as well, and the bench then reports 16 failures
(states 16 to 31).

The flow bench runs the same testbench on the routed netlist (see Gate-level testbench).

Flow
----

``python3 -m phaseshifter.flow`` (the command bench ``flow``) runs ``make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk finish`` with its work folder under the run folder, then times the routed
block once at each corner in a session of its own (``flow/timing.tcl``), with only that corner's Liberty
loaded and the flow's extracted parasitics. The settings in ``flow/config.mk`` and ``flow/constraint.sdc``
are these:

- CORNERS = slow fast, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) sg13g2_stdcell libraries.
- A 5 % timing derate, early and late, in the SDC.
- Each output is loaded with 50 fF. A level_shift input has 0.13 um2 of lv PMOS gate, 0.065 um2 of lv NMOS
  and 1.8 um2 of hv NMOS, which at the kit's oxide thicknesses is 11.7 fF. The 35 fF wire load of the top
  cell (see Top cell) and the overlap capacitance make up the rest.
- Clock tree leaves of at most 8 sinks and a buffer distance of 100 um, because the Liberty fanout limit of 8
  holds on the tree too.
- Routing tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 and a layer adjustment of 0.3, which
  fit the cells' grid.
- Fill from sg13g2_fill_1 and sg13g2_fill_2 only.
- ABC maps for area and the ports are not buffered, because every transistor of the decoder is simulated in
  the switching bench. This took the block from 126 cells (970 transistors) to 112 cells (804 transistors).

The figure ``violations`` adds the detailed router's DRC count, the antenna violations and the max slew,
capacitance and fanout violations at both corners. ``worst_slack_ns`` is the worst setup or hold slack of
both corners. Results of ``signoff sim signoff/phaseshifter.toml flow`` (routed layout), which ``make decoder``
repeats:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Setup slack, STATE to register (ns)
     - 0.78
     - 1.50
   * - Slack of the RST_N bound, recovery included (ns)
     - 0.88
     - 1.24
   * - Hold slack (ns)
     - 1.87
     - 1.94
   * - Routing DRC, antenna, slew, capacitance and fanout violations
     - 0
     - 0

The worst setup path runs from STATE through the table to a flip-flop, within the 2 ns that STATE is valid
ahead of the edge. The output load went from 15 to 50 fF with the wire estimate of the top cell, and no slack
moved, because the worst paths end at the register and not at an output. The block holds 112 cells, and
the datasheet (Drawn blocks) gives its size. With NUM_CORES = 2 the flow took 237 s wall and 346 s of CPU time,
most of it in detailed routing, and the command bench 4 min 1 s in all, while other workers kept the machine busy. On
a quieter machine the flow had taken 128 s wall and 197 s of CPU time. The first settings, with port buffers
and ABC's default mapping, had routed in 65 s wall and 79 s of CPU time.

Gate-level testbench
--------------------

After the flow and its timing, the flow bench runs the RTL testbench once more on the routed netlist
(``6_final.v``) in Icarus, with the kit's sg13g2_stdcell Verilog models and primitives
(``phaseshifter/gate_level.py``). The vectors, the 64 states and both reset tests are the same as in the RTL
run. The bench prints ``gate_failures``, ``gate_checked_states`` and ``gate_unknown_outputs``, and project rows
in ``signoff/phaseshifter.toml`` hold them to 0, at least 64 and 0.

The models are edited at run time and written to ``gate_level/sg13g2_stdcell_stripped.v`` in the flow's work
folder. Nothing of them is committed.

- Comments and specify blocks are removed. Icarus does not support the ifnone edge-sensitive paths in them,
  and a zero-delay run needs no timing.
- Every delayed_X net (delayed_D, delayed_CLK, delayed_RESET_B and the others) is replaced by its pin X, and
  its declaration is dropped. Only the timing checks in the specify block drive these nets, and they feed
  each flip-flop's primitive, so with the block removed alone every register stays unknown.
- A model file that is missing, a module or specify block left open, or a delayed_X net whose cell has no
  pin X stops the bench. So does a "sorry" in the Icarus log, which Icarus prints for a construct that it
  leaves out before it goes on.

The testbench was run on the routed netlist of ``make decoder`` with four sets of models. The first row is
the bench's own run (``signoff sim signoff/phaseshifter.toml flow``), and the others come from a scratch
script that is not part of the project.

.. list-table::
   :header-rows: 1

   * - Models and netlist
     - failures
     - checked_states
     - unknown_outputs
   * - Stripped as above, the bench's run
     - 0
     - 64
     - 0
   * - Specify blocks removed, delayed_X nets left as they are
     - 69
     - 64
     - 24
   * - Stripped as above, RESET_B of all 12 flip-flops tied high in the netlist
     - 3
     - 64
     - 12
   * - The kit's models unchanged
     - 0
     - 64
     - 0

Note that Icarus 13.0 on this machine compiles the unchanged models, printing a "sorry" for each ifnone path
and exiting with 0, and the register then works, so it connects the timing checks' delayed nets to their pins
by itself. We strip the models all the same, so that the result does not rest on how one version of Icarus
treats constructs that it does not support. The gate-level run takes about 1 s.

Top cell
--------

``circuit/phaseshifter_top.sp`` is wiring only. It joins the subcircuit ``phase_decoder`` to
``phaseshifter_core`` through the 12 code nets, and its ports are RFIN_P RFIN_N OUT_P OUT_N IREF PD STATE0 to
STATE5 STROBE RST_N VDDA VDDL VSS. The decoder sits on VDDL and VSS.

The 12 code nets, STROBE, RST_N and STATE0 to STATE5 each carry an estimated wire load of 35 fF, a kit
``cparasitic`` to VSS. The routed decoder is a 103 um square, and the flow places its pins on any edge (the
code outputs, STROBE and RST_N all sit on one edge today). We take each route as 200 um, about twice the
decoder's side, which covers a code net that runs on to the farther DAC's level shifters and an input that
runs around the decoder to the macro's pins. The flow platform's average signal wire capacitance of
0.17 fF/um then gives 35 fF. Every net gets the longest route, which is the slower case for settling. The SDC
loads each output with the same wire and the level shifter's gates (50 fF). The AC reference cell
``benches/cells/top_code_ports.sp`` holds the same loads in the same order.

``make decoder`` runs the flow into ``build/decoder`` and converts its final Verilog with ``python3 -m
phaseshifter.netlist`` into ``build/decoder/phase_decoder.sp``. Each cell becomes an instance of the kit's
sg13g2_stdcell subcircuit of that name, with its pins in the order of the kit's SPICE library, its power pins
on VDDL and VSS, and fill and decap cells dropped. An unknown cell or pin, or a line that cannot be read,
stops the conversion. ``make signoff`` depends on ``make decoder``, so CI routes the decoder afresh from the
RTL before the switching bench needs it, and no netlist is committed that could fall behind the RTL. The
cost is a second flow run in CI, beside the one of the flow bench.

The deck only instantiates the kit's cells. signoff finds them in the kit's library and supplies them with the
models. An ``[spice] include`` of the kit's library as well defined every cell twice, so it is not used.

Switching bench
---------------

``benches/switching.sp`` drives STATE, STROBE and RST_N of the top cell from {vdd_logic} through 50 ohm with
100 ps edges, in four slots of 25 ns. The sources are ``benches/switching_sources.inc``, written from
``phaseshifter/codes.py`` by ``python3 -m phaseshifter.decks switching-sources benches/switching_sources.inc``.

.. list-table::
   :header-rows: 1

   * - Slot
     - Inputs
     - State at the end
   * - 0 to 25 ns
     - RST_N low for the first nanosecond, STROBE edge at 3 ns
     - 0
   * - 25 to 50 ns
     - STROBE edge at 25 ns
     - 7
   * - 50 to 75 ns
     - STROBE edge at 50 ns
     - 47
   * - 75 to 100 ns
     - RST_N low from 75 to 85 ns, STROBE low
     - 0

Each loaded state is valid on STATE for 2 ns around its edge, and STATE shows the complement of the next
loaded state elsewhere. In the last slot STATE shows 16, the complement of 47, and STROBE stays low, so only
the asynchronous clear can bring the register to state 0. A reset that reaches no flip-flop leaves state 47,
95 degrees away, and fails the function rows. The first reset only gives the register a defined start, and
the strobe at 3 ns loads the same state 0. The 10 ns pulse is more than twice the longest minimum reset pulse
of the slow Liberty (4.1 ns at a 2.5 ns input slew). The sequence still toggles every code bit both ways, and
the generator refuses a sequence whose clear would change nothing (a last loaded state of 0, or of 63, whose
complement is 0). Each settled phasor is compared with its ideal phase step and with its AC response at
2.45 GHz.

The AC reference cannot use the top cell, because the register has no defined state in an operating point.
After the transient the control block sets ``reference=1`` and parses the deck again. The ``.if`` in the
deck then places ``benches/cells/top_code_ports.sp``, the same decoder and core in the same order with the
decoder held in reset and its outputs open, and the code ports driven by DC sources. The same deck, corner
and run are reused, so the reference falls on the same devices.

``signoff sim signoff/phaseshifter.toml switching --corner tt -j 1`` with the reset step and the wire loads
(filter extracted, other blocks and the decoder's cells from their schematics):

.. list-table::
   :header-rows: 1

   * - Corner
     - state_faults
     - Worst step error (deg)
     - Worst phase against AC (deg)
     - Worst gain against AC (dB)
   * - tt
     - 0
     - 0.32
     - 0.32
     - 0.049

slow_cold and fast_hot have not been run with the reset step. With the earlier sequence, which loaded the last
state 0 by a strobe and had no wire loads on the decoder's nets, they gave no state faults, with worst step
errors of 0.34 and 0.69 degrees.

To show that the bench catches a reset that never arrives, RESET_B of all 12 flip-flops was tied to VDDL in a
scratch copy of ``build/decoder/phase_decoder.sp``, and the same command was run once on it. It gave 1 state
fault, the last slot, with a step error of 95.5 degrees. The planted fault ``fault_dac_bits`` (DAC bits 3 and
4 exchanged), run the same way at tt on a patched copy, still gives 1 state fault, state 7, with a step error
of 13.0 degrees, because the sequence holds the same states as before. With the magnitude buses joined to the
core in reversed bit order (the failing case of design review R9), the bench at tt gave 2 state faults,
states 7 and 47, with a step error of 32 degrees (earlier sequence).

The architecture allows the bench 6 min on one core at tt, and the earlier sequence had taken 4 min 53 s to 5
min 14 s. With the reset step and the wire loads, the run for the table above took 7 min 10 s (load average 5
to 6 from other workers), and a repeat with the machine nearly idle (load average 1 to 2) took 7 min 18 s, so
the target is missed. The previous bench runs as slowly on this machine today. Two pairs of runs, each the
new bench and the tree before these changes on the same routed netlist, started at the same moment, took 10
min 37 s against 10 min 32 s (the first before the STATE loads were added) and 9 min 31 s against 9 min 23 s,
so the reset step and the wire loads add 1 to 1.5 %. The decoder's transistors cost two to three times as
much as the whole analog core at each Newton iteration. In 15 ns pieces of the transient the first netlist
(970 transistors) alone took 12 ms an iteration and the analog core alone 3.7 ms. The 10 ps step over 100 ns
sets the number of iterations. KLU saves about a quarter against the default solver.
