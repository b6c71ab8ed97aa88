output: gain of the output stage from the summing node into the combiner pair, driven by both vector cells
.include cells/reference.sp
.include ../circuit/bias.sp
.include ../circuit/rf_buffer.sp
.include ../circuit/ppf.sp
.include ../circuit/vector_cell.sp
.include ../circuit/route_loads.sp
.include cells/combiner.sp
.option method=gear reltol=1e-4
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

* CHAIN UP TO THE SUMMING NODE
Xbuffer rfin_p rfin_n buf_p buf_n vb_rf vgt vdda 0 rf_buffer
Xppf buf_p buf_n i_p i_n q_p q_n vb_vec vgt vdda 0 ppf
Xvector_i i_p i_n sum_p sum_n tail_ia tail_ib vb_vec 0 vector_cell
Xvector_q q_p q_n sum_p sum_n tail_qa tail_qb vb_vec 0 vector_cell

* VECTOR CELL TAILS AT STATE 8, 31 UNITS A CELL AS FROM THE DACS
Bia tail_ia 0 i = 50u*26.5*(temper+273.15)/300.15
Bib tail_ib 0 i = 50u*4.5*(temper+273.15)/300.15
Bqa tail_qa 0 i = 50u*26.5*(temper+273.15)/300.15
Bqb tail_qb 0 i = 50u*4.5*(temper+273.15)/300.15

* OUTPUT STAGE INTO THE COMBINER PAIR
Xoutput sum_p sum_n out_p out_n vgt vdda 0 output_stage
Xroutes buf_p buf_n i_p i_n q_p q_n sum_p sum_n tail_ia tail_ib tail_qa tail_qb out_p out_n 0 route_loads
Xcombiner out_p out_n comb_p comb_n vdda 0 combiner_pair

.control
ac lin 41 2.3g 2.7g
let vsum = v(sum_p)-v(sum_n)
let vout = v(out_p)-v(out_n)
let gain = db(vout/vsum)
meas ac gain_db find gain at=2.45g
.endc
.end
