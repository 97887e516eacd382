"""BER 1e-3 sensitivity from the silence noise, the clocked trip and one code transient.

The late samples of VBASE - VE at the run's power, less those of a carrier-free
run of the same sequence, are scaled with power by the detector's square law.
The margins to V_TH are taken after scaling, because V_TH does not scale.
"""

import math
import os
import sys

CODE = "10111000110101"
Z_BER = 3.09
OPERATING_POINT_KEYS = ("power_dbm", "vg_drop_v", "ve_silence_v", "front_noise_v", "vth_dc_v",
                        "preamp_gain", "preamp_noise_v")
TRIP_KEYS = ("vth_v",)


class InputError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{what} is {value}")
    return value


def parse_values(lines, keys, where):
    found = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] not in keys or len(words) != 2:
            raise InputError(f"{where}: unknown line '{line.strip()}'")
        if words[0] in found:
            raise InputError(f"{where}: {words[0]} is given twice")
        found[words[0]] = number(words[1], f"{where}: {words[0]}")
    missing = [key for key in keys if key not in found]
    if missing:
        raise InputError(f"{where}: no {', '.join(missing)}")
    return found


def parse_operating_point(lines, where="operating point"):
    found = parse_values(lines, OPERATING_POINT_KEYS, where)
    if found["preamp_gain"] <= 0 or found["front_noise_v"] <= 0 or found["preamp_noise_v"] <= 0:
        raise InputError(f"{where}: gain and noise must be positive")
    return found


def parse_trip(lines, where="trip"):
    return parse_values(lines, TRIP_KEYS, where)


def parse_samples(lines, where="samples"):
    """[(sent a one, carrier-free level, level at the run's power)] in bit order.

    Each line is 'run bit keyed level', run 0 without the carrier and 1 with it.
    """
    found = ({}, {})
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise InputError(f"{where}: '{line.strip()}' is not 'run bit keyed level'")
        run, bit, keyed, level = (number(word, where) for word in words)
        if run not in (0, 1):
            raise InputError(f"{where}: run {run:g} is neither 0 nor 1")
        samples = found[int(run)]
        if bit != int(bit) or not 0 <= bit < len(CODE) or int(bit) in samples:
            raise InputError(f"{where}: bit {bit:g} of run {run:g} is out of range or repeated")
        sent = CODE[int(bit)]
        if abs(keyed - int(sent)) > 1e-3:
            raise InputError(f"{where}: bit {int(bit)} is keyed {keyed:g}, and the code sends {sent}")
        samples[int(bit)] = level
    for run, samples in enumerate(found):
        if len(samples) != len(CODE):
            raise InputError(f"{where}: {len(samples)} of {len(CODE)} samples in run {run}")
    return [(CODE[bit] == "1", found[0][bit], found[1][bit]) for bit in range(len(CODE))]


def read(path, parse):
    with open(path) as lines:
        return parse(lines, where=path)


def read_run(folder):
    """(operating point, trip, samples) of one run's folder."""
    return (read(os.path.join(folder, "sens_op.txt"), parse_operating_point),
            read(os.path.join(folder, "trip.txt"), parse_trip),
            read(os.path.join(folder, "sens_tran.txt"), parse_samples))


def sigma(point):
    """Noise at VBASE - VE: the front end's and the preamp's referred to its input."""
    return math.hypot(point["front_noise_v"], point["preamp_noise_v"] / point["preamp_gain"])


def margins(samples, vth, scale):
    """(one-level margin, zero-level margin) with the deviations scaled by scale."""
    levels = [(one, base + scale * (level - base)) for one, base, level in samples]
    ones = [level - vth for one, level in levels if one]
    zeros = [vth - level for one, level in levels if not one]
    if not ones or not zeros:
        raise InputError("the samples need both ones and zeros")
    return min(ones), min(zeros)


def lowest_scale(samples, vth, target):
    """Smallest power scale at which both margins reach target.

    Every margin is linear in the scale, so each gives a bound on it. A margin
    that falls with power (a zero that follows a one) bounds it from above.
    """
    low, high = 0.0, math.inf
    for one, base, level in samples:
        sign = 1 if one else -1
        offset, slope = sign * (base - vth), sign * (level - base)
        if slope > 0:
            low = max(low, (target - offset) / slope)
        elif slope < 0:
            high = min(high, (target - offset) / slope)
        elif offset < target:
            raise InputError("a sample that does not move with power never reaches the target margin")
    if low <= 0:
        raise InputError("the margins reach the target without a carrier")
    if low > high:
        raise InputError("the one-level and zero-level margins never reach the target together")
    return low


def interpolated(powers, worst, target):
    """Power where the worst margin, measured at each power, reaches target.

    Linear in dB between the two powers around the highest crossing from
    below, so a dip at a higher power is never skipped. This is the figure
    that transients at several powers give without scaling.
    """
    points = sorted(zip(powers, worst))
    below = [index for index, (_, margin) in enumerate(points) if margin < target]
    if not below or below[-1] == len(points) - 1:
        raise InputError("the powers do not bracket the crossing")
    first, second = points[below[-1]], points[below[-1] + 1]
    slope = (second[1] - first[1]) / (second[0] - first[0])
    return first[0] + (target - first[1]) / slope


def power_name(power):
    text = f"{abs(power):g}".replace(".", "p")
    return ("m" if power < 0 else "p") + text


def main(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    try:
        point, trip, samples = read_run(folder)
    except (OSError, InputError) as error:
        print(f"sens_post: {error}", file=sys.stderr)
        return 1

    vth = trip["vth_v"]
    preamp_sigma = point["preamp_noise_v"] / point["preamp_gain"]
    noise = sigma(point)
    power = point["power_dbm"]
    try:
        one, zero = margins(samples, vth, 1.0)
        if one <= 0:
            raise InputError(f"the one level at {power:g} dBm is not above V_TH")
        scale = lowest_scale(samples, vth, Z_BER * noise)
    except InputError as error:
        print(f"sens_post: {error}", file=sys.stderr)
        return 1

    level = power + 10 * math.log10(scale)
    one_at, zero_at = margins(samples, vth, scale)
    print(f"sensitivity_dbm = {level:.3f}")
    print(f"run_power_dbm = {power:.1f}")
    print(f"sigma_mv = {noise * 1e3:.4f}")
    print(f"sigma_front_mv = {point['front_noise_v'] * 1e3:.4f}")
    print(f"sigma_preamp_mv = {preamp_sigma * 1e3:.4f}")
    print(f"vth_mv = {vth * 1e3:.4f}")
    print(f"vth_dc_mv = {point['vth_dc_v'] * 1e3:.4f}")
    print(f"margin_one_run_mv = {one * 1e3:.4f}")
    print(f"margin_zero_run_mv = {zero * 1e3:.4f}")
    print(f"margin_one_sensitivity_mv = {one_at * 1e3:.4f}")
    print(f"margin_zero_sensitivity_mv = {zero_at * 1e3:.4f}")
    print(f"vg_drop_mv = {point['vg_drop_v'] * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
