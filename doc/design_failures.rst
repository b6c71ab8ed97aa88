Design failures
===============

Short notes on what failed on the way to the first cut, why, and what was changed. Every figure here comes
from the bench or run named beside it, on the schematic unless the note names a drawn block.

Output common mode above the combiner's range
---------------------------------------------

The first output stage loaded each collector with 280 ohm straight to VDDA. Its outputs sat at 2.28 V at tt,
above the VDDA - 0.3 V that the combiner input allows. A shared common-mode resistor (about 175 ohm) now
carries both collectors' current, which adds 0.28 V of common drop without touching the differential gain.
The outputs sit at 2.01 V at tt and 1.93 V at slow_cold (``rf_chain`` block bench).

Transient phasors 0.7 degrees off their AC response
---------------------------------------------------

The first switching run at tt gave every state, including state 0 before any code changed, a settled phasor
0.66 to 0.76 degrees and 0.09 dB away from its own AC response. The offset did not move with settling time, so
it was numerical: the gear integrator damps and delays a 2.45 GHz carrier at a 10 ps step. With trapezoidal
integration at the same step the offset fell to 0.25 degrees and 0.03 dB (gear at 4 ps gave 0.20 degrees at
more than twice the run time). The switching bench now integrates with the trapezoidal rule. The wake-up and
compression benches compare two records made by the same integrator, so the offset cancels there. Compression
keeps gear, and wake-up integrates with the trapezoidal rule at a 35 ps step, where gear at 25 ps already put its
settled gain 0.5 dB low.

Operating points that fall back to gmin stepping
------------------------------------------------

With the two DACs in the circuit, every operating point of the macro failed its first Newton pass and went
through gmin stepping, about 1.8 s each at tt. An AC analysis repeats its own operating point, so a state cost
about 3.6 s and the states bench about 4 minutes on one core, against a 60 s target. The RF chain and bias
alone converge directly once their bias nodes have a starting point, and the DAC array converges directly
without its steering gates, so the gates were the cause: 16 AND and OR gates a DAC, one a half bit.

The steering now needs no gates. Half 1 of every bit feeds a node that the sign steers to the chosen pair,
and half 2 of each bit is switched by its magnitude bit between that node and a second one, which the sign
steers to the other pair. Each half 2 passes two switches in series, which costs about 50 mV of headroom;
the cascodes keep 0.18 V of margin with the tails at 1.05 V at slow_cold (``vector_dac``). A state now takes
about 1.5 s and the states bench 100 s at tt. Every operating point still goes through gmin stepping, now
cheaper, because the level shifters and the switches together still defeat the first Newton pass.

The offsets revision took the macro from 29 to 107 npn13G2 instances, and the states bench grew to 116 s. A ``.nodeset`` of every node,
taken from one converged operating point of the same run, then let every state converge by plain Newton, and the
bench ran in 34 s on the schematic filter. Once the drawn filter was simulated extracted, its 16 dummy npn13G2,
with every terminal on VSS, stopped that start: an npn13G2 that carries no current sends the kit's self-heating
network to NaN in any plain Newton pass, and with the nodeset loaded each iteration cost about 20 ms instead of
3 ms, so the states bench took 11 minutes. The nodeset start was dropped. The benches now skip the first Newton
pass (``noopiter``), step gmin down by 2.5 instead of 10 (``gminfactor``, about 145 iterations an operating point
instead of 310), and the states bench reads each state's power from the operating point of its own AC sweep
(``keepopinfo``), so it solves 64 operating points instead of 128. It runs in 39 s at tt with the same figures
to 1e-6 (``signoff sim -j 1 signoff/phaseshifter.toml states --corner tt``). The dummies stay, because they give
the outer devices of each row the same neighbours as the inner ones.

DAC logic nodes left floating
-----------------------------

Nodes inside the stacked transistors of the first steering gates were held only by off devices in some codes.
The DAC's DC sweep went into gmin stepping at every code step until ``rshunt=1e12`` gave each such node a path
to ground. The gates are gone, but the benches that take operating points of the whole macro keep the option,
which adds only picoamperes.

Self-heating in the first Newton pass of the bias bench
-------------------------------------------------------

The bias block bench sent the npn13G2 self-heating limiter to NaN in its first Newton pass, before gmin stepping
recovered. ``noopiter`` skips that pass in the bias DC and power-down benches; the results are the same with
and without it.

Offsets of the DC-coupled chain under mismatch
----------------------------------------------

