rf_chain: buffer, polyphase filter, vector cells and output stage with bench tail currents
.include ../cells/reference.sp
.include ../../circuit/rf_buffer.sp
.include ../../circuit/ppf.sp
.include ../../circuit/vector_cell.sp
.include ../../circuit/output_stage.sp
.include ../../circuit/route_loads.sp
.include ../cells/combiner.sp
.option method=gear reltol=1e-4
Vdda vdda 0 {vdd}

* BIAS BLOCK ON THE PTAT REFERENCE
* The DAC gate lines are left to the bias block's own diodes.
Vbench vbench 0 {vdd}
Xref iref vbench 0 ptat_reference
Vpd_h pd_h 0 0
Vpd_hb pd_hb 0 {vdd}
XBIAS iref pd_h pd_hb vgt vb_rf dac_gate cas_gate vdda 0 bias

* RF SOURCE, -25 DBM AVAILABLE, ONE DIFFERENTIAL SOURCE BETWEEN TWO 50 OHM HALVES
.param amplitude = 50.3m
Vrf sp sn dc 0 ac {amplitude}
Rsp sp rfin_p 50
Rsn sn rfin_n 50
Rcm sn 0 1meg

* TEMPERATURE PROBE
Btemperature kelvin 0 v = temper + 273.15
Rtemperature kelvin 0 1meg

* CHAIN, VECTOR CELLS AT STATE 8 (I = Q = 22 UNITS)
Xbuffer rfin_p rfin_n buf_p buf_n vb_rf vgt vdda 0 rf_buffer
Xppf buf_p buf_n i_p i_n q_p q_n cm2 vgt vdda 0 ppf
Xvector_i i_p i_n sum_p sum_n tail_ia tail_ib cm2 0 vector_cell
Xvector_q q_p q_n sum_p sum_n tail_qa tail_qb cm2 0 vector_cell
Bia tail_ia 0 i = 50u*26.5*(temper+273.15)/300.15
Bib tail_ib 0 i = 50u*4.5*(temper+273.15)/300.15
Bqa tail_qa 0 i = 50u*26.5*(temper+273.15)/300.15
Bqb tail_qb 0 i = 50u*4.5*(temper+273.15)/300.15
Xoutput sum_p sum_n out_p out_n vgt vdda 0 output_stage
Xroutes buf_p buf_n i_p i_n q_p q_n sum_p sum_n tail_ia tail_ib tail_qa tail_qb out_p out_n 0 route_loads
Xcombiner out_p out_n comb_p comb_n vdda 0 combiner_pair

.control
op
let probe_kelvin = v(kelvin)
set kelvin = $&probe_kelvin
let buffer_emitter_v = v(xbuffer.ep)
let ppf_collector_v = v(i_p)
let vector_emitter_v = v(tail_ia)
let summing_v = v(sum_p)
let output_cm_v = v(out_p)
print buffer_emitter_v ppf_collector_v vector_emitter_v summing_v output_cm_v

* COLLECTOR-EMITTER VOLTAGE OF EACH STAGE, AGAINST THE MODEL'S 1.6 V
let buffer_vce_v = v(buf_n) - v(xbuffer.ep)
let stage1_vce_v = v(xppf.i1n) - v(xppf.t1i)
let stage2_vce_v = v(i_n) - v(xppf.t2i)
let vector_vce_v = v(sum_n) - v(tail_ia)
let output_vce_v = v(out_n) - v(xoutput.ep)
print buffer_vce_v stage1_vce_v stage2_vce_v vector_vce_v output_vce_v

ac lin 41 2.3g 2.7g
let vin = v(rfin_p)-v(rfin_n)
let vbuf = v(buf_p)-v(buf_n)
let vi = v(i_p)-v(i_n)
let vq = v(q_p)-v(q_n)
let vsum = v(sum_p)-v(sum_n)
let vout = v(out_p)-v(out_n)
let iq_phase_error = abs(180/pi*cph(vq/vi) - 90)
let iq_gain_error = abs(db(vq/vi))
meas ac iq_phase_error_deg max iq_phase_error
meas ac iq_gain_error_db max iq_gain_error
let buffer_gain = db(vbuf/vin)
let ppf_gain = db(vi/vbuf)
let vector_gain = db(vsum/vi)
let output_gain = db(vout/vsum)
let chain_gain = db(vout/vin)
meas ac buffer_gain_db find buffer_gain at=2.45g
meas ac ppf_gain_db find ppf_gain at=2.45g
meas ac vector_gain_db find vector_gain at=2.45g
meas ac output_gain_db find output_gain at=2.45g
meas ac chain_gain_db find chain_gain at=2.45g

* Peak differential swing of each stage at -25 dBm available, from the linear gain
let buffer_swing = 1000*mag(vbuf)
let ppf_swing = 1000*mag(vi)
let summing_swing = 1000*mag(vsum)
meas ac buffer_swing_mv find buffer_swing at=2.45g
meas ac ppf_swing_mv find ppf_swing at=2.45g
meas ac summing_swing_mv find summing_swing at=2.45g
let gain_buffer = mag(vbuf/vin)
let gain_ppf = mag(vi/vbuf)
let gain_vector = mag(vsum/vi)
let gain_output = mag(vout/vsum)
let gain_pins = mag(vin/(v(sp)-v(sn)))
meas ac buffer_gain find gain_buffer at=2.45g
meas ac ppf_gain find gain_ppf at=2.45g
meas ac vector_gain find gain_vector at=2.45g
meas ac output_gain find gain_output at=2.45g
meas ac pins_gain find gain_pins at=2.45g
set buffer_gain = $&buffer_gain
set ppf_gain = $&ppf_gain
set vector_gain = $&vector_gain
set output_gain = $&output_gain
set pins_gain = $&pins_gain

* INPUT-REFERRED NOISE RESISTANCE OF EACH STAGE
* Output noise of the chain up to each stage; a stage's own noise is what its output adds to the noise
* at its input times its gain squared, referred back to its input. The buffer's input noise is the source's.
noise v(buf_p,buf_n) vrf lin 1 2.45g 2.45g
let noise_buffer = noise1.onoise_spectrum
set noise_buffer = $&noise_buffer
noise v(i_p,i_n) vrf lin 1 2.45g 2.45g
let noise_ppf = noise2.onoise_spectrum
set noise_ppf = $&noise_ppf
noise v(sum_p,sum_n) vrf lin 1 2.45g 2.45g
let noise_vector = noise3.onoise_spectrum
set noise_vector = $&noise_vector
noise v(out_p,out_n) vrf lin 1 2.45g 2.45g
let noise_output = noise4.onoise_spectrum
let four_kt = 4*1.380649e-23*$kelvin
let source_noise_squared = four_kt*100*$pins_gain^2
let buffer_noise_ohm = ($noise_buffer^2 - source_noise_squared*$buffer_gain^2)/($buffer_gain^2*four_kt)
let ppf_noise_ohm = ($noise_ppf^2 - $noise_buffer^2*$ppf_gain^2)/($ppf_gain^2*four_kt)
let vector_noise_ohm = ($noise_vector^2 - $noise_ppf^2*$vector_gain^2)/($vector_gain^2*four_kt)
let output_noise_ohm = (noise_output^2 - $noise_vector^2*$output_gain^2)/($output_gain^2*four_kt)
let chain_noise_ohm = noise_output^2/(($buffer_gain*$ppf_gain*$vector_gain*$output_gain)^2*four_kt)
print buffer_noise_ohm ppf_noise_ohm vector_noise_ohm output_noise_ohm chain_noise_ohm
.endc
.end
