bias block, operating point and time constants
.include ../cells/reference.sp
.include bias_loads.sp

* Plain Newton from zero sends the npn13G2 self-heating limiter to NaN before gmin stepping
* recovers, so the operating point starts with gmin stepping.
.option noopiter

VPD pd_h 0 0
VPDB pd_hb 0 {vdd}
IAC 0 iref dc 0 ac 1

.control
* OPERATING POINT
op
let tail_ua = -i(VPROBE) * 1e6
let vb_rf_v = v(vb_rf)
let emitter_v = v(ep)
let dac_unit_i_ua = -i(VDACI) * 1e6 / 31
let dac_unit_q_ua = -i(VDACQ) * 1e6 / 31
let iref_ua = i(VIREF) * 1e6
let bias_vdda_ua = i(VBIAS) * 1e6
let vgt_v = v(vgt)
let iref_pin_v = v(iref)
let dac_gate_v = v(dac_gate)
let cas_gate_v = v(cas_gate)
print tail_ua vgt_v vb_rf_v emitter_v dac_unit_i_ua dac_unit_q_ua iref_ua iref_pin_v dac_gate_v cas_gate_v bias_vdda_ua

* TAIL UNIT AT 0.5 V DRAIN
alter VPROBE dc=0.5
op
let tail_at_0v5_ua = -i(VPROBE) * 1e6
print tail_at_0v5_ua
alter VPROBE dc=1.0

* TIME CONSTANTS
* At 100 kHz the phase lag over omega is the sum of the time constants from IREF to each output.
ac lin 1 100k 100k
let w = 2 * pi * frequency
let tau_tail_ns = 1e9 * real(atan(-imag(i(VPROBE)) / real(i(VPROBE))) / w)
let tau_vb_rf_ns = 1e9 * real(atan(-imag(v(vb_rf)) / real(v(vb_rf))) / w)
let tau_dac_ns = 1e9 * real(atan(-imag(i(VDACI)) / real(i(VDACI))) / w)
let tau_cas_gate_ns = 1e9 * real(atan(-imag(v(cas_gate)) / real(v(cas_gate))) / w)
print tau_tail_ns tau_vb_rf_ns tau_dac_ns tau_cas_gate_ns
.endc
.end
