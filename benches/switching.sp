switching: phase states loaded through the top cell's decoder, each settled phasor against its phase and its AC response
.include ../circuit/current_dac.sp
.include ../circuit/phaseshifter_core.sp
.include ../circuit/route_loads.sp
.include ../circuit/phaseshifter_top.sp
.include ../build/decoder/phase_decoder.sp
.include cells/top_code_ports.sp
.include cells/reference.sp
.include cells/combiner.sp
* Trapezoidal integration: gear's numerical damping alone put 0.7 degrees and 0.09 dB
* between the transient and the AC response at a 10 ps step.
* noopiter and gminfactor=2.5 as in the states bench: the first Newton pass never converges.
* KLU solves the matrix of the decoder and the core together about a quarter faster than the default.
.option klu method=trap reltol=1e-4 rshunt=1e12 noopiter gminfactor=2.5

* The transient runs the top cell. The control block then sets reference=1 and parses the deck
* again, with the code ports driven, because the decoder's registers have no defined state in the
* operating point of an AC analysis.
.param reference=0

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}
Vbench vbench 0 {vdd}

* PTAT REFERENCE, METERED INTO IREF
Xref iref_src vbench 0 ptat_reference
Viref iref_src iref dc 0

* POWER-DOWN LOW
Vpd pd 0 dc 0

* RF SOURCE, -40 DBM AVAILABLE, TWO 50 OHM HALVES
.param carrier = 2.45g
.param amplitude = 8.94m
Vsp sp 0 dc 0 sin(0 {amplitude/2} {carrier}) ac 0.5
Vsn sn 0 dc 0 sin(0 {-amplitude/2} {carrier}) ac -0.5
Rsp sp rfin_p 50
Rsn sn rfin_n 50

.if (reference == 0)

* DECODER INPUTS, 100 PS EDGES THROUGH 50 OHM
.include switching_sources.inc

* TOP CELL
Xdut rfin_p rfin_n out_p out_n iref pd state0 state1 state2 state3 state4 state5 strobe rst_n
+ vdda vddl 0 phaseshifter_top

.else

* CODE PORTS AT DC, DECODER HELD IN RESET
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
Xdut rfin_p rfin_n out_p out_n iref pd 0 0 0 0 0 0 0 0
+ i_sign i_mag0 i_mag1 i_mag2 i_mag3 i_mag4 q_sign q_mag0 q_mag1 q_mag2 q_mag3 q_mag4
+ vdda vddl 0 top_code_ports

.endif

* COMBINER LOAD
Xcombiner out_p out_n comb_p comb_n vbench 0 combiner_pair

.control
set wr_singlescale
set wr_vecnames
let logic_level = @vddl[dc]
set logic = $&logic_level
.include switching_codes.inc
.endc
.end
