DAC array weights and unit current, one mismatch sample a run
.include ../cells/reference.sp
* SUPPLY AND BIAS BLOCK ON THE PTAT REFERENCE
Vdda vdda 0 {vdd}
Xref iref vdda 0 ptat_reference
Vpd_h pd_h 0 0
Vpd_hb pd_hb 0 {vdd}
XBIAS iref pd_h pd_hb vgt vb_rf dac_gate cas_gate vdda 0 bias

* CODE INPUTS AT VDDA LEVELS
* Vcode counts 0 to 63 with the sign as its top bit.
Vcode code 0 0
Bsign sign 0 v={vdd}*floor(v(code)/32+1e-3)
Bmag0 mag0 0 v={vdd}*(floor(v(code)+1e-3)-2*floor(v(code)/2+1e-3))
Bmag1 mag1 0 v={vdd}*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))
Bmag2 mag2 0 v={vdd}*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))
Bmag3 mag3 0 v={vdd}*(floor(v(code)/8+1e-3)-2*floor(v(code)/16+1e-3))
Bmag4 mag4 0 v={vdd}*(floor(v(code)/16+1e-3)-2*floor(v(code)/32+1e-3))
Bsignb signb 0 v={vdd}-v(sign)
Bmag0b mag0b 0 v={vdd}-v(mag0)
Bmag1b mag1b 0 v={vdd}-v(mag1)
Bmag2b mag2b 0 v={vdd}-v(mag2)
Bmag3b mag3b 0 v={vdd}-v(mag3)
Bmag4b mag4b 0 v={vdd}-v(mag4)

* I AND Q ARRAYS, TAILS AT THE TYPICAL EMITTER LEVEL
* Both arrays take the same code and share the bias block's gate lines, as in the macro.
Vtaila taila 0 1.2
Vtailb tailb 0 1.2
XARRAY sign signb mag0 mag0b mag1 mag1b mag2 mag2b mag3 mag3b mag4 mag4b
+ taila tailb dac_gate cas_gate 0 dac_array
Vtaila_q taila_q 0 1.2
Vtailb_q tailb_q 0 1.2
XARRAY_Q sign signb mag0 mag0b mag1 mag1b mag2 mag2b mag3 mag3b mag4 mag4b
+ taila_q tailb_q dac_gate cas_gate 0 dac_array

* A 1 Tohm shunt on every node helps the sweep converge and adds only pA.
.option rshunt=1e12

.control
dc vcode 0 63 1
let ia = -i(vtaila)
let ib = -i(vtailb)
let code_sign = floor(v(code)/32 + 1e-3)
let code_mag = v(code) - 32*code_sign
let ideal = (1 - 2*code_sign)*code_mag
let total = ia + ib
let unit = mean(total)/31
let error_units = (ia - ib)/unit - ideal
let diff_error_max_units = vecmax(abs(error_units))

* I AGAINST Q FULL SCALE
* Each array carries its full scale, 31 units, in every code.
let total_q = -i(vtaila_q) - i(vtailb_q)
let full_scale_ratio_pct = 100*(mean(total)/mean(total_q) - 1)

* BIT 0 ALONE
* Code 1 moves half 2 of bit 0 from TAILB to TAILA, code 33 moves half 1 to TAILB.
* Against the array's own mean unit, the reference device's mismatch drops out.
let lsb = (ia[1] - ia[0]) + (ib[33] - ib[0])
let lsb_ua = 1e6*lsb
let lsb_error_pct = 100*(lsb/unit - 1)
let unit_ua = 1e6*unit
echo "unit_ua = $&unit_ua"
echo "lsb_ua = $&lsb_ua"
echo "lsb_error_pct = $&lsb_error_pct"
echo "diff_error_max_units = $&diff_error_max_units"
echo "full_scale_ratio_pct = $&full_scale_ratio_pct"
.endc
.end
