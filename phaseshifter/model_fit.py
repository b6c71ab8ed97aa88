import numpy as np

from phaseshifter import CARRIER_HZ
from phaseshifter.codes import code

BITS = 5
TABLE_POINTS = 13
MAGNITUDES = 32

# Parameter names of the Verilog-A model, in the order of its declarations.
BUFFER = ("gm_buf", "r_buf", "c_buf")
STAGES = ("gm_1", "r_1", "c_1", "cp_1", "gm_2", "r_2", "c_2", "cp_2")
TABLE = (("gm_step",) + tuple(f"gm_{point:02d}" for point in range(TABLE_POINTS))
         + tuple(f"tau_{point:02d}" for point in range(TABLE_POINTS)))
INPUT = (tuple(f"g_in_{magnitude:02d}" for magnitude in range(MAGNITUDES))
         + tuple(f"c_in_{magnitude:02d}" for magnitude in range(MAGNITUDES)))
DAC = ("dac_chosen",) + tuple(f"dac_half_{bit}" for bit in range(BITS))
OUTPUT = ("r_sum", "c_sum", "gain_out", "tau_out")
PARAMETERS = BUFFER + STAGES + TABLE + INPUT + DAC + OUTPUT


def _least_squares(columns, target):
    """Real unknowns p that best satisfy sum(p_k columns_k) = target for complex columns and target."""
    columns = [np.asarray(column, dtype=complex) for column in columns]
    target = np.asarray(target, dtype=complex)
    matrix = np.concatenate([np.stack([column.real for column in columns], axis=1),
                             np.stack([column.imag for column in columns], axis=1)])
    vector = np.concatenate([target.real, target.imag])
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(vector))):
        raise ValueError("non-finite value in a fit")
    solution, _, rank, _ = np.linalg.lstsq(matrix, vector, rcond=None)
    if rank < len(columns):
        raise ValueError("fit is singular: the measured voltages do not fix every parameter")
    return solution


def _positive(parameters, names):
    for name in names:
        if not parameters[name] > 0:
            raise ValueError(f"fitted {name} = {parameters[name]:.4g} is not positive")
    return parameters


# FILTER CAPACITORS

