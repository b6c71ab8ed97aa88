.subckt phaseshifter_top RFIN_P RFIN_N OUT_P OUT_N IREF PD
+ STATE0 STATE1 STATE2 STATE3 STATE4 STATE5 STROBE RST_N
+ VDDA VDDL VSS

* DECODER ON VDDL
XDEC STATE0 STATE1 STATE2 STATE3 STATE4 STATE5 STROBE RST_N
+ I_SIGN I_MAG0 I_MAG1 I_MAG2 I_MAG3 I_MAG4 Q_SIGN Q_MAG0 Q_MAG1 Q_MAG2 Q_MAG3 Q_MAG4
+ VDDL VSS phase_decoder

* ANALOG CORE
XCORE RFIN_P RFIN_N OUT_P OUT_N IREF PD
+ I_SIGN I_MAG0 I_MAG1 I_MAG2 I_MAG3 I_MAG4 Q_SIGN Q_MAG0 Q_MAG1 Q_MAG2 Q_MAG3 Q_MAG4
+ VDDA VDDL VSS phaseshifter_core
.ends phaseshifter_top
