"""Parameters of javrik_afe_model from the block runs, and the swing compared with the transistors."""

import math

from sens_post import InputError, number, parse_values, sigma

POINT_KEYS = ("vbed_v", "vg_drop_v", "ve_silence_v", "gain", "front_noise_v", "preamp_gain",
              "preamp_noise_v")
STEP_KEYS = ("tau_e_s", "tau_pre_s", "tau_a_s")
BURST_KEYS = ("ve_quiet_v", "ve_loaded_v")
TRIP_KEYS = ("vth_v",)

# decisions of the delay deck, D's levels after its rising CLK edges
DELAY_DECISIONS = (1, 0, 1, 0, 1, 0)

# weak-inversion span below VBED over which n V_T is fitted
SLOPE_SPAN_V = 0.1
# slices closer than this to the silence slice are dropped, which keeps the silence slice exact
DRAIN_CLEARANCE_V = 0.005


def parse_point(lines, where="operating point"):
    found = parse_values(lines, POINT_KEYS, where)
    for key in ("gain", "front_noise_v", "preamp_gain", "preamp_noise_v", "ve_silence_v"):
        if found[key] <= 0:
            raise InputError(f"{where}: {key} must be positive")
    return found


def parse_positive(lines, keys, where):
    """Name-value lines whose values must all be positive, as a lost crossing is negative."""
    found = parse_values(lines, keys, where)
    for key, value in found.items():
        if value <= 0:
            raise InputError(f"{where}: {key} is {value:g}, so its measurement failed")
    return found


def parse_steps(lines, where="steps"):
    return parse_positive(lines, STEP_KEYS, where)


def parse_trip(lines, where="trip"):
    return parse_positive(lines, TRIP_KEYS, where)


def parse_burst(lines, where="burst"):
    return parse_positive(lines, BURST_KEYS, where)


def parse_table(lines, where="table"):
    """{drain voltage: [(gate voltage, drain current)]} from 'sweep drain gate current' rows."""
    slices = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise InputError(f"{where}: '{line.strip()}' is not 'sweep drain gate current'")
        _, drain, gate, current = (number(word, where) for word in words)
        if current <= 0:
            raise InputError(f"{where}: drain current {current:g} at VG {gate:g} V, VD {drain:g} V")
        slices.setdefault(round(drain, 6), []).append((gate, current))
    if len(slices) < 2:
        raise InputError(f"{where}: {len(slices)} drain voltages, the load line needs two or more")
    for drain, points in slices.items():
        gates = [gate for gate, _ in points]
        if len(points) < 3 or any(second <= first for first, second in zip(gates, gates[1:])):
            raise InputError(f"{where}: the slice at {drain:g} V needs three or more rising gate voltages")
    return slices


def current_at(points, gate):
    """Drain current at gate, interpolated in its logarithm inside the slice."""
    for (low, low_current), (high, high_current) in zip(points, points[1:]):
        if low <= gate <= high:
            share = (gate - low) / (high - low)
            return math.exp((1 - share) * math.log(low_current) + share * math.log(high_current))
    raise InputError(f"gate voltage {gate:g} V lies outside the table")


def slope_voltage(points, vbed, span=SLOPE_SPAN_V):
    """n V_T, the gate voltage per neper of drain current, fitted from vbed - span up to vbed."""
    chosen = [(gate, math.log(current)) for gate, current in points if vbed - span - 1e-9 <= gate <= vbed + 1e-9]
    if len(chosen) < 3:
        raise InputError(f"fewer than three points between {vbed - span:g} V and {vbed:g} V")
    mean_gate = sum(gate for gate, _ in chosen) / len(chosen)
    mean_log = sum(log for _, log in chosen) / len(chosen)
    spread = sum((gate - mean_gate) ** 2 for gate, _ in chosen)
    covariance = sum((gate - mean_gate) * (log - mean_log) for gate, log in chosen)
    if covariance <= 0:
        raise InputError("the drain current does not rise with the gate voltage")
    return spread / covariance


def silence_slice(slices, silence):
    """Drain voltage of the slice taken at VE's silence level."""
    key = min(slices, key=lambda drain: abs(drain - silence))
    if abs(key - silence) > 1e-4:
        raise InputError(f"no slice at the silence level {silence:g} V")
    return key


def kept_slices(slices, silence):
    """Drain voltages in rising order, with the silence slice kept and its close neighbours dropped."""
    key = silence_slice(slices, silence)
    return [drain for drain in sorted(slices) if drain == key or abs(drain - silence) > DRAIN_CLEARANCE_V]


def parse_trace(lines, columns, where="trace"):
    """Rows of wrdata: time and columns - 1 values, at rising times."""
    rows = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise InputError(f"{where}: '{line.strip()[:60]}' does not hold {columns} numbers")
        row = tuple(number(word, where) for word in words)
        if rows and row[0] < rows[-1][0]:
            raise InputError(f"{where}: time runs backwards at {row[0]:g} s")
        rows.append(row)
    if len(rows) < 2:
        raise InputError(f"{where}: {len(rows)} rows, a trace needs two or more")
    return rows