def unit_capacitance(frequency, current):
    """Capacitance of the unit capacitor from its AC current at 1 V."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    capacitance = np.imag(np.asarray(current, dtype=complex)) / omega
    if np.any(capacitance <= 0) or np.ptp(capacitance) > 1e-3 * np.mean(capacitance):
        raise ValueError("unit capacitor current is not that of a capacitor")
    return float(np.mean(capacitance))


STAGE_ONE_PAIRS = {("inp", "i1p"), ("inn", "i1n"), ("inn", "q1p"), ("inp", "q1n")}
STAGE_TWO_PAIRS = {("q1p", "ip"), ("q1n", "in"), ("i1n", "qn"), ("i1p", "qp")}


def filter_units(netlist_text):
    """Unit count a branch and unit size (w, l in um) of the filter's cross capacitors in a netlist.

    Every one of the eight branches must hold the same number of units of one size.
    """
    inside, branches, sizes = False, {}, set()
    for raw in netlist_text.splitlines():
        words = raw.split("$")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == "ppf":
            inside = True
            continue
        if head == ".ends":
            inside = False
        if not inside or not head.startswith("x") or len(words) < 4 or words[3].lower() != "cap_cmim":
            continue
        pair = tuple(sorted((words[1].lower(), words[2].lower())))
        for branch in STAGE_ONE_PAIRS | STAGE_TWO_PAIRS:
            if pair == tuple(sorted(branch)):
                branches[branch] = branches.get(branch, 0) + 1
                settings = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
                sizes.add((_micrometres(settings.get("w")), _micrometres(settings.get("l"))))
    missing = (STAGE_ONE_PAIRS | STAGE_TWO_PAIRS) - set(branches)
    if missing:
        raise ValueError(f"filter netlist lacks capacitor branch(es) {sorted(missing)}")
    if len(set(branches.values())) != 1:
        raise ValueError(f"filter capacitor branches differ in unit count: {branches}")
    if len(sizes) != 1:
        raise ValueError(f"filter capacitors come in more than one unit size: {sorted(sizes)}")
    return next(iter(branches.values())), next(iter(sizes))


def _micrometres(text):
    if text is None:
        raise ValueError("filter capacitor without w or l")
    scale = {"u": 1.0, "n": 1e-3}
    try:
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text) * 1e6
    except ValueError:
        raise ValueError(f"filter capacitor size '{text}' is not a number") from None


# BUFFER AND FILTER

def fit_chain(frequency, voltages, capacitance, loads=(0.0, 0.0)):
    """Buffer and both filter stages from the chain's node voltages, given each stage's cross capacitor.

    voltages holds the differential voltages vin, vb, vi1, vq1, vi2, vq2. Each node obeys the stage
    equations of the gm-C filter with a load R and a parasitic capacitance on every output. loads are the
    admittances of the I and Q vector cells' inputs during the chain run, which are taken off the second
    stage so that r_2 and cp_2 are the filter's own.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    vin, vb, vi1, vq1, vi2, vq2 = (np.asarray(voltages[name], dtype=complex)
                                   for name in ("vin", "vb", "vi1", "vq1", "vi2", "vq2"))
    load_i, load_q = (np.asarray(load, dtype=complex) for load in loads)
    c1 = c2 = capacitance

    conductance, parasitic, gm = _least_squares(
        [np.concatenate([vi1, vq1]), np.concatenate([s * vi1, s * vq1]), np.concatenate([-vb, -vb])],
        np.concatenate([-s * c1 * (vi1 - vb) - s * c2 * (vi1 - vq2),
                        -s * c1 * (vq1 + vb) - s * c2 * (vq1 - vi2)]))
    stage_one = {"gm_1": gm, "r_1": 1 / conductance, "c_1": c1, "cp_1": parasitic}

    conductance, parasitic, gm = _least_squares(
        [np.concatenate([vi2, vq2]), np.concatenate([s * vi2, s * vq2]), np.concatenate([-vi1, vq1])],
        np.concatenate([-s * c2 * (vi2 - vq1) - load_i * vi2, -s * c2 * (vq2 - vi1) - load_q * vq2]))
    stage_two = {"gm_2": gm, "r_2": 1 / conductance, "c_2": c2, "cp_2": parasitic}

    gm, conductance, output = _least_squares([-vin, vb, s * vb], -s * c1 * (2 * vb - vi1 + vq1))
    buffer = {"gm_buf": gm, "r_buf": 1 / conductance, "c_buf": output}

    parameters = {**buffer, **stage_one, **stage_two}
    return _positive(parameters, BUFFER + STAGES)


def filter_response(parameters, frequency, state=None):
    """Differential voltages vb, vi1, vq1, vi2, vq2 of the model's buffer and filter for 1 V at the pins.

    With a state, the vector cells' inputs at that state load the second stage; without one, the
    filter runs unloaded.
    """
    p = parameters
    frequency = np.asarray(frequency, dtype=float)
    load_i = load_q = np.zeros(frequency.size, dtype=complex)
    if state is not None:
        _, i_mag, _, q_mag = code(state)
        load_i, load_q = cell_load(p, i_mag, frequency), cell_load(p, q_mag, frequency)
    result = []
    for value, extra_i, extra_q in zip(frequency, load_i, load_q):
        s = 2j * np.pi * value
        g1, g2 = 1 / p["r_1"], 1 / p["r_2"]
        c1, c2 = p["c_1"], p["c_2"]
        matrix = np.array([
            [1 / p["r_buf"] + s * (p["c_buf"] + 2 * c1), -s * c1, s * c1, 0, 0],
            [-s * c1 - p["gm_1"], g1 + s * (p["cp_1"] + c1 + c2), 0, 0, -s * c2],
            [s * c1 - p["gm_1"], 0, g1 + s * (p["cp_1"] + c1 + c2), -s * c2, 0],
            [0, -p["gm_2"], -s * c2, g2 + s * (p["cp_2"] + c2) + extra_i, 0],
            [0, -s * c2, p["gm_2"], 0, g2 + s * (p["cp_2"] + c2) + extra_q],
        ])
        result.append(np.linalg.solve(matrix, np.array([p["gm_buf"], 0, 0, 0, 0], dtype=complex)))
    return np.array(result)


