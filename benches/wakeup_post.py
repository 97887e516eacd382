"""t_valid from the wakeup decks' waveforms, at both phases of PD against CLK."""

import os
import sys

import numpy as np

SILENCE_US = 200.0
# a bit's later sample lies at least half a bit into it, whatever the phase of the host's bit edges
ZERO_SETTLE_US = 2.5
WINDOW_MV = (-2.0, 2.0)
PHASES = ("before", "after")
TRACES = ("dv_before", "dv_after", "dv_op", "d_before", "d_after", "clk",
          "pd_before", "pd_after", "pre_a_before", "pre_a_after", "level")
ONE_TRACES = ("d_before", "d_after", "clk", "pd_before", "pd_after", "pre_a_before", "pre_a_after",
              "envelope_before", "envelope_after", "level")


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

    rising, ones = decisions(time, clock, decision, pre_a_fall, end, half)
    if rising.size == 0:
        raise ValueError("no decision after PRE_A falls")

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


def decisions(time, clock, decision, after, until, half):
    """(rising edges after `after`, whether each read one), read at the next falling edge."""
    rising = crossings(time, clock, half, falling=False)
    falling = crossings(time, clock, half, falling=True)
    rising = rising[(rising > after) & (rising < until)]
    read_at = np.searchsorted(falling, rising, side="right")
    observed = read_at < falling.size
    rising, read_at = rising[observed], read_at[observed]
    return rising, np.interp(falling[read_at], time, decision) > half


def one_time(time, decision, clock, pd, pre_a, envelope, vdd):
    """(time in us from PD falling to the first decision after PRE_A falls, which must read the one,
    whether the first decision after the one ends reads one).

    The zero bit after the one must read zero at its later sample, the first decision at least
    half a bit after the one ends.
    """
    half = vdd / 2
    pd_fall = first_crossing(time, pd, half, falling=True)
    pre_a_fall = first_crossing(time, pre_a, half, falling=True)
    one_end = first_crossing(time, envelope, 0.5, falling=True)
    if pd_fall is None or pre_a_fall is None:
        raise ValueError("PD or PRE_A never falls")
    if one_end is None:
        raise ValueError("the one never ends")

    rising, ones = decisions(time, clock, decision, pre_a_fall, time[-1], half)
    if rising.size == 0:
        raise ValueError("no decision after PRE_A falls")
    if np.interp(rising[0], time, envelope) < 0.5:
        raise ValueError("the one is off at the first decision after PRE_A falls")
    if not ones[0]:
        raise ValueError("the first decision after PRE_A falls reads zero during the one")
    after = np.nonzero(rising > one_end)[0]
    late = np.nonzero(rising >= one_end + ZERO_SETTLE_US * 1e-6)[0]
    if late.size == 0:
        raise ValueError("the run ends before the zero after the one is read at its later sample")
    if ones[late[0]]:
        raise ValueError("the zero after the one reads one at its later sample")
    return (rising[0] - pd_fall) * 1e6, bool(ones[after[0]])


def read_traces(path, names):
    """Columns of a wrdata file by name, with its time column."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 100 or not np.isfinite(data).all():
        raise ValueError(f"{path} has {data.shape} values, not {len(names)} traces")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def main(folder):
    try:
        time, trace = read_traces(os.path.join(folder, "wakeup.txt"), TRACES)
        one_clock, one = read_traces(os.path.join(folder, "wakeup_one.txt"), ONE_TRACES)
    except (OSError, ValueError) as error:
        print(f"wakeup_post: {error}", file=sys.stderr)
        return 1
    dv_op_mv = trace["dv_op"][0] * 1e3

    found, first_one, early_one = {}, {}, {}
    for phase in PHASES:
        try:
            found[phase] = valid_time(time, trace[f"dv_{phase}"] * 1e3, dv_op_mv, trace[f"d_{phase}"],
                                      trace["clk"], trace[f"pd_{phase}"], trace[f"pre_a_{phase}"],
                                      trace["level"][0])
            first_one[phase], early_one[phase] = one_time(one_clock, one[f"d_{phase}"], one["clk"], one[f"pd_{phase}"],
                                        one[f"pre_a_{phase}"], one[f"envelope_{phase}"], one["level"][0])
        except ValueError as error:
            print(f"wakeup_post: PD {phase} a falling CLK edge: {error}", file=sys.stderr)
            return 1

    for phase in PHASES:
        print(f"t_valid_silence_{phase}_us = {found[phase][0]:.4f}")
        print(f"t_valid_one_{phase}_us = {first_one[phase]:.4f}")
        print(f"zero_early_one_{phase} = {int(early_one[phase])}")
        print(f"residual_{phase}_mv = {found[phase][1]:.4f}")
    latest = max(max(found[phase][0], first_one[phase]) for phase in PHASES)
    print(f"t_valid_us = {latest:.4f}")
    print(f"dv_op_mv = {dv_op_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")))
