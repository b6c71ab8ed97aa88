.subckt top_code_ports RFIN_P RFIN_N OUT_P OUT_N IREF PD
+ STATE0 STATE1 STATE2 STATE3 STATE4 STATE5 STROBE RST_N
+ I_SIGN I_MAG0 I_MAG1 I_MAG2 I_MAG3 I_MAG4 Q_SIGN Q_MAG0 Q_MAG1 Q_MAG2 Q_MAG3 Q_MAG4
+ VDDA VDDL VSS
* The decoder and the core in the order of phaseshifter_top, so that a seeded mismatch run draws
* them in the same order, with the decoder's outputs open and the core's code ports driven from outside.
XDEC STATE0 STATE1 STATE2 STATE3 STATE4 STATE5 STROBE RST_N
+ open_i_sign open_i_mag0 open_i_mag1 open_i_mag2 open_i_mag3 open_i_mag4
+ open_q_sign open_q_mag0 open_q_mag1 open_q_mag2 open_q_mag3 open_q_mag4
+ VDDL VSS phase_decoder
XCORE RFIN_P RFIN_N OUT_P OUT_N IREF PD
+ I_SIGN I_MAG0 I_MAG1 I_MAG2 I_MAG3 I_MAG4 Q_SIGN Q_MAG0 Q_MAG1 Q_MAG2 Q_MAG3 Q_MAG4
+ VDDA VDDL VSS phaseshifter_core

* ESTIMATED WIRE LOADS
* Those of phaseshifter_top, in its order.
XWI_SIGN I_SIGN VSS cparasitic c=35f
XWI_MAG0 I_MAG0 VSS cparasitic c=35f
XWI_MAG1 I_MAG1 VSS cparasitic c=35f
XWI_MAG2 I_MAG2 VSS cparasitic c=35f
XWI_MAG3 I_MAG3 VSS cparasitic c=35f
XWI_MAG4 I_MAG4 VSS cparasitic c=35f
XWQ_SIGN Q_SIGN VSS cparasitic c=35f
XWQ_MAG0 Q_MAG0 VSS cparasitic c=35f
XWQ_MAG1 Q_MAG1 VSS cparasitic c=35f
XWQ_MAG2 Q_MAG2 VSS cparasitic c=35f
XWQ_MAG3 Q_MAG3 VSS cparasitic c=35f
XWQ_MAG4 Q_MAG4 VSS cparasitic c=35f
XWSTROBE STROBE VSS cparasitic c=35f
XWRST_N RST_N VSS cparasitic c=35f
XWSTATE0 STATE0 VSS cparasitic c=35f
XWSTATE1 STATE1 VSS cparasitic c=35f
XWSTATE2 STATE2 VSS cparasitic c=35f
XWSTATE3 STATE3 VSS cparasitic c=35f
XWSTATE4 STATE4 VSS cparasitic c=35f
XWSTATE5 STATE5 VSS cparasitic c=35f
.ends top_code_ports
