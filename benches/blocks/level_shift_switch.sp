level shifter flipping the DAC sign both ways
.include ../cells/reference.sp
.option method=gear reltol=1e-4

* SUPPLIES
* The level shifter has supplies of its own so that its idle current can be read alone.
Vdda vdda 0 {vdd}
Vdda_shift vdda_shift 0 {vdd}
Vddl_shift vddl_shift 0 {vdd_logic}

* SIGN INPUT THROUGH 50 OHM
* Low for 5 ns as the reset, high from 5 ns, low again from 35 ns.
Vstep step 0 pulse(0 {vdd_logic} 5n 100p 100p 30n 100n)
Rsource step sign 50
XSHIFT sign sign_h sign_hb vddl_shift vdda_shift 0 level_shift

* DAC AS THE LOAD, CODE 22
Vmag0 mag0 0 0
Vmag0b mag0b 0 {vdd}
Vmag1 mag1 0 {vdd}
Vmag1b mag1b 0 0
Vmag2 mag2 0 {vdd}
Vmag2b mag2b 0 0
Vmag3 mag3 0 0
Vmag3b mag3b 0 {vdd}
Vmag4 mag4 0 {vdd}
Vmag4b mag4b 0 0
XARRAY sign_h sign_hb mag0 mag0b mag1 mag1b mag2 mag2b mag3 mag3b mag4 mag4b
+ taila tailb dac_gate cas_gate 0 dac_array

* BIAS BLOCK ON THE PTAT REFERENCE
Vbench vbench 0 {vdd}
Xref iref vbench 0 ptat_reference
Vpd_h pd_h 0 0
Vpd_hb pd_hb 0 {vdd}
XBIAS iref pd_h pd_hb vgt vb_rf dac_gate cas_gate vdda 0 bias

* VECTOR CELL AND SUMMING LOAD
Vbase base_bias 0 {vdd-0.45}
Rsource_p base_bias inp 50
Rsource_n base_bias inn 50
XRLOAD_P vdda outp 0 rppd w=4u l=4.2u
XRLOAD_N vdda outn 0 rppd w=4u l=4.2u
Bshare_p outp 0 i=775u*(temper+273.15)/300.15
Bshare_n outn 0 i=775u*(temper+273.15)/300.15
XCELL inp inn outp outn cell_taila cell_tailb base_bias 0 vector_cell
Vmeter_a cell_taila taila 0
Vmeter_b cell_tailb tailb 0

.tran 5p 65n

.control
run
let logic_mid = 0.5*@vddl_shift[dc]
let analog_mid = 0.5*@vdda_shift[dc]
set logic_mid = "$&logic_mid"
set analog_mid = "$&analog_mid"

* DELAYS FROM THE 50 % POINTS
meas tran out_rise_s trig v(sign) val=$logic_mid rise=1 targ v(sign_h) val=$analog_mid rise=1
meas tran outb_fall_s trig v(sign) val=$logic_mid rise=1 targ v(sign_hb) val=$analog_mid fall=1
meas tran out_fall_s trig v(sign) val=$logic_mid fall=1 targ v(sign_h) val=$analog_mid fall=1
meas tran outb_rise_s trig v(sign) val=$logic_mid fall=1 targ v(sign_hb) val=$analog_mid rise=1
let shift_out_rise_ns = 1e9*out_rise_s
let shift_outb_fall_ns = 1e9*outb_fall_s
let shift_out_fall_ns = 1e9*out_fall_s
let shift_outb_rise_ns = 1e9*outb_rise_s
let shift_delay_max_ns = shift_out_rise_ns
if shift_outb_fall_ns > shift_delay_max_ns
  let shift_delay_max_ns = shift_outb_fall_ns
end
if shift_out_fall_ns > shift_delay_max_ns
  let shift_delay_max_ns = shift_out_fall_ns
end
if shift_outb_rise_ns > shift_delay_max_ns
  let shift_delay_max_ns = shift_outb_rise_ns
end
echo "shift_out_rise_ns = $&shift_out_rise_ns"
echo "shift_outb_fall_ns = $&shift_outb_fall_ns"
echo "shift_out_fall_ns = $&shift_out_fall_ns"
echo "shift_outb_rise_ns = $&shift_outb_rise_ns"
echo "shift_delay_max_ns = $&shift_delay_max_ns"

* OUTPUT LEVELS, HIGH STATE THEN LOW STATE
meas tran out_high_v avg v(sign_h) from=25n to=35n
meas tran outb_low_v avg v(sign_hb) from=25n to=35n
meas tran out_low_v avg v(sign_h) from=55n to=65n
meas tran outb_high_v avg v(sign_hb) from=55n to=65n

* IDLE SUPPLY CURRENT OF THE LEVEL SHIFTER, BOTH SUPPLIES
let shift_current = -i(vdda_shift) - i(vddl_shift)
meas tran idle_high_a avg shift_current from=25n to=35n
meas tran idle_low_a avg shift_current from=55n to=65n
meas tran idle_vdda_high_a avg i(vdda_shift) from=25n to=35n
meas tran idle_vdda_low_a avg i(vdda_shift) from=55n to=65n
let shift_idle_high_na = 1e9*idle_high_a
let shift_idle_low_na = 1e9*idle_low_a
let shift_idle_vdda_high_na = -1e9*idle_vdda_high_a
let shift_idle_vdda_low_na = -1e9*idle_vdda_low_a
echo "shift_idle_high_na = $&shift_idle_high_na"
echo "shift_idle_low_na = $&shift_idle_low_na"
echo "shift_idle_vdda_high_na = $&shift_idle_vdda_high_na"
echo "shift_idle_vdda_low_na = $&shift_idle_vdda_low_na"

* TAIL DIFFERENCE IN UNITS, SIGN 1 THEN SIGN 0
let tail_difference = i(vmeter_a) - i(vmeter_b)
let tail_sum = i(vmeter_a) + i(vmeter_b)
meas tran diff_sign1 avg tail_difference from=25n to=35n
meas tran diff_sign0 avg tail_difference from=55n to=65n
meas tran sum_settled avg tail_sum from=55n to=65n
let tail_diff_sign1_units = 31*diff_sign1/sum_settled
let tail_diff_sign0_units = 31*diff_sign0/sum_settled
echo "tail_diff_sign1_units = $&tail_diff_sign1_units"
echo "tail_diff_sign0_units = $&tail_diff_sign0_units"

* SETTLING OF THE TAIL DIFFERENCE AFTER EACH EDGE, TO 1 % OF 22 UNITS
let settle_band = 0.01*22*sum_settled/31
let error_after_rise = abs(tail_difference - diff_sign1)
let error_after_fall = abs(tail_difference - diff_sign0)
meas tran settle_rise_at when error_after_rise=$&settle_band fall=last from=5n to=35n
meas tran settle_fall_at when error_after_fall=$&settle_band fall=last from=35n to=65n
let tail_settle_rise_ns = 1e9*settle_rise_at - 5
let tail_settle_fall_ns = 1e9*settle_fall_at - 35
echo "tail_settle_rise_ns = $&tail_settle_rise_ns"
echo "tail_settle_fall_ns = $&tail_settle_fall_ns"
.endc
.end
