* states: 64 phase states, operating point and AC sweep each
* The title is a comment line, so that the model bench can include this deck whole.
.include ../circuit/current_dac.sp
.include ../circuit/phaseshifter_core.sp
.include ../circuit/route_loads.sp
.include cells/reference.sp
.include cells/combiner.sp
* keepopinfo leaves each AC sweep's own operating point as a plot, so that no separate op is needed.
* noopiter goes straight to gmin stepping, because the first Newton pass of the macro never converges: an
* npn13G2 that carries no current, such as the drawn filter's dummies, sends the kit's self-heating network
* to NaN there.
* gminfactor=2.5 steps gmin down in smaller steps that converge in a few iterations each, which takes
* about 145 iterations an operating point at tt against 310 with the default factor of 10.
* Sparse 1.3 rather than KLU, with which one state of one mismatch sample found no operating point
* (doc/design_failures.rst, An operating point lost at one mismatch sample).
.option sparse method=gear reltol=1e-4 rshunt=1e12 keepopinfo noopiter gminfactor=2.5

* POWER-DOWN LOW
Vpd pd 0 dc 0

* RF SOURCE, TWO 50 OHM HALVES
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp rfin_p 50
Rsn sn rfin_n 50

* CODE INPUTS
Vi_sign i_sign 0 dc 0
Vi_mag0 i_mag0 0 dc 0
Vi_mag1 i_mag1 0 dc 0
Vi_mag2 i_mag2 0 dc 0
Vi_mag3 i_mag3 0 dc 0
Vi_mag4 i_mag4 0 dc 0
Vq_sign q_sign 0 dc 0
Vq_mag0 q_mag0 0 dc 0
Vq_mag1 q_mag1 0 dc 0
Vq_mag2 q_mag2 0 dc 0
Vq_mag3 q_mag3 0 dc 0
Vq_mag4 q_mag4 0 dc 0

.include cells/fixture.sp

.control
set wr_singlescale
set wr_vecnames
let logic_level = @vddl[dc]
set logic = $&logic_level
.include states_codes.inc
.endc
.end
