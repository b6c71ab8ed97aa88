wakeup: output phasor after PD falls, against a run that starts settled
.include ../circuit/current_dac.sp
.include ../circuit/phaseshifter_core.sp
.include ../circuit/route_loads.sp
.include cells/reference.sp
.include cells/combiner.sp
* Trapezoidal integration at a 35 ps step: both records share the step, so the integrator's own gain and
* phase error cancels in their ratio, and unlike gear it does not damp the carrier (gear at 25 ps put the
* settled gain 0.5 dB low).
* noopiter and gminfactor=2.5 as in the states bench: the first Newton pass never converges.
.option method=trap reltol=1e-4 rshunt=1e12 noopiter gminfactor=2.5
.param state=0
.param asleep=1
.include cells/state_code.sp

* PD FALLS AT 10 NS, OR IS LOW THROUGHOUT FOR THE SETTLED RUN
Vpd pd_source 0 PWL(0 {vdd_logic*asleep} 10n {vdd_logic*asleep} 10.1n 0)
Rpd pd_source pd 50

* RF SOURCE, -40 DBM AVAILABLE, TWO 50 OHM HALVES
.param carrier = 2.45g
.param amplitude = 8.94m
Vsp sp 0 dc 0 sin(0 {amplitude/2} {carrier})
Vsn sn 0 dc 0 sin(0 {-amplitude/2} {carrier})
Rsp sp rfin_p 50
Rsn sn rfin_n 50

.include cells/fixture.sp

.control
set wr_singlescale
set wr_vecnames
* NPN13G2 STRESS
* Every npn13G2 of the flattened macro, the extracted filter's included, is found in the listing, and
* its collector current and terminal voltages are saved for the post script.
listing e > listing.txt
* ngspice lowercases the lines of save and set, so the script runs from shell and leaves its list in a file.
shell PYTHONPATH=$ROOT python3 -m phaseshifter.safe_area listing.txt npn_map.txt npn_saves.txt
save `cat npn_saves.txt`
save v(out_p) v(out_n) v(rfin_p) v(rfin_n)
echo "10" > pd_fall_ns.txt
* the record reaches 510 ns past PD falling, so that any wake-up up to the row's 500 ns can be measured
tran 12.5p 520n 0 35p
wrdata npn.txt `cat npn_saves.txt`
linearize v(out_p) v(out_n) v(rfin_p) v(rfin_n)
let vout = v(out_p)-v(out_n)
let vin = v(rfin_p)-v(rfin_n)
wrdata wake.txt vout vin
destroy all
alterparam asleep=0
reset
save v(out_p) v(out_n) v(rfin_p) v(rfin_n)
* the settled run starts from its own PD-low operating point, and its phasor is steady to 1e-4 dB after 15 ns
tran 12.5p 20n 0 35p
linearize v(out_p) v(out_n) v(rfin_p) v(rfin_n)
let vout = v(out_p)-v(out_n)
let vin = v(rfin_p)-v(rfin_n)
wrdata settled.txt vout vin
.endc
.end
