quadrature: I/Q phase and gain error of the drawn filter between the buffer and both vector cells
.include cells/reference.sp
.include ../circuit/bias.sp
.include ../circuit/rf_buffer.sp
.include ../circuit/vector_cell.sp
.include ../circuit/output_stage.sp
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

* FILTER BETWEEN THE BUFFER AND THE VECTOR CELLS, AS IN THE MACRO
Xbuffer rfin_p rfin_n buf_p buf_n vb_rf vgt vdda 0 rf_buffer
Xppf buf_p buf_n i_p i_n q_p q_n vb_vec vgt vdda 0 ppf
Xvector_i i_p i_n sum_p sum_n tail_ia tail_ib vb_vec 0 vector_cell
Xvector_q q_p q_n sum_p sum_n tail_qa tail_qb vb_vec 0 vector_cell

* VECTOR CELL TAILS AT STATE 8, 31 UNITS A CELL AS FROM THE DACS
Bia tail_ia 0 i = 50u*26.5*(temper+273.15)/300.15
Bib tail_ib 0 i = 50u*4.5*(temper+273.15)/300.15
Bqa tail_qa 0 i = 50u*26.5*(temper+273.15)/300.15
Bqb tail_qb 0 i = 50u*4.5*(temper+273.15)/300.15

* SUMMING NODE LOAD
Xoutput sum_p sum_n out_p out_n vgt vdda 0 output_stage
Xroutes buf_p buf_n i_p i_n q_p q_n sum_p sum_n tail_ia tail_ib tail_qa tail_qb out_p out_n 0 route_loads
Xcombiner out_p out_n comb_p comb_n vdda 0 combiner_pair

.control
ac lin 41 2.3g 2.7g
let vi = v(i_p)-v(i_n)
let vq = v(q_p)-v(q_n)
let phase_error = abs(180/pi*cph(vq/vi) - 90)
let gain_error = abs(db(vq/vi))
meas ac iq_phase_error_deg max phase_error
meas ac iq_gain_error_db max gain_error
.endc
.end