The first mismatch runs of the states bench at fast_hot (three fixed-seed samples) gave 1.8, 15 and 16 degrees
RMS phase error and up to 7.3 dB RMS amplitude error, against 1.0 degree and 0.13 dB without mismatch. An
operating point of the same samples showed up to 9 mV of offset at the buffer outputs, 16 mV after the first
filter stage, 41 mV at the vector cell inputs, 187 mV at the summing node and 363 mV at the output. Rerunning
one sample with only one kind of mismatch model at a time put nearly all of it on the npn13G2: the kit varies
each device's area by 10 % (one sigma) whatever its Nx, so no device size brings a pair below about 3.5 mV.
Each DC-coupled stage adds its own offset to the one it amplifies, and the vector pairs and the output pair
then run unbalanced, with weights that depend on the offset rather than on the code.

The full run of ten samples at each corner (``make check``) then gave 1.3 to 30.9 degrees, with 12 of the 30
samples outside the 2.5 degree row, and 0.13 to 9.8 dB, with 20 outside the 0.5 dB row.

The fix is AC coupling ahead of the vector cells and the output stage, with every buffer and filter transistor
split into four Nx = 1 devices and every vector transistor into four Nx = 2 devices (design review R11 to R14).
The offsets bench now shows at most 11 mV at the second filter stage, under 0.5 mV at every coupled base, and
an I/Q gm imbalance of the second stage within 2.2 % (``make offsets``, ten samples a corner). The states bench
figures with mismatch are in the README.

Coupling loss larger than planned
---------------------------------

The review of the revision expected about 0.25 dB of loading from the coupling networks. The chain bench
measured 1.3 dB in the vector cells and 0.2 dB in the output stage (``rf_chain``, schematic), because the 2 pF
capacitor's bottom plate and the 5 kohm bias resistors load the filter's outputs, which sit at gm_eff R near
1.5. The mean gain row keeps more than 5 dB of margin, so the loss was accepted.

Extracted filter loads four times the estimate
----------------------------------------------

The first extraction of the drawn filter put 30 to 36 fF on each filter output and about 105 fF on each input,
against the 8 to 10 fF estimates of the schematic. The inputs run as rings around the four quarters, which keeps
every phase alike but makes them long. The mean gain fell by 0.5 dB and the filter's pole moved down, so the
capacitor units went from 10 to 10.25 um, which centres the I/Q phase error over the corners (``quadrature``:
0.12, 0.54 and 0.77 degrees at tt, slow_cold and fast_hot, extracted).

Filter tails open through the substrate
---------------------------------------

The first layout failed LVS on every tail finger: the sources and the rows' substrate ties reached the VSS guard
ring only through the substrate, which the kit's extraction does not count as a connection. The source bars now
run on Metal1 to the guard ring.

Input rings coupled to each other
---------------------------------

With the INP and INN rings side by side, extraction gave 45.6 fF between them. The CM1 ring now runs between the
two, which cut the coupling to 20.6 fF with no change in the quadrature figures.

Chain bench biased apart from the macro
---------------------------------------

The chain bench used its own PTAT diode for the buffer's base bias. At cold and the high supply it sat about
80 mV below the bias block's VB_RF, and showed the buffer's VCE at 1.65 V where the macro has 1.57 V. The bench
now takes its bias from the bias block.

DAC reference settling measured without its load
------------------------------------------------

The first bias benches left the DAC arrays off the reference lines and showed 36 to 49 ns of settling after PD
falls. With both arrays on the shared gate lines the DAC full scale takes 81 to 83 ns to settle to 1 %
(``bias_wake``). The benches now load the lines with both arrays.

Buffer VCE above 1.5 V at a crossing
------------------------------------

At slow and cold with the high supply the buffer's VCE reached 1.57 V, 35 mV under the model's vce_max, because
its collectors follow VDDA and its emitters do not. The base bias resistor went from 2.5 to 2.9 kohm, which
brings it to 1.44 V there (``doc/crossings.rst``).

Buffer base bias referred to ground
-----------------------------------

The buffer's base bias VB_RF came from a PMOS current into an rppd and a diode to ground, while its collectors
hang from VDDA through a drop that only their own current makes. With PD high every buffer npn13G2 then sat at
VCE = VDDA, against a vce_max of 1.6 V and a BVCEO near 1.7 V, and after PD falls the tails conducted before
VB_RF had settled. The old bias gives 2.62 V with PD high and 2.57 V while a device carries more than a tenth
of its settled current at fast_hot (``signoff sim signoff/phaseshifter.toml wakeup --corner fast_hot --at
state=0`` on a copy with the old bias block). VB_RF now hangs from VDDA through a 3 kohm rppd, pulled 0.9 V down
by six tail units on VGT. With PD high the sink is off and the bases rise to VDDA with the collectors. The
same bench gives 0.24 to 0.45 V with PD high and at most 1.35 V while conducting over the three corners, and
two project rows hold both figures to 1.5 V.

DAC cascodes out of saturation at a crossing
--------------------------------------------

