from phaseshifter import CARRIER_HZ
from phaseshifter.codes import STATES, code
from phaseshifter.model_fit import MAGNITUDES, TABLE_POINTS

BAND_POINTS = 41
BAND_START_HZ, BAND_STOP_HZ = 2.3e9, 2.7e9
WIDE_POINTS = 101
WIDE_START_HZ, WIDE_STOP_HZ = 2.0e9, 3.0e9

# The chain runs at state 8, where both vector cells carry 26.5 and 4.5 units.
CHAIN_STATE = 8
DAC_CODES = (0, 1, 2, 4, 8, 16)

# The extracted filter's dummy npn13G2 carry no current, and the kit's self-heating network gives NaN
# in a plain Newton pass there, so every deck that holds the filter starts with gmin stepping.
OPTIONS = ".option method=gear reltol=1e-4 rshunt=1e12 keepopinfo noopiter gminfactor=2.5"

# The bias block on the bench PTAT reference, its power-down lines held off.
BIAS = """* SUPPLY AND BIAS BLOCK
Vdda vdda 0 {vdd}
Vbench vbench 0 {vdd}
Xref iref vbench 0 ptat_reference
Vpd_h pd_h 0 0
Vpd_hb pd_hb 0 {vdd}
Xbias iref pd_h pd_hb vgt vb_rf dac_gate cas_gate vdda 0 bias"""


def _levels(sign, magnitude):
    """dac_array code nodes after the level shifters: SIGN SIGNB MAG0 MAG0B ... MAG4 MAG4B."""
    nodes = ["high", "low"] if sign else ["low", "high"]
    for bit in range(5):
        nodes += ["high", "low"] if magnitude >> bit & 1 else ["low", "high"]
    return " ".join(nodes)


def _sweep(points, start, stop):
    return f"ac lin {points} {start:g} {stop:g}"


def _magnitude_sources():
    lines = []
    for bit in range(5):
        lines.append(f"Vmag{bit} mag{bit} 0 0")
        lines.append(f"Vmag{bit}b mag{bit}b 0 {{vdd}}")
    return "\n".join(lines)


def _set_magnitude(value):
    """alter lines that put a magnitude on the code sources, with $vdda holding the supply."""
    lines = []
    for bit in range(5):
        level = (value >> bit) & 1
        lines.append(f"alter vmag{bit} dc = {'$vdda' if level else '0'}")
        lines.append(f"alter vmag{bit}b dc = {'0' if level else '$vdda'}")
    return lines


