"""t_valid from the wakeup deck's waveforms, at both phases of PD against CLK."""

import os
import sys

import numpy as np

SILENCE_US = 200.0
WINDOW_MV = (-2.0, 2.0)
PHASES = ("before", "after")
TRACES = ("dv_before", "dv_after", "dv_op", "d_before", "d_after", "clk",
          "pd_before", "pd_after", "pre_a_before", "pre_a_after", "level")


def crossings(time, value, level, falling):
    above = value > level
    if falling:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    return time[edges] + (level - value[edges]) * (time[edges + 1] - time[edges]) / (
        value[edges + 1] - value[edges])


def first_crossing(time, value, level, falling):
    found = crossings(time, value, level, falling)
    return found[0] if found.size else None


def valid_time(time, dv_mv, dv_op_mv, decision, clock, pd, pre_a, vdd):
    """(t_valid in us, residual in mV).

    t_valid runs from PD falling to the first rising CLK edge after PRE_A falls
    from which every decision is zero and dv stays within the window around its
    silence value until the end of the silence. A decision belongs to the
    rising edge that made it and is read, as the logic reads it, at the next
    falling edge.
    """
    half = vdd / 2
    pd_fall = first_crossing(time, pd, half, falling=True)
    pre_a_fall = first_crossing(time, pre_a, half, falling=True)
    if pd_fall is None or pre_a_fall is None:
        raise ValueError("PD or PRE_A never falls")
    end = pd_fall + SILENCE_US * 1e-6
    if time[-1] < end:
        raise ValueError("run ends before 200 us of silence")

    rising = crossings(time, clock, half, falling=False)
    falling = crossings(time, clock, half, falling=True)
    rising = rising[(rising > pre_a_fall) & (rising < end)]
    read_at = np.searchsorted(falling, rising, side="right")
    observed = read_at < falling.size
    rising, read_at = rising[observed], read_at[observed]
    if rising.size == 0:
        raise ValueError("no decision after PRE_A falls")
    ones = np.interp(falling[read_at], time, decision) > half

    # first edge after the last fault of either kind
    inside = (time >= pre_a_fall) & (time <= end)
    low, high = dv_op_mv + WINDOW_MV[0], dv_op_mv + WINDOW_MV[1]
    outside = np.nonzero(inside & ((dv_mv < low) | (dv_mv > high)))[0]
    valid = rising > (time[outside[-1]] if outside.size else pre_a_fall)
    if ones.any():
        valid &= np.arange(rising.size) > np.nonzero(ones)[0][-1]
    if not valid.any():
        raise ValueError("no valid decision before the end of the silence")

    first = rising[np.nonzero(valid)[0][0]]
    residual = np.interp(rising[0], time, dv_mv) - dv_op_mv
    return (first - pd_fall) * 1e6, residual


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "wakeup.txt")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        print(f"wakeup_post: cannot read {path}: {error}", file=sys.stderr)
        return 1
    if data.shape[1] != 2 * len(TRACES) or data.shape[0] < 100 or not np.isfinite(data).all():
        print(f"wakeup_post: {path} has {data.shape} values, not {len(TRACES)} traces", file=sys.stderr)
        return 1
    time = data[:, 0]
    trace = {name: data[:, 2 * k + 1] for k, name in enumerate(TRACES)}
    dv_op_mv = trace["dv_op"][0] * 1e3

    found = {}
    for phase in PHASES:
        try:
            found[phase] = valid_time(time, trace[f"dv_{phase}"] * 1e3, dv_op_mv, trace[f"d_{phase}"],
                                      trace["clk"], trace[f"pd_{phase}"], trace[f"pre_a_{phase}"],
                                      trace["level"][0])
        except ValueError as error:
            print(f"wakeup_post: PD {phase} a falling CLK edge: {error}", file=sys.stderr)
            return 1

    for phase in PHASES:
        print(f"t_valid_{phase}_us = {found[phase][0]:.4f}")
        print(f"residual_{phase}_mv = {found[phase][1]:.4f}")
    print(f"t_valid_us = {max(found[phase][0] for phase in PHASES):.4f}")
    print(f"dv_op_mv = {dv_op_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
