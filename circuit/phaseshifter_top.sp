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

* ESTIMATED WIRE LOADS
* The routed decoder is a 103 um square whose pins the flow places on any edge. Each route is taken as
* 200 um, about twice the decoder's side, whether it runs on to the farther DAC's level shifters or around
* the decoder to the macro's pins, at the 0.17 fF/um of signal wire of the kit's flow platform.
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
.ends phaseshifter_top
