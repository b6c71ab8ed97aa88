.subckt ppf INP INN IP IN QP QN CM2 VGT VDDA VSS
.param cunit=10.25u rl=2u rcm=10u

* STAGE 1, both pairs driven from the buffer
* Each transistor is four Nx = 1 devices, so that their mismatch draws average.
XQ1IP1 I1N INP T1I VSS npn13G2 Nx=1 $ four devices, 0.3 mA in all, keep RE small against VT/IC
XQ1IP2 I1N INP T1I VSS npn13G2 Nx=1
XQ1IP3 I1N INP T1I VSS npn13G2 Nx=1
XQ1IP4 I1N INP T1I VSS npn13G2 Nx=1
XQ1IN1 I1P INN T1I VSS npn13G2 Nx=1
XQ1IN2 I1P INN T1I VSS npn13G2 Nx=1
XQ1IN3 I1P INN T1I VSS npn13G2 Nx=1
XQ1IN4 I1P INN T1I VSS npn13G2 Nx=1
XQ1QP1 Q1N INP T1Q VSS npn13G2 Nx=1
XQ1QP2 Q1N INP T1Q VSS npn13G2 Nx=1
XQ1QP3 Q1N INP T1Q VSS npn13G2 Nx=1
XQ1QP4 Q1N INP T1Q VSS npn13G2 Nx=1
XQ1QN1 Q1P INN T1Q VSS npn13G2 Nx=1
XQ1QN2 Q1P INN T1Q VSS npn13G2 Nx=1
XQ1QN3 Q1P INN T1Q VSS npn13G2 Nx=1
XQ1QN4 Q1P INN T1Q VSS npn13G2 Nx=1
XC1A1 INP I1P cap_cmim w={cunit} l={cunit} $ four 158 fF units, centred on the extracted layout at 2.3 to 2.7 GHz over the corners
XC1A2 INP I1P cap_cmim w={cunit} l={cunit}
XC1A3 INP I1P cap_cmim w={cunit} l={cunit}
XC1A4 INP I1P cap_cmim w={cunit} l={cunit}
XC1B1 INN I1N cap_cmim w={cunit} l={cunit}
XC1B2 INN I1N cap_cmim w={cunit} l={cunit}
XC1B3 INN I1N cap_cmim w={cunit} l={cunit}
XC1B4 INN I1N cap_cmim w={cunit} l={cunit}
XC1C1 INN Q1P cap_cmim w={cunit} l={cunit}
XC1C2 INN Q1P cap_cmim w={cunit} l={cunit}
XC1C3 INN Q1P cap_cmim w={cunit} l={cunit}
XC1C4 INN Q1P cap_cmim w={cunit} l={cunit}
XC1D1 INP Q1N cap_cmim w={cunit} l={cunit}
XC1D2 INP Q1N cap_cmim w={cunit} l={cunit}
XC1D3 INP Q1N cap_cmim w={cunit} l={cunit}
XC1D4 INP Q1N cap_cmim w={cunit} l={cunit}
XR1A CM1 I1P VSS rppd w=4u l={rl} $ 147 ohm, gm_eff R near 1.5 keeps each loaded stage above 0 dB
XR1B CM1 I1N VSS rppd w=4u l={rl}
XR1C CM1 Q1P VSS rppd w=4u l={rl}
XR1D CM1 Q1N VSS rppd w=4u l={rl}
XR1CM VDDA CM1 VSS rppd w=8u l={rcm} $ common drop of 0.45 V, carries no differential signal
XM1I T1I VGT VSS VSS sg13_hv_nmos w=60u l=1u ng=12 as=18p ad=18p ps=127.2u pd=127.2u $ 12 tail units, 0.6 mA
XM1Q T1Q VGT VSS VSS sg13_hv_nmos w=60u l=1u ng=12 as=18p ad=18p ps=127.2u pd=127.2u

* STAGE 2
* Q leaves inverted, so that it leads I by 90 degrees and the phase rises with the state
XQ2IP1 IN I1P T2I VSS npn13G2 Nx=1
XQ2IP2 IN I1P T2I VSS npn13G2 Nx=1
XQ2IP3 IN I1P T2I VSS npn13G2 Nx=1
XQ2IP4 IN I1P T2I VSS npn13G2 Nx=1
XQ2IN1 IP I1N T2I VSS npn13G2 Nx=1
XQ2IN2 IP I1N T2I VSS npn13G2 Nx=1
XQ2IN3 IP I1N T2I VSS npn13G2 Nx=1
XQ2IN4 IP I1N T2I VSS npn13G2 Nx=1
XQ2QP1 QP Q1P T2Q VSS npn13G2 Nx=1
XQ2QP2 QP Q1P T2Q VSS npn13G2 Nx=1
XQ2QP3 QP Q1P T2Q VSS npn13G2 Nx=1
XQ2QP4 QP Q1P T2Q VSS npn13G2 Nx=1
XQ2QN1 QN Q1N T2Q VSS npn13G2 Nx=1
XQ2QN2 QN Q1N T2Q VSS npn13G2 Nx=1
XQ2QN3 QN Q1N T2Q VSS npn13G2 Nx=1
XQ2QN4 QN Q1N T2Q VSS npn13G2 Nx=1
XC2A1 Q1P IP cap_cmim w={cunit} l={cunit} $ second stage pole equal to the first
XC2A2 Q1P IP cap_cmim w={cunit} l={cunit}
XC2A3 Q1P IP cap_cmim w={cunit} l={cunit}
XC2A4 Q1P IP cap_cmim w={cunit} l={cunit}
XC2B1 Q1N IN cap_cmim w={cunit} l={cunit}
XC2B2 Q1N IN cap_cmim w={cunit} l={cunit}
XC2B3 Q1N IN cap_cmim w={cunit} l={cunit}
XC2B4 Q1N IN cap_cmim w={cunit} l={cunit}
XC2C1 I1N QN cap_cmim w={cunit} l={cunit}
XC2C2 I1N QN cap_cmim w={cunit} l={cunit}
XC2C3 I1N QN cap_cmim w={cunit} l={cunit}
XC2C4 I1N QN cap_cmim w={cunit} l={cunit}
XC2D1 I1P QP cap_cmim w={cunit} l={cunit}
XC2D2 I1P QP cap_cmim w={cunit} l={cunit}
XC2D3 I1P QP cap_cmim w={cunit} l={cunit}
XC2D4 I1P QP cap_cmim w={cunit} l={cunit}
XR2A CM2 IP VSS rppd w=4u l={rl}
XR2B CM2 IN VSS rppd w=4u l={rl}
XR2C CM2 QN VSS rppd w=4u l={rl}
XR2D CM2 QP VSS rppd w=4u l={rl}
XR2CM VDDA CM2 VSS rppd w=8u l={rcm} $ also the vector cells' base bias
XM2I T2I VGT VSS VSS sg13_hv_nmos w=60u l=1u ng=12 as=18p ad=18p ps=127.2u pd=127.2u
XM2Q T2Q VGT VSS VSS sg13_hv_nmos w=60u l=1u ng=12 as=18p ad=18p ps=127.2u pd=127.2u

.ends ppf
