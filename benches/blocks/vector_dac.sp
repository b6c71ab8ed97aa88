vector cell on its current DAC, every code, headroom
.include ../../circuit/current_dac.sp
.include ../cells/reference.sp

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd_logic}

* BIAS BLOCK ON THE PTAT REFERENCE
* The bias block's gate lines drive this DAC and a second array, as in the macro, where
* one reference pair serves the I and Q arrays.
Vbench vbench 0 {vdd}
Xref iref vbench 0 ptat_reference
Vpd_h pd_h 0 0
Vpd_hb pd_hb 0 {vdd}
XBIAS iref pd_h pd_hb vgt vb_rf dac_gate cas_gate vdda 0 bias
Iprobe_dac 0 dac_gate dc 0 ac 0
Iprobe_cas 0 cas_gate dc 0 ac 0

* SECOND ARRAY, CODE 0, TAILS AT THE VECTOR EMITTER LEVEL
Vsecond_tail second_tail 0 1.2
Vsecond_high second_high 0 {vdd}
XSECOND 0 second_high 0 second_high 0 second_high 0 second_high 0 second_high 0 second_high
+ second_tail second_tail dac_gate cas_gate 0 dac_array

* BASE BIAS THROUGH THE RF SOURCE HALVES
Vbase base_bias 0 {vdd-0.45}
Rsource_p base_bias inp 50
Rsource_n base_bias inn 50

* SUMMING LOAD
* The Q cell's share of the load current is a bench sink, so the collectors sit at their
* real level with one cell in the bench.
XRLOAD_P vdda outp 0 rppd w=4u l=4.2u
XRLOAD_N vdda outn 0 rppd w=4u l=4.2u
Bshare_p outp 0 i=775u*(temper+273.15)/300.15
Bshare_n outn 0 i=775u*(temper+273.15)/300.15

* CODE INPUTS
* Vcode counts 0 to 63 with the sign as its top bit, and each code input is either 0 or vdd_logic.
Vcode code 0 0
Bsign sign 0 v={vdd_logic}*floor(v(code)/32+1e-3)
Bmag0 mag0 0 v={vdd_logic}*(floor(v(code)+1e-3)-2*floor(v(code)/2+1e-3))
Bmag1 mag1 0 v={vdd_logic}*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))
Bmag2 mag2 0 v={vdd_logic}*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))
Bmag3 mag3 0 v={vdd_logic}*(floor(v(code)/8+1e-3)-2*floor(v(code)/16+1e-3))
Bmag4 mag4 0 v={vdd_logic}*(floor(v(code)/16+1e-3)-2*floor(v(code)/32+1e-3))

* CELL AND DAC
XCELL inp inn outp outn cell_taila cell_tailb base_bias 0 vector_cell
Vmeter_a cell_taila taila 0
Vmeter_b cell_tailb tailb 0
XDAC sign mag0 mag1 mag2 mag3 mag4 taila tailb dac_gate cas_gate vddl vdda 0 current_dac

* A 1 Tohm shunt on every node helps the sweep converge and adds only pA.
.option rshunt=1e12

.control
* EVERY CODE
dc vcode 0 63 1
let ia = i(vmeter_a)
let ib = i(vmeter_b)
let code_sign = floor(v(code)/32 + 1e-3)
let code_mag = v(code) - 32*code_sign
let ideal = (1 - 2*code_sign)*code_mag
let total = ia + ib
let total_mean = mean(total)
let unit = total_mean/31
let error_units = (ia - ib)/unit - ideal
let unit_ua = 1e6*unit
let tail_sum_ma = 1e3*total_mean
let sum_spread_pct = 100*(vecmax(total) - vecmin(total))/total_mean
let diff_error_max_units = vecmax(abs(error_units))
let lower_tail = v(cell_taila)
let k = 0
while k < 64
  if v(cell_tailb)[k] < lower_tail[k]
    let lower_tail[k] = v(cell_tailb)[k]
  end
  let k = k + 1
end
let upper_collector = v(outp)
let k = 0
while k < 64
  if v(outn)[k] > upper_collector[k]
    let upper_collector[k] = v(outn)[k]
  end
  let k = k + 1
end
let tail_min_v = vecmin(lower_tail)
let vce_max_v = vecmax(upper_collector - lower_tail)
set tail_min = "$&tail_min_v"
echo "unit_ua = $&unit_ua"
echo "tail_sum_ma = $&tail_sum_ma"
echo "sum_spread_pct = $&sum_spread_pct"
echo "diff_error_max_units = $&diff_error_max_units"
echo "tail_min_v = $&tail_min_v"
echo "vce_max_v = $&vce_max_v"
echo "  code  IA/uA  IB/uA  (IA-IB)/unit  ideal"
let k = 0
while k < 64
  let a_ua = 1e6*ia[k]
  let b_ua = 1e6*ib[k]
  let d_units = ideal[k] + error_units[k]
  let d_ideal = ideal[k]
  echo "  $&k  $&a_ua  $&b_ua  $&d_units  $&d_ideal"
  let k = k + 1
