.subckt phaseshifter_core RFIN_P RFIN_N OUT_P OUT_N IREF PD
+ I_SIGN I_MAG0 I_MAG1 I_MAG2 I_MAG3 I_MAG4 Q_SIGN Q_MAG0 Q_MAG1 Q_MAG2 Q_MAG3 Q_MAG4
+ VDDA VDDL VSS

* BIAS AND POWER-DOWN
XPD PD PD_H PD_HB VDDL VDDA VSS level_shift
XBIAS IREF PD_H PD_HB VGT VB_RF DAC_GATE CAS_GATE VDDA VSS bias

* SIGNAL PATH
XBUF RFIN_P RFIN_N BUF_P BUF_N VB_RF VGT VDDA VSS rf_buffer
XPPF BUF_P BUF_N I_P I_N Q_P Q_N VB_VEC VGT VDDA VSS ppf
XVI I_P I_N SUM_P SUM_N TAIL_IA TAIL_IB VB_VEC VSS vector_cell
XVQ Q_P Q_N SUM_P SUM_N TAIL_QA TAIL_QB VB_VEC VSS vector_cell
XOUT SUM_P SUM_N OUT_P OUT_N VGT VDDA VSS output_stage
XROUTES BUF_P BUF_N I_P I_N Q_P Q_N SUM_P SUM_N TAIL_IA TAIL_IB TAIL_QA TAIL_QB OUT_P OUT_N VSS route_loads

* DACS
XDI I_SIGN I_MAG0 I_MAG1 I_MAG2 I_MAG3 I_MAG4 TAIL_IA TAIL_IB DAC_GATE CAS_GATE VDDL VDDA VSS current_dac
XDQ Q_SIGN Q_MAG0 Q_MAG1 Q_MAG2 Q_MAG3 Q_MAG4 TAIL_QA TAIL_QB DAC_GATE CAS_GATE VDDL VDDA VSS current_dac
.ends phaseshifter_core
