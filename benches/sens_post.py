"""BER 1e-3 sensitivity from the sens deck's operating point, noise and code transients."""

import math
import os
import sys

CODE = "10111000110101"
Z_BER = 3.09
OPERATING_POINT_KEYS = ("vg_drop_v", "front_noise_v", "vth_v", "preamp_gain", "preamp_noise_v")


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


def parse_operating_point(lines, where="operating point"):
    found = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        name, values = words[0], words[1:]
        if name in found:
            raise InputError(f"{where}: {name} is given twice")
        if name == "powers":
            found[name] = [number(value, f"{where}: power") for value in values]
        elif name in OPERATING_POINT_KEYS:
            if len(values) != 1:
                raise InputError(f"{where}: {name} needs one value, not '{' '.join(values)}'")
            found[name] = number(values[0], f"{where}: {name}")
        else:
            raise InputError(f"{where}: unknown line '{line.strip()}'")
    missing = [name for name in ("powers", *OPERATING_POINT_KEYS) if name not in found]
    if missing:
        raise InputError(f"{where}: no {', '.join(missing)}")
    powers = found["powers"]
    if len(powers) < 2 or len(set(powers)) != len(powers):
        raise InputError(f"{where}: needs two or more distinct powers, not {powers}")
    if found["preamp_gain"] <= 0 or found["front_noise_v"] <= 0 or found["preamp_noise_v"] <= 0:
        raise InputError(f"{where}: gain and noise must be positive")
    return found


def parse_samples(lines, powers, where="samples"):
    """{power: [(sent a one, level in V)] in bit order}. Every power needs each bit once, keyed as in CODE."""
    found = {power: {} for power in powers}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise InputError(f"{where}: '{line.strip()}' is not 'power bit keyed level'")
        power, bit, keyed, level = (number(word, where) for word in words)
        if power not in found:
            raise InputError(f"{where}: {power:g} dBm is not among the powers of the operating point")
        if bit != int(bit) or not 0 <= bit < len(CODE) or int(bit) in found[power]:
            raise InputError(f"{where}: bit {bit:g} at {power:g} dBm is out of range or repeated")
        sent = CODE[int(bit)]
        if abs(keyed - int(sent)) > 1e-3:
            raise InputError(f"{where}: bit {int(bit)} at {power:g} dBm is keyed {keyed:g}, and the code sends {sent}")
        found[power][int(bit)] = (sent == "1", level)
    for power, samples in found.items():
        if len(samples) != len(CODE):
            raise InputError(f"{where}: {len(samples)} of {len(CODE)} samples at {power:g} dBm")
    return {power: [samples[bit] for bit in range(len(CODE))] for power, samples in found.items()}


def read(path, parse, *arguments):
    with open(path) as lines:
        return parse(lines, *arguments, where=path)


def margins(samples, vth):
    """(one-level margin, zero-level margin): the smallest over the ones and over the zeros."""
    ones = [level - vth for keyed, level in samples if keyed]
    zeros = [vth - level for keyed, level in samples if not keyed]
    if not ones or not zeros:
        raise InputError("the samples need both ones and zeros")
    return min(ones), min(zeros)


def sensitivity(powers, worst, target):
    """(power in dBm where the worst margin reaches target, whether it was extrapolated).

    Linear in dB between the two powers around the highest crossing from below,
    so a dip in the margin at a higher power is never skipped.
    """
    points = sorted(zip(powers, worst))
    below = [index for index, (_, margin) in enumerate(points) if margin < target]
    if not below:
        first, second, extrapolated = points[0], points[1], True
    elif below[-1] == len(points) - 1:
        first, second, extrapolated = points[-2], points[-1], True
    else:
        first, second, extrapolated = points[below[-1]], points[below[-1] + 1], False
    slope = (second[1] - first[1]) / (second[0] - first[0])
    if slope <= 0:
        raise InputError(f"the margin does not grow from {first[0]:g} to {second[0]:g} dBm, so there is no crossing")
    return first[0] + (target - first[1]) / slope, extrapolated


def power_name(power):
    text = f"{abs(power):g}".replace(".", "p")
    return ("m" if power < 0 else "p") + text


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        point = read(os.path.join(folder, "sens_op.txt"), parse_operating_point)
        samples = read(os.path.join(folder, "sens_tran.txt"), parse_samples, point["powers"])
    except (OSError, InputError) as error:
        print(f"sens_post: {error}", file=sys.stderr)
        return 1

    vth = point["vth_v"]
    preamp_sigma = point["preamp_noise_v"] / point["preamp_gain"]
    sigma = math.hypot(point["front_noise_v"], preamp_sigma)
    try:
        found = {power: margins(samples[power], vth) for power in point["powers"]}
        worst = [min(found[power]) for power in point["powers"]]
        level, extrapolated = sensitivity(point["powers"], worst, Z_BER * sigma)
    except InputError as error:
        print(f"sens_post: {error}", file=sys.stderr)
        return 1

    if extrapolated:
        ends = sorted(point["powers"])
        print(f"note: the margin does not cross {Z_BER} sigma between {ends[0]:g} and {ends[-1]:g} dBm, "
              f"so the sensitivity is extrapolated from the two nearest powers")
    print(f"sensitivity_dbm = {level:.3f}")
    print(f"sensitivity_extrapolated = {int(extrapolated)}")
    print(f"sigma_mv = {sigma * 1e3:.4f}")
    print(f"sigma_front_mv = {point['front_noise_v'] * 1e3:.4f}")
    print(f"sigma_preamp_mv = {preamp_sigma * 1e3:.4f}")
    print(f"vth_mv = {vth * 1e3:.4f}")
    for power in sorted(point["powers"]):
        one, zero = found[power]
        print(f"margin_one_{power_name(power)}_mv = {one * 1e3:.4f}")
        print(f"margin_zero_{power_name(power)}_mv = {zero * 1e3:.4f}")
    print(f"vg_drop_mv = {point['vg_drop_v'] * 1e3:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
