noise: noise figure at 2.45 GHz from .noise, 100 ohm source, state 0
.include ../circuit/current_dac.sp
.include ../circuit/phaseshifter_core.sp
.include ../circuit/route_loads.sp
.include cells/reference.sp
.include cells/combiner.sp
.option rshunt=1e12
.param state=0
.include cells/state_code.sp

* POWER-DOWN LOW
Vpd pd 0 dc 0

* RF SOURCE, ONE DIFFERENTIAL SOURCE BETWEEN TWO 50 OHM HALVES
Vrf sp sn dc 0 ac 1
Rsp sp rfin_p 50
Rsn sn rfin_n 50
Rcm sn 0 1meg

* TEMPERATURE PROBE
Btemperature kelvin 0 v = temper + 273.15
Rtemperature kelvin 0 1meg

.include cells/fixture.sp

.control
op
let source_kelvin = v(kelvin)
set kelvin = $&source_kelvin
noise v(out_p,out_n) vrf lin 1 2.45g 2.45g
setplot noise1
* The source resistors sit at the run temperature, so their own noise is taken out and the
* noise figure is referred to a 290 K source, as it is defined.
let source_noise = 4*1.380649e-23*$kelvin*100
let nf_db = 10*log10(1 + (inoise_spectrum^2 - source_noise)/(4*1.380649e-23*290*100))
let output_noise_nv = 1e9*onoise_spectrum
print nf_db output_noise_nv
.endc
.end
