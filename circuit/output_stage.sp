.subckt output_stage SUMP SUMN OUTP OUTN VGT VDDA VSS
.param rsum=9u rdeg=1u rload=4u rcmo=4.8u

* SUMMING LOAD
XRSP VDDA SUMP VSS rppd w=8u l={rsum} $ 290 ohm, 0.45 V drop at 1.55 mA
XRSN VDDA SUMN VSS rppd w=8u l={rsum}
XRMP SUMP SUMCM VSS rppd w=1u l=38u $ 10 kohm each, 0.12 dB of load on the summing node
XRMN SUMN SUMCM VSS rppd w=1u l=38u

* INPUT COUPLING
* The summing node's DC steps with the state by the vector pairs' offsets, so the pair takes
* its bias from the summing node's common mode and not from the node itself.
XCP BP SUMP cap_cmim w=36u l=36u $ 2 pF, bottom plate on the summing node
XCN BN SUMN cap_cmim w=36u l=36u
XRBP SUMCM BP VSS rppd w=1u l=18.5u $ 5 kohm, 10 ns with the coupling cap
XRBN SUMCM BN VSS rppd w=1u l=18.5u

* OUTPUT PAIR
* Each transistor is four Nx = 1 devices, one for each drawn cell, so that their mismatch draws average.
XQP1 OUTN BP EP VSS npn13G2 Nx=1 $ 0.8 mA a side
XQP2 OUTN BP EP VSS npn13G2 Nx=1
XQP3 OUTN BP EP VSS npn13G2 Nx=1
XQP4 OUTN BP EP VSS npn13G2 Nx=1
XQN1 OUTP BN EN VSS npn13G2 Nx=1
XQN2 OUTP BN EN VSS npn13G2 Nx=1
XQN3 OUTP BN EN VSS npn13G2 Nx=1
XQN4 OUTP BN EN VSS npn13G2 Nx=1
XREP EP TAIL VSS rppd w=4u l={rdeg} $ 82 ohm, linear over the summing swing
XREN EN TAIL VSS rppd w=4u l={rdeg}
XMT TAIL VGT VSS VSS sg13_hv_nmos w=160u l=1u ng=32 as=48p ad=48p ps=339.2u pd=339.2u $ 32 tail units, 1.6 mA
XRLP CMO OUTP VSS rppd w=4u l={rload} $ 280 ohm, sets the stage gain into the combiner pair
XRLN CMO OUTN VSS rppd w=4u l={rload}
XRCM VDDA CMO VSS rppd w=8u l={rcmo} $ extra common drop puts the outputs near VDDA - 0.5 V
.ends output_stage
