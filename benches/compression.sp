compression: gain against available input power at 2.45 GHz, state 8
.include ../circuit/current_dac.sp
.include ../circuit/phaseshifter_core.sp
.include ../circuit/route_loads.sp
.include cells/reference.sp
.include cells/combiner.sp
.option method=gear reltol=1e-4 rshunt=1e12
.param state=8
.include cells/state_code.sp

* POWER-DOWN LOW
Vpd pd 0 dc 0

* RF SOURCE STEPPED IN LEVEL, 10 NS A STEP, TWO 50 OHM HALVES
* Open-circuit peak amplitude of P dBm available from 100 ohm is sqrt(8 * 100 * 1m * 10^(P/10)).
.param carrier = 2.45g
Vlevel level 0 PWL(0 -40 10n -40 10.1n -35 20n -35 20.1n -31 30n -31 30.1n -28 40n -28 40.1n -26 50n -26
+ 50.1n -24 60n -24 60.1n -22 70n -22 70.1n -20 80n -20 80.1n -18 90n -18 90.1n -16 100n -16
+ 100.1n -14 110n -14 110.1n -12 120n -12)
Rlevel level 0 1meg
Bsp sp 0 v = 0.5*sqrt(0.8*pow(10, v(level)/10))*sin(2*3.141592653589793*carrier*time)
Bsn sn 0 v = -0.5*sqrt(0.8*pow(10, v(level)/10))*sin(2*3.141592653589793*carrier*time)
Rsp sp rfin_p 50
Rsn sn rfin_n 50

.include cells/fixture.sp

.control
set wr_singlescale
set wr_vecnames
echo "0 10 -40" > levels.txt
echo "10 20 -35" >> levels.txt
echo "20 30 -31" >> levels.txt
echo "30 40 -28" >> levels.txt
echo "40 50 -26" >> levels.txt
echo "50 60 -24" >> levels.txt
echo "60 70 -22" >> levels.txt
echo "70 80 -20" >> levels.txt
echo "80 90 -18" >> levels.txt
echo "90 100 -16" >> levels.txt
echo "100 110 -14" >> levels.txt
echo "110 120 -12" >> levels.txt
save v(out_p) v(out_n) v(rfin_p) v(rfin_n)
tran 12.5p 120n 0 10p
linearize v(out_p) v(out_n) v(rfin_p) v(rfin_n)
let vout = v(out_p)-v(out_n)
let vin = v(rfin_p)-v(rfin_n)
wrdata tran.txt vout vin
.endc
.end
