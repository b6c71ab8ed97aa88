* SUPPLY AND REFERENCE
VDDA vdda 0 {vdd}
VBIAS vdda vdda_bias 0
XREF iref_source vdda 0 ptat_reference
VIREF iref_source iref 0
XBIAS iref pd_h pd_hb vgt vb_rf dac_gate cas_gate vdda_bias 0 bias

* TAIL UNITS ON VGT
* One unit of the output tail is metered on its own drain source.
VTAIL tail_drain 0 1.0
VPROBE probe 0 1.0
XPROBE probe vgt 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
XBUFTAIL tail_drain vgt 0 0 sg13_hv_nmos w=120u l=1u ng=24 as=36p ad=36p ps=254.4u pd=254.4u
XPPFTAIL tail_drain vgt 0 0 sg13_hv_nmos w=60u l=1u ng=12 m=4 as=18p ad=18p ps=127.2u pd=127.2u
XOUTTAIL tail_drain vgt 0 0 sg13_hv_nmos w=155u l=1u ng=31 as=46.5p ad=46.5p ps=328.6u pd=328.6u

* BUFFER BASES
* The input coupling caps are included because VB_RF charges them on wake-up. The emitter sinks
* follow the metered tail unit and lose their current below 0.1 V, as the buffer's own tail would.
XRBP vb_rf bp 0 rppd w=1u l=7u
XRBN vb_rf bn 0 rppd w=1u l=7u
XCP rfin_p bp cap_cmim w=30u l=30u
XCN rfin_n bn cap_cmim w=30u l=30u
RSP rfin_p 0 50
RSN rfin_n 0 50
VCOLLECTOR vdda collector 0
XQP collector bp ep 0 npn13G2 Nx=4
XQN collector bn en 0 npn13G2 Nx=4
BEP ep 0 I = 12 * min(max(-i(VPROBE), 0), 100u) * min(max(10 * v(ep), 0), 1)
BEN en 0 I = 12 * min(max(-i(VPROBE), 0), 100u) * min(max(10 * v(en), 0), 1)

* DAC ARRAYS ON THE GATE LINES
* Both arrays load the gate lines as in the macro. Each array's two tails join in one meter
* at the vector emitter level, so the meter reads its full scale whatever the code.
VDACI dac_tail_i 0 1.2
VDACQ dac_tail_q 0 1.2
XDACI 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda dac_tail_i dac_tail_i dac_gate cas_gate 0 dac_array
XDACQ 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda 0 vdda dac_tail_q dac_tail_q dac_gate cas_gate 0 dac_array