def quadrature_error(parameters, frequency, voltages, state=None):
    """Largest I/Q phase (deg) and gain (dB) difference between the fitted filter and the measured one.

    state is the one the chain ran at, whose vector cell loads the model then applies.
    """
    model = filter_response(parameters, frequency, state)
    measured = np.asarray(voltages["vq2"]) / np.asarray(voltages["vi2"])
    fitted = model[:, 4] / model[:, 3]
    ratio = fitted / measured
    return float(np.max(np.abs(np.degrees(np.angle(ratio))))), float(np.max(np.abs(20 * np.log10(np.abs(ratio)))))


# VECTOR CELL TABLE

def interpolate(values, step, current):
    """Piecewise-linear table lookup on the grid 0, step, 2 step, ..., the model's own rule."""
    values = np.asarray(values, dtype=float)
    position = np.clip(np.asarray(current, dtype=float) / step, 0, len(values) - 1)
    return np.interp(position, np.arange(len(values)), values)


def at_carrier(frequency, sweeps, count, what, unit):
    """Each sweep's value at the carrier; every sweep shares the frequency axis, and count sweeps are expected."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(frequency - CARRIER_HZ)))
    if abs(frequency[index] - CARRIER_HZ) > 1e3:
        raise ValueError(f"{what} sweep has no point at the carrier")
    if len(sweeps) != count:
        raise ValueError(f"{what} table has {len(sweeps)} {unit}, expected {count}")
    return np.array([np.asarray(sweep, dtype=complex)[index] for sweep in sweeps])


def gm_table(step, frequency, transconductances):
    """Magnitude and pole time constant of Gm at each table current, from its phase at the carrier.

    transconductances holds one complex Gm sweep a table point. The pole 1/(1 + j w tau) carries the
    phase, so the magnitude at the carrier is restored by sqrt(1 + (w tau)^2).
    """
    omega = 2 * np.pi * CARRIER_HZ
    gm = at_carrier(frequency, transconductances, TABLE_POINTS, "Gm", "points")
    if not np.all(np.abs(gm[1:]) > 0) or not np.all(np.diff(np.abs(gm)) > 0):
        raise ValueError("Gm does not rise with the tail current")
    tau = -np.tan(np.angle(gm)) / omega
    tau[0] = tau[1]  # a pair without current has no phase of its own
    magnitude = np.abs(gm) * np.sqrt(1 + (omega * tau) ** 2)
    magnitude[0] = 0.0
    parameters = {"gm_step": float(step)}
    parameters.update({f"gm_{point:02d}": float(value) for point, value in enumerate(magnitude)})
    parameters.update({f"tau_{point:02d}": float(value) for point, value in enumerate(tau)})
    return parameters


def pair_gm(parameters, current, frequency):
    """Complex Gm of one pair at a tail current, as the model computes it."""
    gm = interpolate([parameters[f"gm_{point:02d}"] for point in range(TABLE_POINTS)], parameters["gm_step"], current)
    tau = interpolate([parameters[f"tau_{point:02d}"] for point in range(TABLE_POINTS)], parameters["gm_step"], current)
    return gm / (1 + 2j * np.pi * np.asarray(frequency, dtype=float) * tau)


# VECTOR CELL INPUT

def input_table(frequency, admittances):
    """Conductance and capacitance of a vector cell's input at each magnitude, from its admittance at the carrier.

    admittances holds one complex sweep a magnitude, 0 to 31, taken with both tails on the DAC.
    """
    admittance = at_carrier(frequency, admittances, MAGNITUDES, "input admittance", "magnitudes")
    if not np.all(np.isfinite(admittance)):
        raise ValueError("non-finite input admittance")
    capacitance = admittance.imag / (2 * np.pi * CARRIER_HZ)
    if np.any(capacitance <= 0) or np.any(admittance.real < 0):
        raise ValueError("vector cell input is not a capacitance with a positive conductance")
    parameters = {f"g_in_{magnitude:02d}": float(value) for magnitude, value in enumerate(admittance.real)}
    parameters.update({f"c_in_{magnitude:02d}": float(value) for magnitude, value in enumerate(capacitance)})
    return parameters


def cell_load(parameters, magnitude, frequency):
    """Admittance of one vector cell's input at a magnitude, as the model applies it."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return parameters[f"g_in_{magnitude:02d}"] + s * parameters[f"c_in_{magnitude:02d}"]


