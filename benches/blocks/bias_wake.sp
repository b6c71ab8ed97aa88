bias block, wake-up from power-down
.include ../cells/reference.sp
.include bias_loads.sp

VPD pd_h 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
VPDB pd_hb 0 pwl(0 0 50n 0 50.1n {vdd})

.option method=gear reltol=1e-4

.control
tran 0.1n 400n

* SETTLING TO 1 PERCENT
* Each final value is the mean over the last 50 ns, and the settling time is the last exit from the band after PD falls.
let tail = -i(VPROBE)
let dac_i = -i(VDACI)
let dac_q = -i(VDACQ)
let cas = v(cas_gate)
let base = v(vb_rf)
meas tran tail_final avg tail from=350n to=400n
meas tran dac_i_final avg dac_i from=350n to=400n
meas tran dac_q_final avg dac_q from=350n to=400n
meas tran cas_final avg cas from=350n to=400n
meas tran base_final avg base from=350n to=400n
let tail_error = abs(tail / tail_final - 1)
let dac_i_error = abs(dac_i / dac_i_final - 1)
let dac_q_error = abs(dac_q / dac_q_final - 1)
let cas_error = abs(cas / cas_final - 1)
let base_error = abs(base / base_final - 1)
meas tran tail_settled when tail_error=0.01 cross=last
meas tran dac_i_settled when dac_i_error=0.01 cross=last
meas tran dac_q_settled when dac_q_error=0.01 cross=last
meas tran cas_settled when cas_error=0.01 cross=last
meas tran base_settled when base_error=0.01 cross=last
let wake_tail_ns = (tail_settled - 50n) * 1e9
let wake_vb_rf_ns = (base_settled - 50n) * 1e9
let wake_dac_i_ns = (dac_i_settled - 50n) * 1e9
let wake_dac_q_ns = (dac_q_settled - 50n) * 1e9
let wake_cas_gate_ns = (cas_settled - 50n) * 1e9
print wake_tail_ns wake_vb_rf_ns wake_dac_i_ns wake_dac_q_ns wake_cas_gate_ns
.endc
.end
