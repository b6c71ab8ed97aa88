leakage: output of the vector cell at magnitude 0 against magnitude 31, driven by the filter and fed by a DAC array
.include cells/reference.sp
.include ../circuit/bias.sp
.include ../circuit/rf_buffer.sp
.include ../circuit/ppf.sp
.include ../circuit/vector_cell.sp
.include ../circuit/dac_array.sp
.include ../circuit/output_stage.sp
.include ../circuit/route_loads.sp
.include cells/combiner.sp
.option method=gear reltol=1e-4
.csparam supply = {vdd}
Vdda vdda 0 {vdd}

* BIAS BLOCK ON THE PTAT REFERENCE, AS IN THE MACRO
Vbench vbench 0 {vdd}
Xref iref vbench 0 ptat_reference
Vpd_h pd_h 0 0
Vpd_hb pd_hb 0 {vdd}
XBIAS iref pd_h pd_hb vgt vb_rf dac_gate cas_gate vdda 0 bias

* RF SOURCE, TWO 50 OHM HALVES
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp rfin_p 50
Rsn sn rfin_n 50

* BUFFER, FILTER AND BOTH VECTOR CELLS
* The Q cell loads the filter as in the macro, but its collectors go to a copy of the summing
* load, so only the cell under test reaches the output.
Xbuffer rfin_p rfin_n buf_p buf_n vb_rf vgt vdda 0 rf_buffer
Xppf buf_p buf_n i_p i_n q_p q_n cm2 vgt vdda 0 ppf
Xvector_i i_p i_n sum_p sum_n tail_ia tail_ib cm2 0 vector_cell
Xvector_q q_p q_n load_p load_n tail_qa tail_qb cm2 0 vector_cell
XRLOAD_P vdda load_p 0 rppd w=8u l=9u
XRLOAD_N vdda load_n 0 rppd w=8u l=9u

* DAC ARRAYS ON THE SHARED GATE LINES
* Code lines sit at the level shifters' VDDA levels, true and complement. The cell under test
* starts at sign 0, magnitude 31, and the Q array stays at magnitude 0.
Vsign sign 0 0
Vsignb signb 0 {vdd}
Vmag0 mag0 0 {vdd}
Vmag0b mag0b 0 0
Vmag1 mag1 0 {vdd}
Vmag1b mag1b 0 0
Vmag2 mag2 0 {vdd}
Vmag2b mag2b 0 0
Vmag3 mag3 0 {vdd}
Vmag3b mag3b 0 0
Vmag4 mag4 0 {vdd}
Vmag4b mag4b 0 0
Xdac_i sign signb mag0 mag0b mag1 mag1b mag2 mag2b mag3 mag3b mag4 mag4b
+ tail_ia tail_ib dac_gate cas_gate 0 dac_array
Xdac_q 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda
+ tail_qa tail_qb dac_gate cas_gate 0 dac_array

* SUMMING LOAD, OUTPUT STAGE AND COMBINER PAIR
Xoutput sum_p sum_n out_p out_n vgt vdda 0 output_stage
Xroutes buf_p buf_n i_p i_n q_p q_n sum_p sum_n tail_ia tail_ib tail_qa tail_qb out_p out_n 0 route_loads
Xcombiner out_p out_n comb_p comb_n vdda 0 combiner_pair

.control
ac lin 5 2.3g 2.7g
let full = mag(v(out_p) - v(out_n))

* MAGNITUDE 0, BOTH PAIRS AT 31 HALF UNITS
alter vmag0 dc = 0
alter vmag1 dc = 0
alter vmag2 dc = 0
alter vmag3 dc = 0
alter vmag4 dc = 0
alter vmag0b dc = $&supply
alter vmag1b dc = $&supply
alter vmag2b dc = $&supply
alter vmag3b dc = $&supply
alter vmag4b dc = $&supply
ac lin 5 2.3g 2.7g
let residue = mag(v(out_p) - v(out_n))

let ratio = 20*log10(residue/ac1.full)
let leakage_db = vecmax(ratio)
let full_gain_db = 20*log10(vecmin(ac1.full))
echo "leakage_db = $&leakage_db"
echo "full_gain_db = $&full_gain_db"
.endc
.end
