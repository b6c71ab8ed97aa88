powerdown: VDDA and IREF current with PD high, from a transient
.include ../circuit/current_dac.sp
.include ../circuit/phaseshifter_core.sp
.include ../circuit/route_loads.sp
.include cells/reference.sp
.include cells/combiner.sp
.option method=gear reltol=1e-4 rshunt=1e12
.param state=0
.include cells/state_code.sp

* PD RISES AT 20 NS
Vpd pd_source 0 PWL(0 0 20n 0 20.1n {vdd_logic})
Rpd pd_source pd 50

* RF SOURCE, QUIET
Vsp sp 0 dc 0
Vsn sn 0 dc 0
Rsp sp rfin_p 50
Rsn sn rfin_n 50

.include cells/fixture.sp

.control
save vdda#branch viref#branch v(pd)
tran 1n 400n
meas tran vdda_mean avg vdda#branch from=300n to=400n
meas tran iref_mean avg viref#branch from=300n to=400n
let supply_current = 1e6*(-vdda_mean + iref_mean)
let vdda_current = -1e6*vdda_mean
let iref_current = 1e6*iref_mean
echo "supply_current_ua = $&supply_current"
echo "vdda_pin_ua = $&vdda_current"
echo "iref_pin_ua = $&iref_current"
.endc
.end
