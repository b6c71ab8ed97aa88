offsets: DC offsets along the chain, I and Q DAC full scales and filter I/Q error, state 0
.include ../../circuit/current_dac.sp
.include ../../circuit/route_loads.sp
.include ../cells/reference.sp
.include ../cells/combiner.sp
.option method=gear reltol=1e-4 rshunt=1e12
.param state=0
.include ../cells/state_code.sp

* MACRO WITH METERED TAIL AND COLLECTOR LINES
* This copy of phaseshifter_core stands in for circuit/phaseshifter_core.sp and adds only 0 V
* meters, in the four DAC tail lines and in the vector cells' collector lines.
* tests/test_bench_copies.py checks that it matches the macro once the meters are taken out.
.subckt phaseshifter_core RFIN_P RFIN_N OUT_P OUT_N IREF PD
+ I_SIGN I_MAG0 I_MAG1 I_MAG2 I_MAG3 I_MAG4 Q_SIGN Q_MAG0 Q_MAG1 Q_MAG2 Q_MAG3 Q_MAG4
+ VDDA VDDL VSS
* BIAS AND POWER-DOWN
XPD PD PD_H PD_HB VDDL VDDA VSS level_shift
XBIAS IREF PD_H PD_HB VGT VB_RF DAC_GATE CAS_GATE VDDA VSS bias

* SIGNAL PATH
XBUF RFIN_P RFIN_N BUF_P BUF_N VB_RF VGT VDDA VSS rf_buffer
XPPF BUF_P BUF_N I_P I_N Q_P Q_N VB_VEC VGT VDDA VSS ppf
XVI I_P I_N SUM_P_I SUM_N_I TAIL_IA TAIL_IB VB_VEC VSS vector_cell
XVQ Q_P Q_N SUM_P_Q SUM_N_Q TAIL_QA TAIL_QB VB_VEC VSS vector_cell
XOUT SUM_P SUM_N OUT_P OUT_N VGT VDDA VSS output_stage
XROUTES BUF_P BUF_N I_P I_N Q_P Q_N SUM_P SUM_N TAIL_IA TAIL_IB TAIL_QA TAIL_QB OUT_P OUT_N VSS route_loads

* DACS
XDI I_SIGN I_MAG0 I_MAG1 I_MAG2 I_MAG3 I_MAG4 TAIL_IA_DAC TAIL_IB_DAC DAC_GATE CAS_GATE VDDL VDDA VSS current_dac
XDQ Q_SIGN Q_MAG0 Q_MAG1 Q_MAG2 Q_MAG3 Q_MAG4 TAIL_QA_DAC TAIL_QB_DAC DAC_GATE CAS_GATE VDDL VDDA VSS current_dac

* METERS
VMETER_IA TAIL_IA TAIL_IA_DAC 0
VMETER_IB TAIL_IB TAIL_IB_DAC 0
VMETER_QA TAIL_QA TAIL_QA_DAC 0
VMETER_QB TAIL_QB TAIL_QB_DAC 0
VMETER_SUM_P_I SUM_P SUM_P_I 0
VMETER_SUM_N_I SUM_N SUM_N_I 0
VMETER_SUM_P_Q SUM_P SUM_P_Q 0
VMETER_SUM_N_Q SUM_N SUM_N_Q 0
.ends phaseshifter_core

* POWER-DOWN LOW
Vpd pd 0 dc 0

* RF SOURCE, TWO 50 OHM HALVES
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp rfin_p 50
Rsn sn rfin_n 50

.include ../cells/fixture.sp

.control
op

* DIFFERENTIAL DC AT EACH PAIR INPUT
let buffer_offset_mv = 1000*(v(xdut.buf_p) - v(xdut.buf_n))
let stage1_i_offset_mv = 1000*(v(xdut.xppf.i1p) - v(xdut.xppf.i1n))
let stage1_q_offset_mv = 1000*(v(xdut.xppf.q1p) - v(xdut.xppf.q1n))
let stage2_i_offset_mv = 1000*(v(xdut.i_p) - v(xdut.i_n))
let stage2_q_offset_mv = 1000*(v(xdut.q_p) - v(xdut.q_n))
let vector_i_base_offset_mv = 1000*(v(xdut.xvi.bp) - v(xdut.xvi.bn))
let vector_q_base_offset_mv = 1000*(v(xdut.xvq.bp) - v(xdut.xvq.bn))
let output_base_offset_mv = 1000*(v(xdut.xout.bp) - v(xdut.xout.bn))
let summing_offset_mv = 1000*(v(xdut.sum_p) - v(xdut.sum_n))
echo "buffer_offset_mv = $&buffer_offset_mv"
echo "stage1_i_offset_mv = $&stage1_i_offset_mv"
echo "stage1_q_offset_mv = $&stage1_q_offset_mv"
echo "stage2_i_offset_mv = $&stage2_i_offset_mv"
echo "stage2_q_offset_mv = $&stage2_q_offset_mv"
echo "vector_i_base_offset_mv = $&vector_i_base_offset_mv"
echo "vector_q_base_offset_mv = $&vector_q_base_offset_mv"
echo "output_base_offset_mv = $&output_base_offset_mv"
echo "summing_offset_mv = $&summing_offset_mv"

