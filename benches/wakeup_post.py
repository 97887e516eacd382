"""t_valid from the wakeup deck's waveforms."""

import os
import sys

import numpy as np

CLOCK_PERIOD = 2.5e-6
SILENCE_US = 200.0
WINDOW_MV = (-5.0, 2.0)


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
    """PD fall to the first rising CLK edge after PRE_A falls from which every
    decision is zero and dv stays within the window around its silence value."""
    half = vdd / 2
    pd_fall = first_crossing(time, pd, half, falling=True)
    pre_a_fall = first_crossing(time, pre_a, half, falling=True)
    if pd_fall is None or pre_a_fall is None:
        raise ValueError("PD or PRE_A never falls")
    end = pd_fall + SILENCE_US * 1e-6
    if time[-1] < end - 1e-9:
        raise ValueError("run ends before 200 us of silence")

    rising = crossings(time, clock, half, falling=False)
    falling_edges = crossings(time, clock, half, falling=True)
    rising = rising[(rising > pre_a_fall) & (rising < end)]
    if rising.size == 0:
        raise ValueError("no rising CLK edge after PRE_A falls")

    # last fault of either kind
    last_fault = pre_a_fall
    inside = (time >= pre_a_fall) & (time <= end)
    low, high = dv_op_mv + WINDOW_MV[0], dv_op_mv + WINDOW_MV[1]
    outside = inside & ((dv_mv < low) | (dv_mv > high))
    if outside.any():
        last_fault = max(last_fault, time[np.nonzero(outside)[0][-1]])
    for edge in falling_edges[(falling_edges > pre_a_fall) & (falling_edges <= end)]:
        if np.interp(edge, time, decision) > half:
            last_fault = max(last_fault, edge - CLOCK_PERIOD / 2)

    later = rising[rising > last_fault]
    if later.size == 0:
        raise ValueError("no valid decision before the end of the silence")
    first = later[0]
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
    if data.shape[1] != 14 or data.shape[0] < 100 or not np.isfinite(data).all():
        print(f"wakeup_post: {path} has {data.shape} values, not 7 traces", file=sys.stderr)
        return 1
    time = data[:, 0]
    dv, dv_op, decision, clock, pd, pre_a, level = (data[:, 2 * k + 1] for k in range(7))
    try:
        t_valid, residual = valid_time(time, dv * 1e3, dv_op[0] * 1e3, decision, clock, pd,
                                       pre_a, level[0])
    except ValueError as error:
        print(f"wakeup_post: {error}", file=sys.stderr)
        return 1
    print(f"t_valid_us = {t_valid:.4f}")
    print(f"residual_mv = {residual:.4f}")
    print(f"dv_op_mv = {dv_op[0] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
