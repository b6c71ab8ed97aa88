switching: code sequence in a transient, each settled phasor against its phase and its AC response
.include ../circuit/current_dac.sp
.include ../circuit/phaseshifter_core.sp
.include cells/reference.sp
.include cells/combiner.sp
* Trapezoidal integration: gear's numerical damping alone put 0.7 degrees and 0.09 dB
* between the transient and the AC response at a 10 ps step.
* noopiter and gminfactor=2.5 as in the states bench: the first Newton pass never converges.
.option method=trap reltol=1e-4 rshunt=1e12 noopiter gminfactor=2.5

* POWER-DOWN LOW
Vpd pd 0 dc 0

* RF SOURCE, -40 DBM AVAILABLE, TWO 50 OHM HALVES
.param carrier = 2.45g
.param amplitude = 8.94m
Vsp sp 0 dc 0 sin(0 {amplitude/2} {carrier}) ac 0.5
Vsn sn 0 dc 0 sin(0 {-amplitude/2} {carrier}) ac -0.5
Rsp sp rfin_p 50
Rsn sn rfin_n 50

* CODE SEQUENCE, 100 PS EDGES THROUGH 50 OHM
.include switching_sources.inc

.include cells/fixture.sp

.control
set wr_singlescale
set wr_vecnames
let logic_level = @vddl[dc]
set logic = $&logic_level
.include switching_codes.inc
linearize v(out_p) v(out_n) v(rfin_p) v(rfin_n)
let vout = v(out_p)-v(out_n)
let vin = v(rfin_p)-v(rfin_n)
wrdata tran.txt vout vin
.endc
.end