def chain_deck(header, netlist, root, unit_size):
    """Buffer, filter, vector cells on their DACs and output stage on the bias block, with a unit capacitor beside them."""
    width, length = unit_size
    i_sign, i_mag, q_sign, q_mag = code(CHAIN_STATE)
    sweep = _sweep(WIDE_POINTS, WIDE_START_HZ, WIDE_STOP_HZ)
    return f"""model bench: buffer, filter, vector cells and output stage
.include {header}
.include {netlist}
.include {root}/benches/cells/reference.sp
.include {root}/benches/cells/combiner.sp
.include {root}/circuit/route_loads.sp
{OPTIONS}

{BIAS}

* RF SOURCE
Vrf sp sn dc 0 ac 1
Rsp sp rfin_p 50
Rsn sn rfin_n 50
Rcm sn 0 1meg

* CHAIN
Xbuffer rfin_p rfin_n buf_p buf_n vb_rf vgt vdda 0 rf_buffer
Xppf buf_p buf_n i_p i_n q_p q_n cm2 vgt vdda 0 ppf
Xvector_i i_p i_n sum_p sum_n tail_ia tail_ib cm2 0 vector_cell
Xvector_q q_p q_n sum_p sum_n tail_qa tail_qb cm2 0 vector_cell
Xoutput sum_p sum_n out_p out_n vgt vdda 0 output_stage
Xroutes buf_p buf_n i_p i_n q_p q_n sum_p sum_n tail_ia tail_ib tail_qa tail_qb out_p out_n 0 route_loads
Xcombiner out_p out_n comb_p comb_n vbench 0 combiner_pair

* DACS AT STATE {CHAIN_STATE}, METERED
Vhigh high 0 {{vdd}}
Vlow low 0 0
Vmeter_ia tail_ia dac_ia 0
Vmeter_ib tail_ib dac_ib 0
Vmeter_qa tail_qa dac_qa 0
Vmeter_qb tail_qb dac_qb 0
Xdac_i {_levels(i_sign, i_mag)} dac_ia dac_ib dac_gate cas_gate 0 dac_array
Xdac_q {_levels(q_sign, q_mag)} dac_qa dac_qb dac_gate cas_gate 0 dac_array

* UNIT CAPACITOR OF THE FILTER
Vunit unit 0 dc 0 ac 1
Xunit unit 0 cap_cmim w={width:g}u l={length:g}u

.control
set wr_singlescale
set wr_vecnames
{sweep}
let vin = v(rfin_p) - v(rfin_n)
let vb = v(buf_p) - v(buf_n)
let vi1 = v(xppf.i1p) - v(xppf.i1n)
let vq1 = v(xppf.q1p) - v(xppf.q1n)
let vi2 = v(i_p) - v(i_n)
let vq2 = v(q_p) - v(q_n)
let vs = v(sum_p) - v(sum_n)
let vo = v(out_p) - v(out_n)
let iunit = -i(vunit)
wrdata chain_ac.txt vin vb vi1 vq1 vi2 vq2 vs vo iunit
setplot previous
let current_ia = i(vmeter_ia)
let current_ib = i(vmeter_ib)
let current_qa = i(vmeter_qa)
let current_qb = i(vmeter_qb)
let emitter = v(tail_ia)
let collector = (v(sum_p) + v(sum_n))/2
let base = v(cm2)
wrdata chain_op.txt current_ia current_ib current_qa current_qb emitter collector base
.endc
.end
"""


ARRAY = "Xarray sign signb mag0 mag0b mag1 mag1b mag2 mag2b mag3 mag3b mag4 mag4b taila tailb dac_gate cas_gate 0 dac_array"


def _array_on_bias(header, netlist, root):
    """Models, cells, bias block and the code levels of one dac_array with its sign clear."""
    return f""".include {header}
.include {netlist}
.include {root}/benches/cells/reference.sp
{OPTIONS}

{BIAS}

* CODE LEVELS AFTER THE LEVEL SHIFTERS, SIGN CLEAR
Vsign sign 0 0
Vsignb signb 0 {{vdd}}
{_magnitude_sources()}"""


def _cell_drive(base, collector):
    """A vector cell's inputs from two 50 ohm halves on its base level, and its collectors held."""
    return f"""Vbase base 0 {base:.6g}
Vrf_p rf_p base dc 0 ac 0.5
Vrf_n rf_n base dc 0 ac -0.5
Rsource_p rf_p inp 50
Rsource_n rf_n inn 50
Vcollector_p outp 0 {collector:.6g}
Vcollector_n outn 0 {collector:.6g}"""


def dac_deck(header, netlist, root, emitter):
    """One dac_array on the bias block, its tails held at the vector cells' emitter level."""
    steps = []
    for value in DAC_CODES:
        steps += _set_magnitude(value)
        steps += ["op",
                  "let current_a = -i(vtaila)",
                  "let current_b = -i(vtailb)",
                  f'echo "{value} $&current_a $&current_b" >> dac_currents.txt',
                  "destroy all"]
    body = "\n".join(steps)
    return f"""model bench: dac_array half-source currents
{_array_on_bias(header, netlist, root)}

* TAILS AT THE VECTOR EMITTER LEVEL
Vtaila taila 0 {emitter:.6g}
Vtailb tailb 0 {emitter:.6g}
{ARRAY}

.control
let supply = @vdda[dc]
set vdda = $&supply
shell rm -f dac_currents.txt
{body}
.endc
.end
"""