* VECTOR CELLS' OWN IMBALANCE
* The bases sit behind the coupling, so the pairs' own offsets show only in their collector
* currents. At state 0 the I cell runs pair A alone (31 units), and the Q cell splits 15.5 units
* to each pair, so its figure is the difference of its two pairs.
let vector_i_sum = i(v.xdut.vmeter_sum_p_i) + i(v.xdut.vmeter_sum_n_i)
let vector_q_sum = i(v.xdut.vmeter_sum_p_q) + i(v.xdut.vmeter_sum_n_q)
let vector_i_imbalance_pct = 100*(i(v.xdut.vmeter_sum_n_i) - i(v.xdut.vmeter_sum_p_i))/vector_i_sum
let vector_q_imbalance_pct = 100*(i(v.xdut.vmeter_sum_n_q) - i(v.xdut.vmeter_sum_p_q))/vector_q_sum
echo "vector_i_imbalance_pct = $&vector_i_imbalance_pct"
echo "vector_q_imbalance_pct = $&vector_q_imbalance_pct"

* SECOND-STAGE GM IMBALANCE
* Each pair's current split is read from the drops across its two load resistors, which share
* CM2. Intrinsic gm goes as the tail current times 1 - tanh^2 of the split, so the estimate leaves
* out the emitter resistance and the 0.5 % mismatch of the loads.
let drop_ip = v(xdut.vb_vec) - v(xdut.i_p)
let drop_in = v(xdut.vb_vec) - v(xdut.i_n)
let drop_qp = v(xdut.vb_vec) - v(xdut.q_p)
let drop_qn = v(xdut.vb_vec) - v(xdut.q_n)
let split_i = (drop_ip - drop_in)/(drop_ip + drop_in)
let split_q = (drop_qp - drop_qn)/(drop_qp + drop_qn)
let gm_i = (drop_ip + drop_in)*(1 - split_i^2)
let gm_q = (drop_qp + drop_qn)*(1 - split_q^2)
let stage2_gm_imbalance_pct = 100*(gm_q/gm_i - 1)
echo "stage2_gm_imbalance_pct = $&stage2_gm_imbalance_pct"

* I AND Q DAC FULL SCALES
* Each array carries its 31 units in every code, split between its two tails.
let full_scale_i = i(v.xdut.vmeter_ia) + i(v.xdut.vmeter_ib)
let full_scale_q = i(v.xdut.vmeter_qa) + i(v.xdut.vmeter_qb)
let full_scale_i_ma = 1000*full_scale_i
let full_scale_ratio_pct = 100*(full_scale_i/full_scale_q - 1)
echo "full_scale_i_ma = $&full_scale_i_ma"
echo "full_scale_ratio_pct = $&full_scale_ratio_pct"

* FILTER I/Q ERROR AT 2.3, 2.45 AND 2.7 GHZ
ac lin 9 2.3g 2.7g
let filter_i = v(xdut.i_p) - v(xdut.i_n)
let filter_q = v(xdut.q_p) - v(xdut.q_n)
let iq_gain_db = db(filter_q/filter_i)
let iq_phase_deg = 180/pi*cph(filter_q/filter_i) - 90
let iq_gain_error_2g3_db = iq_gain_db[0]
let iq_gain_error_2g45_db = iq_gain_db[3]
let iq_gain_error_2g7_db = iq_gain_db[8]
let iq_phase_error_2g3_deg = iq_phase_deg[0]
let iq_phase_error_2g45_deg = iq_phase_deg[3]
let iq_phase_error_2g7_deg = iq_phase_deg[8]
echo "iq_gain_error_2g3_db = $&iq_gain_error_2g3_db"
echo "iq_gain_error_2g45_db = $&iq_gain_error_2g45_db"
echo "iq_gain_error_2g7_db = $&iq_gain_error_2g7_db"
echo "iq_phase_error_2g3_deg = $&iq_phase_error_2g3_deg"
echo "iq_phase_error_2g45_deg = $&iq_phase_error_2g45_deg"
echo "iq_phase_error_2g7_deg = $&iq_phase_error_2g7_deg"
.endc
.end
