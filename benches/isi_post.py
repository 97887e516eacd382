"""Margin of the zero after a one, from the isi decks' trip sweep and transient."""

import os
import sys

import numpy as np

BEFORE_US = (31.9, 32.1)
LATE_US = (39.95, 40.05)
SAMPLE_US = 40.0
ONE_US = 32.2
TRAN_COLUMNS = 5


def increasing(name, values):
    if values.size < 2 or not np.all(np.diff(values) > 0):
        raise ValueError(f"{name} does not increase")


def trip_point(sweep, split):
    """Input at which split crosses zero upwards, between the last point below and the next."""
    increasing("the sweep", sweep)
    below = np.nonzero(split < 0)[0]
    if below.size == 0:
        raise ValueError("the split never lies below zero")
    last = below[-1]
    if last + 1 == split.size:
        raise ValueError("the split never rises to zero")
    rise = split[last + 1] - split[last]
    return sweep[last] - split[last] * (sweep[last + 1] - sweep[last]) / rise


def inside_run(time, start, end):
    if start < time[0] or end > time[-1]:
        raise ValueError(f"window {start * 1e6:g} us to {end * 1e6:g} us lies outside the run "
                         f"({time[0] * 1e6:g} us to {time[-1] * 1e6:g} us)")


def window_average(time, value, start, end):
    inside_run(time, start, end)
    middle = (time > start) & (time < end)
    t = np.concatenate(([start], time[middle], [end]))
    v = np.concatenate(([np.interp(start, time, value)], value[middle], [np.interp(end, time, value)]))
    return np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - start)


def sample(time, value, at):
    inside_run(time, at, at)
    return float(np.interp(at, time, value))


def figures(sweep, split, time, dv, vg, vbed, rfin):
    """Printed figures in mV and V, from volts and seconds."""
    increasing("time", time)
    vth = trip_point(sweep, split)
    before = window_average(time, dv, BEFORE_US[0] * 1e-6, BEFORE_US[1] * 1e-6)
    late = window_average(time, dv, LATE_US[0] * 1e-6, LATE_US[1] * 1e-6)
    vg_offset = sample(time, vg, SAMPLE_US * 1e-6) - sample(time, vbed, SAMPLE_US * 1e-6)

    # lows from the one on, since VG sits at VSS in the power-down before it
    inside_run(time, ONE_US * 1e-6, ONE_US * 1e-6)
    awake = time >= ONE_US * 1e-6
    return {
        "vth_mv": vth * 1e3,
        "dv_silence_mv": before * 1e3,
        "dv_zero_mv": late * 1e3,
        "vg_offset_mv": vg_offset * 1e3,
        "zero_margin_mv": (vth - late) * 1e3,
        "vg_low_v": float(vg[awake].min()),
        "rfin_low_v": float(rfin[awake].min()),
    }


def read_table(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 2 or not np.isfinite(data).all():
        raise ValueError(f"{path} has {data.shape} values, not {columns} columns")
    return data


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        trip = read_table(os.path.join(folder, "isi_trip.txt"), 2)
        tran = read_table(os.path.join(folder, "isi_tran.txt"), TRAN_COLUMNS)
        found = figures(trip[:, 0], trip[:, 1], *tran.T)
    except (OSError, ValueError) as error:
        print(f"isi_post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
