import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
NET_TOLERANCE = 0.02


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@dataclass
class Netlist:
    name: str
    ports: list
    mos: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    others: list = field(default_factory=list)


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"can't read {path}: {error}") from None

    # continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    netlist, ended = None, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if netlist is not None:
                raise NetlistError(f"{path} holds more than one subcircuit")
            netlist = Netlist(words[1], words[2:])
        elif head == ".ends":
            ended = True
        elif netlist is None or ended:
            raise NetlistError(f"{path}: line outside the subcircuit: {line}")
        elif head.startswith("x") and len(words) >= 6 and words[5] in MOS_MODELS:
            netlist.mos.append(finger(words, path))
        elif head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"{path}: unreadable capacitor: {line}")
            netlist.capacitors.append((words[1], words[2], number(words[3])))
        else:
            netlist.others.append(line)
    if netlist is None or not ended:
        raise NetlistError(f"{path} holds no whole subcircuit")
    if not netlist.mos:
        raise NetlistError(f"{path} holds no transistor")
    return netlist


def finger(words, path):
    params = {}
    for word in words[6:]:
        key, separator, text = word.partition("=")
        if not separator:
            raise NetlistError(f"{path}: unreadable parameter {word!r} on {words[0]}")
        params[key.lower()] = text
    missing = [key for key in ("w", "l", *JUNCTIONS) if key not in params]
    if missing:
        raise NetlistError(f"{path}: {words[0]} has no {', '.join(missing)}")
    if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
        raise NetlistError(f"{path}: {words[0]} is not a single finger")
    drain, gate, source, bulk, model = words[1:6]
    return {"drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            "w": number(params.pop("w")), "l": number(params.pop("l")), "m": 1,
            "junctions": {key: number(params.pop(key)) for key in JUNCTIONS}, "extra": params}


def shorted(device):
    """A dummy with all four terminals on one net, which loads nothing."""
    return len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1


def merge(netlist):
    """Parallel fingers of equal w and l become one device with m, and parallel capacitors one capacitor."""
    groups = defaultdict(list)
    for device in netlist.mos:
        if shorted(device):
            continue
        key = (device["model"], device["gate"], device["bulk"], frozenset((device["drain"], device["source"])),
               device["w"], device["l"], tuple(sorted(device["extra"].items())))
        groups[key].append(device)

    # m copies of one finger rather than one device of ng fingers, because the kit scales some
    # per-finger terms (the fringe capacitance) by 1/ng; junction sums are shared out evenly
    devices = []
    for fingers in groups.values():
        first = fingers[0]
        sums = dict.fromkeys(JUNCTIONS, 0.0)
        for device in fingers:
            flipped = device["drain"] != first["drain"]
            for key in JUNCTIONS:
                sums[SWAPPED[key] if flipped else key] += device["junctions"][key]
        count = len(fingers)
        devices.append(dict(first, m=count, junctions={key: total / count for key, total in sums.items()}))
    devices.sort(key=lambda d: (d["model"], d["drain"], d["gate"], d["source"], d["w"], d["l"]))

    pairs = defaultdict(float)
    for a, b, value in netlist.capacitors:
        if a != b:
            pairs[tuple(sorted((a, b)))] += value
    capacitors = sorted((a, b, value) for (a, b), value in pairs.items())
    return devices, capacitors


def net_loads(capacitors, devices):
    """Capacitance, junction area and junction perimeter on each net, fingers counted one by one."""
    loads = defaultdict(lambda: [0.0, 0.0, 0.0])
    for a, b, value in capacitors:
        if a != b:
            loads[a][0] += value
            loads[b][0] += value
    for device in devices:
        count = device["m"]
        for net, area, perimeter in ((device["drain"], "ad", "pd"), (device["source"], "as", "ps")):
            loads[net][1] += count * device["junctions"][area]
            loads[net][2] += count * device["junctions"][perimeter]
    return loads


def worst_change(netlist, devices, capacitors):
    """Largest relative change of any net's capacitance, junction area or perimeter, and its net."""
    fingers = [device for device in netlist.mos if not shorted(device)]
    before = net_loads(netlist.capacitors, fingers)
    after = net_loads(capacitors, devices)
    worst, where = 0.0, None
    for net in set(before) | set(after):
        for old, new in zip(before.get(net, [0.0] * 3), after.get(net, [0.0] * 3)):
            change = abs(new - old) / old if old else (0.0 if new == 0 else float("inf"))
            if change > worst:
                worst, where = change, net
    return worst, where


def write(path, netlist, devices, capacitors, source):
    lines = [f"* {netlist.name}, Magic's extraction ({source}) with its parallel fingers merged,",
             "* written by measure/merge_fingers.py",
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for index, d in enumerate(devices):
        junctions = " ".join(f"{key}={d['junctions'][key]:.6e}" for key in JUNCTIONS)
        extra = "".join(f" {k}={v}" for k, v in d["extra"].items())
        lines.append(f"Xmerged{index} {d['drain']} {d['gate']} {d['source']} {d['bulk']} {d['model']} "
                     f"w={d['w']:.6e} l={d['l']:.6e} m={d['m']} {junctions}{extra}")
    lines += netlist.others
    lines += [f"Cmerged{index} {a} {b} {value:.6e}" for index, (a, b, value) in enumerate(capacitors)]
    lines.append(f".ends {netlist.name}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m measure.merge_fingers MAGIC_NETLIST MERGED_NETLIST", file=sys.stderr)
        return 2
    try:
        netlist = read(argv[1])
        devices, capacitors = merge(netlist)
        worst, net = worst_change(netlist, devices, capacitors)
        if worst > NET_TOLERANCE:
            raise NetlistError(f"net {net} changes its load by {100 * worst:.2f} %, over {100 * NET_TOLERANCE:.0f} %")
        write(argv[2], netlist, devices, capacitors, Path(argv[1]).name)
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    print(f"{len(netlist.mos)} fingers into {len(devices)} devices, {len(netlist.capacitors)} capacitors into "
          f"{len(capacitors)}, largest change of a net's load {100 * worst:.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