def value_at(trace, moment, column=1):
    """Linear interpolation of one column at moment, which must lie inside the trace."""
    if not trace[0][0] <= moment <= trace[-1][0]:
        raise InputError(f"{moment:g} s lies outside the run, {trace[0][0]:g} to {trace[-1][0]:g} s")
    for before, after in zip(trace, trace[1:]):
        if before[0] <= moment <= after[0]:
            if after[0] == before[0]:
                return after[column]
            share = (moment - before[0]) / (after[0] - before[0])
            return before[column] + share * (after[column] - before[column])
    raise InputError(f"no sample brackets {moment:g} s")


def window_mean(trace, start, stop, column=1):
    """Time average of one column from start to stop by the trapezoidal rule, inside the run only."""
    if not stop > start:
        raise InputError(f"the window {start:g} to {stop:g} s is empty")
    if start < trace[0][0] or stop > trace[-1][0]:
        raise InputError(f"the window {start:g} to {stop:g} s runs outside the run, "
                         f"{trace[0][0]:g} to {trace[-1][0]:g} s")
    points = [(start, value_at(trace, start, column))]
    points += [(row[0], row[column]) for row in trace if start < row[0] < stop]
    points.append((stop, value_at(trace, stop, column)))
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (stop - start)


def crossings(trace, column, level):
    """(time, rising) of every crossing of level by one column, interpolated."""
    found = []
    for before, after in zip(trace, trace[1:]):
        low, high = before[column], after[column]
        if (low < level <= high) or (low >= level > high):
            share = (level - low) / (high - low)
            found.append((before[0] + share * (after[0] - before[0]), high > low))
    return found


def clock_delays(trace, vdd):
    """Delay from each rising CLK edge to D's crossing of half the supply, and D's level after it.

    trace rows are (time, CLK, D). D is read half a clock period after each edge; an edge
    after which D does not cross within that half period has no delay.
    """
    half = vdd / 2
    edges = [moment for moment, rising in crossings(trace, 1, half) if rising]
    d_edges = [moment for moment, _ in crossings(trace, 2, half)]
    delays, levels = [], []
    for edge, following in zip(edges, edges[1:]):
        read_at = edge + (following - edge) / 2
        changes = [moment - edge for moment in d_edges if edge <= moment < read_at]
        delays.append(changes[0] if changes else None)
        levels.append(1 if value_at(trace, read_at, 2) > half else 0)
    return delays, levels


def comparator_delay(trace, vdd, expected=DELAY_DECISIONS):
    """The longest delay over the deck's decisions, each of which must change D."""
    delays, levels = clock_delays(trace, vdd)
    if len(levels) < len(expected):
        raise InputError(f"{len(levels)} clock edges read, {len(expected)} expected")
    if tuple(levels[:len(expected)]) != tuple(expected):
        raise InputError(f"D read {levels} after the clock edges, {list(expected)} expected")
    if any(delay is None for delay in delays[:len(expected)]):
        raise InputError("D did not change after every clock edge")
    return max(delays[:len(expected)])


def fit(point, table, steps, trip, vdd):
    """The model's parameters by the names of its parameter file, I_ED, and the slices to write."""
    silence = point["ve_silence_v"]
    vbed = point["vbed_v"]
    if not 0 < silence < vdd:
        raise InputError(f"VE at silence, {silence:g} V, lies outside the supply")
    quiescent = table[silence_slice(table, silence)]
    i_ed = current_at(quiescent, vbed)
    parameters = {
        "r_l": (vdd - silence) / i_ed,
        "vbed": vbed,
        "n_vt": slope_voltage(quiescent, vbed),
        "gain": point["gain"],
        "tau_e": steps["tau_e_s"],
        "tau_pre": steps["tau_pre_s"],
        "tau_a": steps["tau_a_s"],
        "vth": trip["vth_v"],
        "sigma": sigma(point),
        "offset": 0.0,
    }
    return parameters, i_ed, {drain: table[drain] for drain in kept_slices(table, silence)}


def parameter_lines(parameters, slices, header=""):
    """The model's file: a comment line, name-value lines, then a drain line and its id lines for each slice."""
    lines = [f"# {header}"] if header else []
    lines += [f"{name} {value:.6e}" for name, value in parameters.items()]
    for drain in sorted(slices):
        lines.append(f"drain {drain:.6e}")
        lines.extend(f"id {gate:.6e} {current:.6e}" for gate, current in slices[drain])
    return "\n".join(lines) + "\n"


def swing_error_db(model, transistors):
    """Magnitude of the model's swing against the transistors', in dB."""
    if model <= 0 or transistors <= 0:
        raise InputError(f"swings of {model:g} V (model) and {transistors:g} V (transistors) must be positive")
    return abs(20 * math.log10(model / transistors))
