.subckt route_loads BUF_P BUF_N I_P I_N Q_P Q_N SUM_P SUM_N TAIL_IA TAIL_IB TAIL_QA TAIL_QB OUT_P OUT_N VSS
* ROUTES BETWEEN THE BLOCKS
* Wire only. Extraction supplies every net inside a drawn block and the coupling capacitors'
* bottom plates, so none of that is counted here.
XWBUF_P BUF_P VSS cparasitic c=15f $ buffer collectors to the filter's first-stage bases
XWBUF_N BUF_N VSS cparasitic c=15f
XWI_P I_P VSS cparasitic c=10f $ filter outputs to the vector cells' coupling capacitors
XWI_N I_N VSS cparasitic c=10f
XWQ_P Q_P VSS cparasitic c=10f
XWQ_N Q_N VSS cparasitic c=10f
XWSUM_P SUM_P VSS cparasitic c=50f $ 15 fF from each vector cell and 20 fF to the output stage
XWSUM_N SUM_N VSS cparasitic c=50f
XWTAIL_IA TAIL_IA VSS cparasitic c=5f $ the vector cells' ends of the DAC tail lines
XWTAIL_IB TAIL_IB VSS cparasitic c=5f
XWTAIL_QA TAIL_QA VSS cparasitic c=5f
XWTAIL_QB TAIL_QB VSS cparasitic c=5f
XWOUT_P OUT_P VSS cparasitic c=15f $ output stage to the macro's pins
XWOUT_N OUT_N VSS cparasitic c=15f
.ends route_loads