def vector_deck(header, netlist, step, base, collector):
    """One vector cell, pair A swept over the table currents and pair B off, collectors held at their DC level."""
    sweep = _sweep(1, CARRIER_HZ, CARRIER_HZ)
    steps = []
    for point in range(TABLE_POINTS):
        steps += [f"alter itail dc = {point * step:.9g}",
                  sweep,
                  "let gm = (i(vcollector_p) - i(vcollector_n))/(v(inp) - v(inn))",
                  f"wrdata gm_{point:02d}.txt gm",
                  "destroy all"]
    body = "\n".join(steps)
    return f"""model bench: vector cell transconductance against tail current
.include {header}
.include {netlist}
.option method=gear reltol=1e-4

{_cell_drive(base, collector)}
Itail taila 0 dc 0
Xcell inp inn outp outn taila tailb base 0 vector_cell

.control
set wr_singlescale
set wr_vecnames
shell rm -f gm_*.txt
{body}
.endc
.end
"""


def load_deck(header, netlist, root, base, collector):
    """One vector cell on a dac_array, its input admittance at 2.45 GHz for every magnitude with the sign clear.

    The DAC sets both tails, so the idle pair's emitter sits where it does in the macro.
    """
    sweep = _sweep(1, CARRIER_HZ, CARRIER_HZ)
    steps = []
    for magnitude in range(MAGNITUDES):
        steps += _set_magnitude(magnitude)
        steps += [sweep,
                  "let y = ((v(rf_p) - v(inp)) - (v(rf_n) - v(inn)))/50/(v(inp) - v(inn))",
                  f"wrdata load_{magnitude:02d}.txt y",
                  "destroy all"]
    body = "\n".join(steps)
    return f"""model bench: vector cell input admittance against the DAC magnitude
{_array_on_bias(header, netlist, root)}
{ARRAY}

* CELL FROM TWO 50 OHM HALVES, COLLECTORS AND BIAS AT THE CHAIN'S LEVELS
{_cell_drive(base, collector)}
Xcell inp inn outp outn taila tailb base 0 vector_cell

.control
let supply = @vdda[dc]
set vdda = $&supply
set wr_singlescale
set wr_vecnames
shell rm -f load_*.txt
{body}
.endc
.end
"""


def model_deck(osdi, parameters, wide=False):
    """The 64 states as 64 instances of the model on one input, so that one AC sweep gives every phasor."""
    sweep = _sweep(WIDE_POINTS, WIDE_START_HZ, WIDE_STOP_HZ) if wide else _sweep(BAND_POINTS, BAND_START_HZ, BAND_STOP_HZ)
    model_line = ".model macro phaseshifter_model\n" + "\n".join(
        f"+ {name}={value:.9g}" for name, value in parameters.items())
    instances, outputs = [], []
    for state in range(STATES):
        i_sign, i_mag, q_sign, q_mag = code(state)
        instances.append(f"Nstate{state:02d} rfin_p rfin_n out_p{state:02d} out_n{state:02d} macro"
                         f" i_sign={i_sign} i_mag={i_mag} q_sign={q_sign} q_mag={q_mag}")
        outputs += [f"let h{state:02d} = (v(out_p{state:02d}) - v(out_n{state:02d}))/(v(rfin_p) - v(rfin_n))"]
    names = " ".join(f"h{state:02d}" for state in range(STATES))
    return f"""model bench: 64 states of the Verilog-A model
.control
pre_osdi {osdi}
.endc
{model_line}

Vrf_p rfin_p 0 dc 0 ac 0.5
Vrf_n rfin_n 0 dc 0 ac -0.5
{chr(10).join(instances)}

.control
set wr_singlescale
set wr_vecnames
{sweep}
{chr(10).join(outputs)}
wrdata model_ac.txt {names}
.endc
.end
"""


def transistor_deck(header, netlist, root):
    """The states bench itself, on this corner's models and netlist."""
    return f"""model bench: 64 states on transistors
.include {header}
.include {netlist}
.include {root}/benches/states.sp
"""
