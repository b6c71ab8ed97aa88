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
XQP OUTN BP EP VSS npn13G2 Nx=4 $ 0.8 mA each
XQN OUTP BN EN VSS npn13G2 Nx=4
XREP EP TAIL VSS rppd w=4u l={rdeg} $ 82 ohm, linear over the summing swing
XREN EN TAIL VSS rppd w=4u l={rdeg}
XMT TAIL VGT VSS VSS sg13_hv_nmos w=160u l=1u ng=32 as=48p ad=48p ps=339.2u pd=339.2u $ 32 tail units, 1.6 mA
XRLP CMO OUTP VSS rppd w=4u l={rload} $ 280 ohm, sets the stage gain into the combiner pair
XRLN CMO OUTN VSS rppd w=4u l={rload}
XRCM VDDA CMO VSS rppd w=8u l={rcmo} $ extra common drop puts the outputs near VDDA - 0.5 V

* WIRE LOADS
* Inside the cell only, until it is drawn and extracted. The routes are in route_loads.
XW1 SUMP VSS cparasitic c=14f $ bottom plate
XW2 SUMN VSS cparasitic c=14f
XW5 BP VSS cparasitic c=5f
XW6 BN VSS cparasitic c=5f
.ends output_stage
