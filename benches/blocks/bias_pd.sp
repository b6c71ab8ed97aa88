bias block, power-down current
.include ../cells/reference.sp
.include bias_loads.sp

* Plain Newton from zero sends the npn13G2 self-heating limiter to NaN before gmin stepping
* recovers, so the operating point starts with gmin stepping.
.option noopiter

VPD pd_h 0 pwl(0 0 50n 0 50.1n {vdd})
VPDB pd_hb 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)

.option method=gear reltol=1e-4

.control
tran 0.2n 1u

* ACTIVE, BEFORE PD
meas tran active_bias avg i(VBIAS) from=30n to=50n
let active_bias_vdda_ua = active_bias * 1e6

* POWER-DOWN, LAST 100 NS
* The VDDA current of every load counts, and so does the current into IREF. The reference cell's
* own diode branch belongs to the bench and is left out.
meas tran pd_bias avg i(VBIAS) from=900n to=1u
meas tran pd_iref avg i(VIREF) from=900n to=1u
meas tran pd_tails avg i(VTAIL) from=900n to=1u
meas tran pd_probe avg i(VPROBE) from=900n to=1u
meas tran pd_collectors avg i(VCOLLECTOR) from=900n to=1u
meas tran pd_dac_i avg i(VDACI) from=900n to=1u
meas tran pd_dac_q avg i(VDACQ) from=900n to=1u
let pd_bias_vdda_ua = pd_bias * 1e6
let pd_iref_ua = pd_iref * 1e6
let pd_loads_ua = (pd_collectors - pd_tails - pd_probe - pd_dac_i - pd_dac_q) * 1e6
let pd_current_ua = pd_bias_vdda_ua + pd_iref_ua + pd_loads_ua
print active_bias_vdda_ua pd_bias_vdda_ua pd_iref_ua pd_loads_ua pd_current_ua
.endc
.end