end

* HEADROOM AT CODE 31 TO PAIR A, THE LOWEST TAIL
* The first pass is at the bench's own tail level. The second lowers the base bias until
* TAILA sits at 1.05 V, the slow_cold level, whatever the corner.
alter vcode dc = 31
op
let base_nominal = v(base_bias)
let current_top = i(vmeter_a)
let dac_gate_v = v(dac_gate)
let cas_gate_v = v(cas_gate)
let base_forced = v(base_bias) - v(cell_taila) + 1.05
set base_nominal = "$&base_nominal"
set base_forced = "$&base_forced"
set current_top = "$&current_top"
echo "dac_gate_v = $&dac_gate_v"
echo "cas_gate_v = $&cas_gate_v"
foreach pass 0 1
  if $pass > 0
    alter vbase dc = $base_forced
    op
    set suffix = "_105"
  else
    set suffix = ""
  end
  let tail_v = v(cell_taila)
  let source_margin_v = 10
  let cascode_margin_v = 10
  let switch_vds_max_v = 0
  foreach dev xms01 xms02 xms11 xms12 xms21 xms22 xms31 xms32 xms41 xms42
    let margin = @n.xdac.xarray.{$dev}.nsg13_hv_nmos[vds] - @n.xdac.xarray.{$dev}.nsg13_hv_nmos[vdss]
    if margin < source_margin_v
      let source_margin_v = margin
    end
  end
  foreach dev xmc01 xmc02 xmc11 xmc12 xmc21 xmc22 xmc31 xmc32 xmc41 xmc42
    let margin = @n.xdac.xarray.{$dev}.nsg13_hv_nmos[vds] - @n.xdac.xarray.{$dev}.nsg13_hv_nmos[vdss]
    if margin < cascode_margin_v
      let cascode_margin_v = margin
    end
  end
  foreach dev xmca xmm0 xmm1 xmm2 xmm3 xmm4
    let drop = @n.xdac.xarray.{$dev}.nsg13_hv_nmos[vds]
    if drop > switch_vds_max_v
      let switch_vds_max_v = drop
    end
  end
  echo "taila{$suffix}_v = $&tail_v"
  echo "source_margin{$suffix}_v = $&source_margin_v"
  echo "cascode_margin{$suffix}_v = $&cascode_margin_v"
  echo "switch_vds_max{$suffix}_v = $&switch_vds_max_v"
end
alter vbase dc = $base_nominal

* TAIL COMPLIANCE
* Lowering the base bias walks the loaded tail down until the DAC current falls by 1 %.
let base_bottom = $base_nominal - 1.2
dc vbase $&base_bottom $base_nominal 0.01
let tail_current = i(vmeter_a)
let current_ratio = tail_current/$current_top
meas dc tail_compliance_v find v(cell_taila) when current_ratio=0.99 rise=1
let compliance_margin_v = $tail_min - tail_compliance_v
echo "compliance_margin_v = $&compliance_margin_v"

* GATE LINE TIME CONSTANTS
alter iprobe_dac ac = 1
ac dec 50 1e5 1e10
let z_dac = abs(v(dac_gate))
meas ac z_dac_low find z_dac at=1e5
let z_dac_rel = z_dac/z_dac_low
meas ac f_dac when z_dac_rel=0.7071 fall=1
let dac_gate_tau_ns = 1e9/(2*pi*f_dac)
echo "dac_gate_tau_ns = $&dac_gate_tau_ns"
alter iprobe_dac ac = 0
alter iprobe_cas ac = 1
ac dec 50 1e5 1e10
let z_cas = abs(v(cas_gate))
meas ac z_cas_low find z_cas at=1e5
let z_cas_rel = z_cas/z_cas_low
meas ac f_cas when z_cas_rel=0.7071 fall=1
let cas_gate_tau_ns = 1e9/(2*pi*f_cas)
echo "cas_gate_tau_ns = $&cas_gate_tau_ns"

* POWER-DOWN
alter vcode dc = 31
let vdd_level = v(vdda)
alter vpd_h dc = $&vdd_level
alter vpd_hb dc = 0
op
let off_na = 1e9*(i(vmeter_a) + i(vmeter_b))
echo "dac_off_current_na = $&off_na"
.endc
.end
