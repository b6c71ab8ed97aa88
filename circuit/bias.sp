.subckt bias IREF PD_H PD_HB VGT VB_RF DAC_GATE CAS_GATE VDDA VSS
* REFERENCE INPUT
XMSW IREF PD_HB VGT VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u $ wide, so IREF stays near 1.2 V at slow_cold
XMREF VGT VGT VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=2 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ two tail units take 100 uA
XWVGT VGT VSS cparasitic c=200f $ route to the buffer, filter and output tails

* PMOS GATE LINE
XMFEED PGATE VGT VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=2 as=1.5p ad=1.5p ps=10.6u pd=10.6u $ two tail units, 100 uA
XMPREF PGATE PGATE VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 m=10 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ 10 uA a unit, 0.25 V headroom

* DAC REFERENCE DIODES
* One source diode and one cascode diode feed the gate lines of both arrays, so the ratio of the
* I and Q full scales rests on the arrays' own half-unit sources.
XMDAC DAC_GATE PGATE VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 m=10 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ 100 uA
XMCAS CAS_GATE PGATE VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ 20 uA
XMDREF DAC_GATE DAC_GATE VSS VSS sg13_hv_nmos w=12u l=2.5u ng=4 as=3.6p ad=3.6p ps=26.4u pd=26.4u $ four half-unit fingers carry 100 uA
XMCREF CAS_GATE CAS_GATE VSS VSS sg13_hv_nmos w=2.5u l=5.5u ng=1 as=0.75p ad=0.75p ps=5.6u pd=5.6u $ weak diode, splits the headroom between sources and cascodes, 0.09 V or more each at every corner and crossing
XWDAC DAC_GATE VSS cparasitic c=100f $ runs to both arrays
XWCAS CAS_GATE VSS cparasitic c=100f

* BUFFER BASE BIAS
* VB_RF hangs from VDDA, as the buffer's collectors do, so the buffer's VCE stays near 0.45 V plus VBE at
* any supply. With PD high the sink is off and the bases rise to VDDA with the collectors.
XRVB VDDA VB_RF VSS rppd w=1u l=11.5u $ 3 kohm, 0.9 V below VDDA at 300 uA
XMVB VB_RF VGT VSS VSS sg13_hv_nmos w=30u l=1u ng=6 as=9p ad=9p ps=63.6u pd=63.6u $ six tail units, 300 uA
XCVB VDDA VB_RF cap_cmim w=18u l=18u $ 0.5 pF to VDDA, so supply ripple reaches the bases as common mode

* POWER-DOWN
XMPUP PGATE PD_HB VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMPDGT VGT PD_H VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMPDD DAC_GATE PD_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMPDC CAS_GATE PD_H VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends bias
