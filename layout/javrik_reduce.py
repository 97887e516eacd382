"""Reduce Magic's extracted netlist of a drawn block for the whole-circuit benches.

Parallel MOS fingers on the same nets become one device with the summed
width, junctions and finger count, dummies with every terminal on one rail
are dropped, and rhigh segments joined in series by
metal become one device with the summed length. The capacitance of a merged
segment joint goes to the nearer end of its resistor, and capacitors that end
on one net are dropped. Magic gives every finger and segment its own device
and every joint its own coupling capacitors, and those tiny capacitors slowed
ngspice's matrix solution about fifteen times.
"""

import argparse
import re
import sys
from collections import defaultdict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rhigh",)
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
FLOATING_FLOOR = 0.1e-15
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def number(amount, unit=""):
    return f"{amount:.6g}{unit}"


class Device:
    def __init__(self, name, nets, model, parameters):
        self.name, self.nets, self.model, self.parameters = name, nets, model, parameters

    def line(self):
        words = [self.name, *self.nets, self.model]
        words += [f"{key}={text}" for key, text in self.parameters.items()]
        return " ".join(words)


def parse(lines):
    """(header lines, subckt line, devices, capacitors, other lines)."""
    header, devices, capacitors, other = [], [], [], []
    subckt = None
    for raw in lines:
        line = raw.strip()
        if not line or line.startswith("*"):
            header.append(line)
            continue
        words = line.split()
        kind = words[0][0].upper()
        if words[0].lower() == ".subckt":
            if subckt:
                raise NetlistError("more than one subckt")
            subckt = words
        elif words[0].lower() == ".ends":
            if not subckt:
                raise NetlistError(".ends before .subckt")
            return header, subckt, devices, capacitors, other
        elif kind == "X":
            fixed = [word for word in words if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            devices.append(Device(fixed[0], fixed[1:-1], fixed[-1], parameters))
        elif kind == "C":
            if len(words) != 4:
                raise NetlistError(f"unread capacitor '{line}'")
            capacitors.append((words[1], words[2], value(words[3])))
        elif kind == "R" and len(words) == 4:
            other.append(words)
        else:
            raise NetlistError(f"unread line '{line}'")
    raise NetlistError("no .ends")


def merge_fingers(devices):
    """One MOS device for each set of fingers on the same nets, size and model."""
    groups, kept = {}, []
    for device in devices:
        if device.model not in MOS_MODELS:
            kept.append(device)
            continue
        if len(set(device.nets)) == 1:
            # a dummy with every terminal on one rail carries no current
            continue
        drain, gate, source, bulk = device.nets
        key = (device.model, tuple(sorted((drain, source))), gate, bulk, device.parameters.get("l"))
        if key not in groups:
            groups[key] = Device(device.name, list(device.nets), device.model, dict(device.parameters))
            groups[key].parameters.setdefault("ng", "1")
            kept.append(groups[key])
            continue
        merged, added = groups[key].parameters, dict(device.parameters)
        if device.nets[0] != groups[key].nets[0]:
            # drain and source swapped, so are their junctions
            for first, second in (("ad", "as"), ("pd", "ps")):
                added[first], added[second] = device.parameters.get(second, "0"), device.parameters.get(first, "0")
        for name in SUMMED:
            default = "1" if name == "ng" else "0"
            merged[name] = number(value(merged.get(name, default)) + value(added.get(name, default)))
    for device in kept:
        if device.model in MOS_MODELS:
            device.parameters["ng"] = str(round(value(device.parameters["ng"])))
            device.parameters["w"] = number(value(device.parameters["w"]) * 1e6, "u")
            for name in ("ad", "as"):
                device.parameters[name] = number(value(device.parameters[name]) * 1e12, "p")
            for name in ("pd", "ps"):
                device.parameters[name] = number(value(device.parameters[name]) * 1e6, "u")
    return kept


def merge_segments(devices, ports):
    """(devices, {joint: (end it moves to)}) with rhigh chains joined into one device each."""
    ends = defaultdict(list)
    others = set()
    for index, device in enumerate(devices):
        if device.model in RESISTOR_MODELS:
            ends[device.nets[0]].append(index)
            ends[device.nets[1]].append(index)
            others.add(device.nets[2])
        else:
            others.update(device.nets)

    def joint(net):
        if net in ports or net in others or len(ends[net]) != 2:
            return False
        first, second = (devices[index] for index in ends[net])
        return first.parameters.get("w") == second.parameters.get("w") and first.nets[2] == second.nets[2]

    used, kept, moved = set(), [], {}
    for index, device in enumerate(devices):
        if device.model not in RESISTOR_MODELS:
            kept.append(device)
            continue
        if index in used or joint(device.nets[0]) and joint(device.nets[1]):
            continue
        # walk from an end that is no joint
        start = device.nets[1] if joint(device.nets[0]) else device.nets[0]
        chain, joints, net, current = [], [], start, index
        while True:
            used.add(current)
            segment = devices[current]
            chain.append(segment)
            net = segment.nets[1] if segment.nets[0] == net else segment.nets[0]
            if not joint(net):
                break
            joints.append((net, sum(value(part.parameters["l"]) for part in chain)))
            current = next(other for other in ends[net] if other != current)
        length = sum(value(part.parameters["l"]) for part in chain)
        if net == start:
            raise NetlistError(f"rhigh segments from {start} close a loop")
        for name, position in joints:
            moved[name] = start if position < length / 2 else net
        parameters = dict(chain[0].parameters)
        parameters["l"] = number(length * 1e6, "u")
        kept.append(Device(chain[0].name, [start, net, chain[0].nets[2]], chain[0].model, parameters))
    if len(used) != sum(device.model in RESISTOR_MODELS for device in devices):
        raise NetlistError("an rhigh segment belongs to a closed loop")
    return kept, moved


def fold_capacitors(capacitors, moved):
    """Capacitors moved off merged joints, parallel ones summed, those on one net dropped."""
    folded = defaultdict(float)
    for first, second, amount in capacitors:
        first, second = moved.get(first, first), moved.get(second, second)
        if first != second:
            folded[tuple(sorted((first, second)))] += amount
    return folded


def reduce(lines):
    header, subckt, devices, capacitors, other = parse(lines)
    ports = set(subckt[2:])
    devices = merge_fingers(devices)
    devices, moved = merge_segments(devices, ports)
    connected = {net for device in devices for net in device.nets} | ports | {"0"}

    # floating metal keeps its substrate capacitance, not its aF to its neighbours
    kept = [(first, second, amount) for first, second, amount in capacitors
            if amount >= FLOATING_FLOOR
            or moved.get(first, first) in connected and moved.get(second, second) in connected]
    folded = fold_capacitors(kept, moved)
    used = connected | {net for pair in folded for net in pair}
    text = [line for line in header if line]
    text.append("* reduced by layout/javrik_reduce.py: fingers and series rhigh segments merged")
    text.append(" ".join(subckt))
    text += [device.line() for device in devices]
    text += [f"Cr{index} {first} {second} {amount:.6g}" for index, ((first, second), amount)
             in enumerate(sorted(folded.items()))]
    text += [" ".join(words) for words in other if words[1] in used and words[2] in used]
    text.append(f".ends {subckt[1]}")
    return "\n".join(text) + "\n", sum(amount for *_, amount in capacitors), sum(folded.values())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args()
    try:
        with open(arguments.source) as lines:
            text, before, after = reduce(lines)
    except (OSError, NetlistError) as error:
        print(f"javrik_reduce: {arguments.source}: {error}", file=sys.stderr)
        return 1
    with open(arguments.target, "w") as handle:
        handle.write(text)
    print(f"javrik_reduce: {arguments.target}: {after * 1e15:.1f} fF of Magic's {before * 1e15:.1f} fF kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
