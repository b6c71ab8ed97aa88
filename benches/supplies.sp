supplies: VDDA and VDDL currents at rest and the charge of a state load, through the top cell
.include ../circuit/current_dac.sp
.include ../circuit/phaseshifter_core.sp
.include ../circuit/route_loads.sp
.include ../circuit/phaseshifter_top.sp
.include ../build/decoder/phase_decoder.sp
.include cells/reference.sp
.include cells/combiner.sp
* noopiter and gminfactor=2.5 as in the states bench: the first Newton pass never converges.
.option klu method=gear reltol=1e-4 rshunt=1e12 noopiter gminfactor=2.5

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}
Vbench vbench 0 {vdd}

* PTAT REFERENCE, METERED INTO IREF
Xref iref_src vbench 0 ptat_reference
Viref iref_src iref dc 0

* POWER-DOWN LOW
Vpd pd 0 dc 0

* RF SOURCE, QUIET
Vsp sp 0 dc 0
Vsn sn 0 dc 0
Rsp sp rfin_p 50
Rsn sn rfin_n 50

* DECODER INPUTS, 100 PS EDGES THROUGH 50 OHM
* RST_N holds the register at state 0 in the operating point and rises at 1 ns. STATE goes to 40
* (101000, seven of the twelve code bits change) at 20 ns and is loaded at 25 ns, then goes back to 0
* at 45 ns and is loaded at 50 ns.
Vrst_n rst_n_driver 0 PWL(0 0 1n 0 1.1n {vdd_logic} 70n {vdd_logic})
Rrst_n rst_n_driver rst_n 50
Vstrobe strobe_driver 0 PWL(0 0 25n 0 25.1n {vdd_logic} 35n {vdd_logic} 35.1n 0 50n 0 50.1n {vdd_logic} 60n {vdd_logic} 60.1n 0 70n 0)
Rstrobe strobe_driver strobe 50
Vstate_set state_set_driver 0 PWL(0 0 20n 0 20.1n {vdd_logic} 45n {vdd_logic} 45.1n 0 70n 0)
Rstate3 state_set_driver state3 50
Rstate5 state_set_driver state5 50
Rstate0 state0 0 50
Rstate1 state1 0 50
Rstate2 state2 0 50
Rstate4 state4 0 50

* TOP CELL AND ITS COMBINER LOAD
Xdut rfin_p rfin_n out_p out_n iref pd state0 state1 state2 state3 state4 state5 strobe rst_n
+ vdda vddl 0 phaseshifter_top
Xcombiner out_p out_n comb_p comb_n vbench 0 combiner_pair

.control
save vdda#branch vddl#branch viref#branch
tran 10p 70n 0 100p

* AT REST, STATE 0, AFTER THE RESET
meas tran vdda_rest avg vdda#branch from=10n to=19n
meas tran vddl_rest avg vddl#branch from=10n to=19n
meas tran iref_rest avg viref#branch from=10n to=19n

* EACH LOAD, FROM THE STATE CHANGE TO THE NEXT ONE, LESS THE CURRENT AT REST
meas tran vddl_first integ vddl#branch from=19n to=44n
meas tran vddl_second integ vddl#branch from=44n to=69n
meas tran vdda_first integ vdda#branch from=19n to=44n
meas tran vdda_second integ vdda#branch from=44n to=69n

let vdda_rest_ma = -1e3*vdda_rest
let vddl_rest_na = -1e9*vddl_rest
let iref_rest_ua = 1e6*iref_rest
let vddl_load_fc = -1e15*(vddl_first + vddl_second - 2*25n*vddl_rest)/2
let vdda_load_fc = -1e15*(vdda_first + vdda_second - 2*25n*vdda_rest)/2
print vdda_rest_ma vddl_rest_na iref_rest_ua vddl_load_fc vdda_load_fc
.endc
.end
