ports: differential input and output impedance, IREF pin voltage and supply currents at state {state}
.include ../circuit/current_dac.sp
.include ../circuit/phaseshifter_core.sp
.include ../circuit/route_loads.sp
.include cells/reference.sp
.include cells/combiner.sp
* noopiter and gminfactor=2.5 as in the states bench: the first Newton pass never converges.
.option rshunt=1e12 noopiter gminfactor=2.5
.param state=0
.include cells/state_code.sp

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}
Vbench vbench 0 {vdd}

* PTAT REFERENCE, METERED INTO IREF
Xref iref_src vbench 0 ptat_reference
Viref iref_src iref dc 0

* POWER-DOWN LOW
Vpd pd 0 dc 0

* RF SOURCE, ONE DIFFERENTIAL SOURCE BETWEEN TWO 50 OHM HALVES
Vrf sp sn dc 0 ac 1
Rsp sp rfin_p 50
Rsn sn rfin_n 50
Rcm sn 0 1meg

* MACRO
Xdut rfin_p rfin_n out_p out_n iref pd
+ i_sign i_mag0 i_mag1 i_mag2 i_mag3 i_mag4 q_sign q_mag0 q_mag1 q_mag2 q_mag3 q_mag4
+ vdda vddl 0 phaseshifter_core

* OUTPUT TEST CURRENT AND METERED COMBINER LOAD
* The test current enters OUT_P and leaves OUT_N. The combiner's own share is metered and taken out,
* so the output impedance is the macro's alone.
Iout out_n out_p dc 0 ac 0
Vcomb_p out_p comb_in_p dc 0
Vcomb_n out_n comb_in_n dc 0
Xcombiner comb_in_p comb_in_n comb_p comb_n vbench 0 combiner_pair

.control
op
let iref_pin_v = v(iref)
let vdda_current_ma = -1e3*i(vdda)
let vddl_current_ua = -1e6*i(vddl)
let iref_current_ua = 1e6*i(viref)
print iref_pin_v vdda_current_ma vddl_current_ua iref_current_ua

* INPUT
* 2.3 to 2.7 GHz in 50 MHz steps, so that 2.3, 2.45 and 2.7 GHz are points 0, 3 and 8.
ac lin 9 2.3g 2.7g
let z_in = v(rfin_p, rfin_n)/(-i(vrf))
let input_r_2g30_ohm = real(z_in[0])
let input_x_2g30_ohm = imag(z_in[0])
let input_r_2g45_ohm = real(z_in[3])
let input_x_2g45_ohm = imag(z_in[3])
let input_r_2g70_ohm = real(z_in[8])
let input_x_2g70_ohm = imag(z_in[8])
let input_rp_2g45_ohm = 1/real(1/z_in[3])
let input_cp_2g45_ff = 1e15*imag(1/z_in[3])/(2*pi*frequency[3])
print input_r_2g30_ohm input_x_2g30_ohm input_r_2g45_ohm input_x_2g45_ohm input_r_2g70_ohm input_x_2g70_ohm
print input_rp_2g45_ohm input_cp_2g45_ff

* OUTPUT
alter @vrf[acmag] = 0
alter @iout[acmag] = 1
ac lin 9 2.3g 2.7g
let macro_current = (1 - i(vcomb_p) + 1 + i(vcomb_n))/2
let z_out = v(out_p, out_n)/macro_current
let output_r_2g30_ohm = real(z_out[0])
let output_x_2g30_ohm = imag(z_out[0])
let output_r_2g45_ohm = real(z_out[3])
let output_x_2g45_ohm = imag(z_out[3])
let output_r_2g70_ohm = real(z_out[8])
let output_x_2g70_ohm = imag(z_out[8])
let output_rp_2g45_ohm = 1/real(1/z_out[3])
let output_cp_2g45_ff = 1e15*imag(1/z_out[3])/(2*pi*frequency[3])
print output_r_2g30_ohm output_x_2g30_ohm output_r_2g45_ohm output_x_2g45_ohm output_r_2g70_ohm output_x_2g70_ohm
print output_rp_2g45_ohm output_cp_2g45_ff
.endc
.end
