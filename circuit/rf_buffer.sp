.subckt rf_buffer RFIN_P RFIN_N OUTP OUTN VB_RF VGT VDDA VSS
.param rdeg=0.5u rload=2u rcmb=8u

* INPUT COUPLING
XCP BP RFIN_P cap_cmim w=30u l=30u $ 1.35 pF, bottom plate on the pin, input pole far below the band
XCN BN RFIN_N cap_cmim w=30u l=30u
XRBP VB_RF BP VSS rppd w=1u l=7u $ 2 kohm, keeps the pins high impedance, 3 ns with the coupling cap
XRBN VB_RF BN VSS rppd w=1u l=7u

* DEGENERATED PAIR
* Each transistor is four Nx = 1 devices, so that their mismatch draws average.
XQP1 OUTN BP EP VSS npn13G2 Nx=1 $ 0.6 mA in the four
XQP2 OUTN BP EP VSS npn13G2 Nx=1
XQP3 OUTN BP EP VSS npn13G2 Nx=1
XQP4 OUTN BP EP VSS npn13G2 Nx=1
XQN1 OUTP BN EN VSS npn13G2 Nx=1
XQN2 OUTP BN EN VSS npn13G2 Nx=1
XQN3 OUTP BN EN VSS npn13G2 Nx=1
XQN4 OUTP BN EN VSS npn13G2 Nx=1
XREP EP TAIL VSS rppd w=4u l={rdeg} $ 33 ohm, balances the noise figure against input compression
XREN EN TAIL VSS rppd w=4u l={rdeg}
XMT TAIL VGT VSS VSS sg13_hv_nmos w=120u l=1u ng=24 as=36p ad=36p ps=254.4u pd=254.4u $ 24 tail units, 1.2 mA

* LOADS
XRLP CMB OUTP VSS rppd w=4u l={rload}
XRLN CMB OUTN VSS rppd w=4u l={rload}
XRCM VDDA CMB VSS rppd w=8u l={rcmb} $ common drop of 0.45 V, the filter's bias level

.ends rf_buffer