At fast and hot with the low supply the DAC cascodes sat 50 mV out of saturation, because CAS_GATE rises to
1.76 V when hot while the low supply pulls the vector emitters down to 1.19 V. The worst weight error there was
only 0.012 units, but the sources had 0.17 V to spare at every corner. The cascode diode in the bias block went
from 2 to 2.5 um wide, which lowers CAS_GATE by about 0.1 V. The sources now keep at least 0.09 V and the
cascodes 0.07 V at every corner and crossing (``vector_dac``, ``doc/crossings.rst``).

Noise figure above its stretch row
----------------------------------

With 65 ohm of emitter degeneration the buffer lost 10 to 11 dB into the filter's input capacitance, and the
stages behind it set a noise figure of 16.2 to 16.8 dB against the 15 dB stretch row (``noise``). The binding
gain row came first, so the buffer had been sized for input compression alone. Halving the degeneration to
33 ohm raised the buffer's gain by about 2.4 dB and cut its own noise resistance from 1.1 kohm to 0.7 kohm. The
noise figure is now 14.0 to 14.7 dB and the input P1dB -23.8 to -22.3 dBm, so both stretch rows are met, and
the mismatch rows at fast_hot did not move (0.57 to 0.78 degrees over ten samples).

Model code bits read as zero
----------------------------

The first Verilog-A model took each code bit as ``mag / 2 % 2``. OpenVAF does not group that expression from
the left, so every tail current and the whole output came out zero. The model bench's own check, which solves
the same network in Python, refused the run with a 180 degree difference. The bits are now taken by shift and
mask.

Model Gm table short of the tail current
----------------------------------------

The model's chain simulation first fed the vector cells from bench current sources at state 8 (26.5 and
4.5 units). With the top bit drawn at bit 3's size the DAC's full scale drops to 23 units, so the Gm table,
which ends at the full scale, no longer reached the 26.5-unit tail, and the clamped lookup put the summing load
1.4 dB high. The phase agreement was unaffected (0.008 degrees). The chain now runs on two real DAC arrays, and
the fit refuses a tail outside its table.

Beam taken from the wrong lobe
------------------------------

The beam calculation first took the array factor's peak nearest the steering angle, which picked a sidelobe
from a poor start, and a scan over one period around the steering angle missed the beam of a shifter with its
states reversed. It now takes the highest interior peak over visible space. Peaks at the edge are left out,
because at 2.7 GHz and -60 degrees the grating lobe entering from endfire comes within 0.07 dB of the main beam
without peaking.

Vector cell collectors loaded by their own tracks
-------------------------------------------------

The first layout of the vector cell ran both collector tracks along every row of its array, so each collector
net carried 140.6 fF of extracted capacitance against 46.9 fF on the schematic, and the cell's gain into the
summing load fell by about 2.4 dB. Each half row now carries one collector net, which brings each collector to
83.9 fF (``doc/vector_cell_layout.rst``). The summing node is still the most heavily loaded node that the
drawn signal path added. With all four blocks extracted the macro's mean gain at tt is 12.1 dB against 14.6 dB
with only the filter drawn, and the gain row keeps more than 5 dB of margin at every corner.

Filter capacitor plates under the wide-metal space
--------------------------------------------------

The filter's capacitor units were first drawn at a pitch of 12.0 um. Each unit's Metal5 bottom plate is
11.45 um square, so two plates side by side were 0.55 um apart, under the 0.6 um that M5.f asks beside a line
wider than 10 um over a run of more than 10 um: 30 gaps in the two rows. The sign-off DRC passed them, because
the kit's deck takes the separation of the metal from its own opening and KLayout returns no pair there. The
units now sit at a pitch of 12.1 um (0.65 um apart), and ``tests/test_layout.py`` checks the wide-metal space
rules on every drawn block (``doc/ppf_layout.rst``, Checks and extraction).

An operating point lost at one mismatch sample
----------------------------------------------

Once the filter's capacitor units moved to a pitch of 12.1 um, its extracted netlist listed the devices in
another order, so the same seeds gave them other mismatch draws. In the states bench of a fresh-clone
``.ci/run`` (signal path extracted), state 55 of mismatch sample 5 at tt then found no operating point with KLU: dynamic and true gmin stepping, source stepping and the transient start all
failed, and the run gave no value for the two mismatch rows. Run alone in ngspice from that run's deck, the same
state solves at gminfactor 2, 3, 5 or 10, or with Sparse 1.3, but gminfactor 3 lost one state at fast_hot sample 2
and 33 at sample 9 instead (``signoff sim signoff/phaseshifter.toml states --corner tt,slow_cold,fast_hot
--samples 10``). The states bench now solves with Sparse 1.3. The same command and the states bench at the six
crossings (``signoff sim benches/crossings.toml states``) then solve every state, with figures within 1e-4
degrees of the KLU runs, and ``signoff sim -j 1 signoff/phaseshifter.toml states --corner tt --samples 0`` takes
43 s against 41 s with KLU.