# DAC

def dac_weights(rows):
    """Half-source currents from (magnitude, current into TAILA, current into TAILB) at sign clear.

    Half 1 of every bit always sits on the chosen side, so only their sum is seen at the ports;
    half 2 of bit b is what moves across when the magnitude 2^b is set.
    """
    currents = {}
    for magnitude, current_a, current_b in rows:
        if magnitude in currents:
            raise ValueError(f"DAC magnitude {magnitude} measured twice")
        currents[magnitude] = (current_a, current_b)
    needed = [0] + [1 << bit for bit in range(BITS)]
    missing = [value for value in needed if value not in currents]
    if missing:
        raise ValueError(f"DAC currents lack magnitude(s) {missing}")
    chosen, other = currents[0]
    parameters = {"dac_chosen": chosen}
    for bit in range(BITS):
        moved_a = currents[1 << bit][0] - chosen
        moved_b = other - currents[1 << bit][1]
        if not moved_a > 0 or abs(moved_a - moved_b) > 0.01 * moved_a:
            raise ValueError(f"DAC bit {bit}: {moved_a:.4g} A joined TAILA but {moved_b:.4g} A left TAILB")
        parameters[f"dac_half_{bit}"] = moved_a
    if not chosen > 0:
        raise ValueError("DAC carries no current at magnitude 0")
    return parameters


def tail_currents(parameters, sign, magnitude):
    """Tail currents of pairs A and B for one sign and magnitude, by the DAC's steering."""
    halves = [parameters[f"dac_half_{bit}"] for bit in range(BITS)]
    chosen = parameters["dac_chosen"] + sum(half for bit, half in enumerate(halves) if magnitude >> bit & 1)
    other = sum(half for bit, half in enumerate(halves) if not magnitude >> bit & 1)
    return (other, chosen) if sign else (chosen, other)


def cell_weight(parameters, sign, magnitude, frequency):
    current_a, current_b = tail_currents(parameters, sign, magnitude)
    return pair_gm(parameters, current_a, frequency) - pair_gm(parameters, current_b, frequency)


# SUMMING NODE AND OUTPUT STAGE

def fit_output(parameters, frequency, voltages, tails):
    """Summing node load and output stage from the chain, whose cells run at the metered tails.

    tails holds the I cell's pair A and pair B currents, then the Q cell's. The cells' current into
    the summing node comes from the Gm table, so the summing load is what turns that current into
    the measured summing voltage.
    """
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    vi2, vq2, vs, vo = (np.asarray(voltages[name], dtype=complex) for name in ("vi2", "vq2", "vs", "vo"))
    top = parameters["gm_step"] * (TABLE_POINTS - 1)
    for tail in tails:
        if not 0 <= tail <= top * 1.001:
            raise ValueError(f"chain tail current {tail:.4g} A lies outside the Gm table's 0 to {top:.4g} A")
    tail_ia, tail_ib, tail_qa, tail_qb = tails
    current = ((pair_gm(parameters, tail_ia, frequency) - pair_gm(parameters, tail_ib, frequency)) * vi2
               + (pair_gm(parameters, tail_qa, frequency) - pair_gm(parameters, tail_qb, frequency)) * vq2)
    conductance, capacitance = _least_squares([vs, s * vs], current)
    inverse_gain, lag = _least_squares([vo, s * vo], vs)
    fitted = {"r_sum": 1 / conductance, "c_sum": capacitance, "gain_out": 1 / inverse_gain, "tau_out": lag / inverse_gain}
    return _positive(fitted, ("r_sum", "c_sum", "gain_out"))


def model_response(parameters, frequency, state):
    """The model's transfer of one state, solved in Python as the Verilog-A model defines it."""
    frequency = np.asarray(frequency, dtype=float)
    p = parameters
    nodes = filter_response(p, frequency, state)
    i_sign, i_mag, q_sign, q_mag = code(state)
    current = (cell_weight(p, i_sign, i_mag, frequency) * nodes[:, 3]
               + cell_weight(p, q_sign, q_mag, frequency) * nodes[:, 4])
    s = 2j * np.pi * frequency
    summing = current / (1 / p["r_sum"] + s * p["c_sum"])
    return p["gain_out"] * summing / (1 + s * p["tau_out"])
