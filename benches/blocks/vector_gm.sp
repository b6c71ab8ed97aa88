vector cell transconductance against pair tail current
* Three copies of the cell share one swept tail current with pair A on, pair B off:
* one with its collectors held at their DC level (short-circuit Gm), one into the 290 ohm
* summing loads, and one driven at its collectors (output capacitance).

* SUPPLY AND BIAS
Vdda vdda 0 {vdd}
Vunits units 0 0
Bscale ptat_scale 0 v=(temper+273.15)/300.15

* SHORT-CIRCUIT GM
Vbase_sc base_sc 0 {vdd-0.45}
Vrf_sc_p rf_sc_p base_sc dc 0 ac 0.5
Vrf_sc_n rf_sc_n base_sc dc 0 ac -0.5
Rsource_sc_p rf_sc_p inp_sc 50
Rsource_sc_n rf_sc_n inn_sc 50
Vcollector_sc_p outp_sc 0 {vdd-0.45}
Vcollector_sc_n outn_sc 0 {vdd-0.45}
Btail_sc taila_sc 0 i=v(units)*50u*(temper+273.15)/300.15
XCELL_SC inp_sc inn_sc outp_sc outn_sc taila_sc tailb_sc base_sc 0 vector_cell

* GM INTO THE SUMMING LOAD
* Bench sinks carry whatever the pair under test does not, so each load keeps its real
* 31 units and the collectors stay at VDDA - 0.45 V through the sweep.
Vbase_ld base_ld 0 {vdd-0.45}
Vrf_ld_p rf_ld_p base_ld dc 0 ac 0.5
Vrf_ld_n rf_ld_n base_ld dc 0 ac -0.5
Rsource_ld_p rf_ld_p inp_ld 50
Rsource_ld_n rf_ld_n inn_ld 50
XRLOAD_P vdda load_p 0 rppd w=4u l=4.2u
XRLOAD_N vdda load_n 0 rppd w=4u l=4.2u
Vmeter_ld_p load_p outp_ld 0
Vmeter_ld_n load_n outn_ld 0
Bshare_p load_p 0 i=(62-v(units))*25u*(temper+273.15)/300.15
Bshare_n load_n 0 i=(62-v(units))*25u*(temper+273.15)/300.15
Btail_ld taila_ld 0 i=v(units)*50u*(temper+273.15)/300.15
XCELL_LD inp_ld inn_ld outp_ld outn_ld taila_ld tailb_ld base_ld 0 vector_cell

* OUTPUT CAPACITANCE
Vbase_out base_out 0 {vdd-0.45}
Rbias_out_p base_out inp_out 50
Rbias_out_n base_out inn_out 50
Vcollector_out_p outp_out 0 dc {vdd-0.45} ac 0.5
Vcollector_out_n outn_out 0 dc {vdd-0.45} ac -0.5
Btail_out taila_out 0 i=v(units)*50u*(temper+273.15)/300.15
XCELL_OUT inp_out inn_out outp_out outn_out taila_out tailb_out base_out 0 vector_cell

.control
let points = 32
let gm_ms = vector(points)*0
let phase_deg = vector(points)*0
let gm_2g3_ms = vector(points)*0
let phase_2g3_deg = vector(points)*0
let gm_2g7_ms = vector(points)*0
let phase_2g7_deg = vector(points)*0
let loaded_gm_ms = vector(points)*0
let loaded_phase_deg = vector(points)*0
let out_cap_ff = vector(points)*0
let out_res_kohm = vector(points)*0
let tail_v = vector(points)*0
let tail_ua = vector(points)*0

* TAIL SWEEP, 0 TO 31 UNITS
* Gm is the differential collector current, OUTN less OUTP, over the base voltage, so
* pair A alone gives a positive Gm. Output admittance is the differential current into
* the collectors over the differential collector voltage.
let k = 0
while k < points
  alter vunits dc = $&k
  op
  let tail_v[k] = v(taila_sc)
  let tail_ua[k] = 50*k*v(ptat_scale)
  ac lin 41 2.3g 2.7g
  let gm = (i(vcollector_sc_p) - i(vcollector_sc_n))/(v(inp_sc) - v(inn_sc))
  let gm_ms[k] = 1e3*abs(gm[15])
  let phase_deg[k] = 180/pi*cph(gm)[15]
  let gm_2g3_ms[k] = 1e3*abs(gm[0])
  let phase_2g3_deg[k] = 180/pi*cph(gm)[0]
  let gm_2g7_ms[k] = 1e3*abs(gm[40])
  let phase_2g7_deg[k] = 180/pi*cph(gm)[40]
  let loaded = (i(vmeter_ld_n) - i(vmeter_ld_p))/(v(inp_ld) - v(inn_ld))
  let loaded_gm_ms[k] = 1e3*abs(loaded[15])
  let loaded_phase_deg[k] = 180/pi*cph(loaded)[15]
  let y_out = (i(vcollector_out_n) - i(vcollector_out_p))/(v(outp_out) - v(outn_out))
  let out_cap_ff[k] = 1e15*imag(y_out[15])/(2*pi*real(frequency[15]))
  let out_res_kohm[k] = 1e-3/real(y_out[15])
  let k = k + 1
end

* TABLE IN THE RUN FOLDER
* The output capacitance and resistance are what each collector sees to ground in
* differential mode.
echo "# units tail_ua tail_v gm_ms phase_deg gm_2g3_ms phase_2g3_deg gm_2g7_ms phase_2g7_deg loaded_gm_ms loaded_phase_deg out_cap_ff out_res_kohm" > vector_gm_table.txt
let k = 0
while k < points
  let c1 = tail_ua[k]
  let c2 = tail_v[k]
  let c3 = gm_ms[k]
  let c4 = phase_deg[k]
  let c5 = gm_2g3_ms[k]
  let c6 = phase_2g3_deg[k]
  let c7 = gm_2g7_ms[k]
  let c8 = phase_2g7_deg[k]
  let c9 = loaded_gm_ms[k]
  let c10 = loaded_phase_deg[k]
  let c11 = out_cap_ff[k]
  let c12 = out_res_kohm[k]
  echo "$&k $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&c8 $&c9 $&c10 $&c11 $&c12" >> vector_gm_table.txt
  let k = k + 1
end

* FIGURES AT 2.45 GHZ
let gm_ms_u0 = gm_ms[0]
let gm_ms_u1 = gm_ms[1]
let gm_ms_u8 = gm_ms[8]
let gm_ms_u16 = gm_ms[16]
let gm_ms_u31 = gm_ms[31]
let phase_deg_u1 = phase_deg[1]
let phase_deg_u16 = phase_deg[16]
let phase_deg_u31 = phase_deg[31]
let gm_compression_pct = 100*(1 - gm_ms[31]/(31*gm_ms[1]))
let loaded_phase_deg_u16 = loaded_phase_deg[16]
let out_cap_ff_u16 = out_cap_ff[16]
echo "gm_ms_u0 = $&gm_ms_u0"
echo "gm_ms_u1 = $&gm_ms_u1"
echo "gm_ms_u8 = $&gm_ms_u8"
echo "gm_ms_u16 = $&gm_ms_u16"
echo "gm_ms_u31 = $&gm_ms_u31"
echo "phase_deg_u1 = $&phase_deg_u1"
echo "phase_deg_u16 = $&phase_deg_u16"
echo "phase_deg_u31 = $&phase_deg_u31"
echo "gm_compression_pct = $&gm_compression_pct"
echo "loaded_phase_deg_u16 = $&loaded_phase_deg_u16"
echo "out_cap_ff_u16 = $&out_cap_ff_u16"
.endc
.end
