import math
import sys
from pathlib import Path

CELL = "integrator"
LEVELS = ("-0.32", "0", "0.32")
LEVEL_TOLERANCE = 0.005
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# folded-cascode devices by channel type, channel nets and gate, nets as named inside the integrator
# a gate of None takes every gate that no other entry on the same channel names
DEVICES = (
    ("xm3", "pmos", ("vdd", "xota_foldn"), None),
    ("xm4", "pmos", ("vdd", "xota_foldp"), None),
    ("xm5", "pmos", ("xota_foldn", "otan"), None),
    ("xm6", "pmos", ("xota_foldp", "otap"), None),
    ("xm7", "nmos", ("otan", "xota_sinkn"), None),
    ("xm8", "nmos", ("otap", "xota_sinkp"), None),
    ("xm9", "nmos", ("xota_sinkn", "vss"), None),
    ("xm10", "nmos", ("xota_sinkp", "vss"), None),
    ("xm9c", "nmos", ("xota_sinkn", "vss"), "xota_cmy"),
    ("xm10c", "nmos", ("xota_sinkp", "vss"), "xota_cmy"),
)


class HeadroomError(Exception):
    pass


def logical_lines(text):
    """Lines of a SPICE file in lower case, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise HeadroomError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance(words):
    """Nodes and subcircuit of an x line."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise HeadroomError(f"unreadable instance: {' '.join(words)}")
    return names[:-1], names[-1]


def read_subcircuits(path):
    subcircuits, current = {}, None
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0] == ".subckt":
            current = {"ports": words[2:], "instances": []}
            subcircuits[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current["instances"].append((words[0], *instance(words)))
    return subcircuits


def dut_name(path):
    """Name of the deck's instance of the integrator."""
    found = []
    deck = Path(path).read_text().partition("\n")[2]
    for line in logical_lines(deck):
        if line.startswith(".control"):
            break
        words = line.split()
        if words[0].startswith("x") and instance(words)[1] == CELL:
            found.append(words[0])
    if len(found) != 1:
        raise HeadroomError(f"{path}: {len(found)} instances of {CELL}, not one")
    return found[0]


def flatten(subcircuits, name, nets=None, prefix=""):
    """Transistors under a subcircuit, with instance paths and nets named as Magic flattens them."""
    if name not in subcircuits:
        raise HeadroomError(f"no subcircuit {name}")
    cell = subcircuits[name]
    if nets is None:
        nets = {port: port for port in cell["ports"]}

    def net(local):
        return nets.get(local, local if local == "0" else prefix.replace(".", "_") + local)

    devices = []
    for element, nodes, model in cell["instances"]:
        path = prefix + element
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise HeadroomError(f"{path} has {len(nodes)} nodes")
            drain, gate, source, bulk = (net(node) for node in nodes)
            devices.append({"path": path, "model": model, "kind": model[-4:],
                            "drain": drain, "gate": gate, "source": source, "bulk": bulk})
        elif model in subcircuits:
            ports = subcircuits[model]["ports"]
            if len(nodes) != len(ports):
                raise HeadroomError(f"{path} has {len(nodes)} nodes for the {len(ports)} ports of {model}")
            inner = {port: net(node) for port, node in zip(ports, nodes)}
            devices += flatten(subcircuits, model, inner, path + ".")
    return devices


def classify(devices):
    """Fingers of each folded-cascode device, every group required."""
    named = {(kind, frozenset(channel), gate) for _, kind, channel, gate in DEVICES if gate}
    groups = {}
    for name, kind, channel, gate in DEVICES:
        fingers = []
        for device in devices:
            pair = frozenset((device["drain"], device["source"]))
            if device["kind"] != kind or pair != frozenset(channel) or device["gate"] in pair:
                continue
            if gate == device["gate"] or (gate is None and (kind, pair, device["gate"]) not in named):
                fingers.append(device)
        if not fingers:
            raise HeadroomError(f"no {kind} from {channel[0]} to {channel[1]} for {name}")
        groups[name] = fingers
    return groups


def read_operating_point(path):
    """Output level and the parameters by device that ngspice's show command printed, values still as text."""
    lines = Path(path).read_text().splitlines()
    name, separator, text = lines[0].partition("=") if lines else ("", "", "")
    if name.strip() != "output_diff_v" or not separator:
        raise HeadroomError(f"{path}: no output level on the first line")
    try:
        level = float(text)
    except ValueError:
        raise HeadroomError(f"{path}: unreadable output level {text.strip()!r}") from None

    values, names = {}, None
    for line in lines[1:]:
        words = line.split()
        if not words or ":" in words[0]:
            names = None
        elif words[0] == "device":
            names = words[1:]
            for name in names:
                values.setdefault(name, {})
        elif words[0] == "model" or names is None:
            continue
        elif len(words) != len(names) + 1:
            raise HeadroomError(f"{path}: {len(words) - 1} values for {len(names)} devices: {line.strip()}")
        else:
            for name, text in zip(names, words[1:]):
                values[name][words[0]] = text
    if not values:
        raise HeadroomError(f"{path}: no device")
    return level, values


def lookup(shown, dut, device, every_name):
    """Parameters of one finger, whose name ngspice's show may have cut short."""
    full = f"n.{dut}.{device['path']}.n{device['model']}"
    matches = [name for name in shown if full.startswith(name)]
    if len(matches) != 1:
        raise HeadroomError(f"{full}: {len(matches)} entries in the operating point")
    others = [name for name in every_name if name != full and name.startswith(matches[0])]
    if others:
        raise HeadroomError(f"{matches[0]} could be {full} or {others[0]}")
    return shown[matches[0]]


def value(parameters, key, where):
    try:
        number = float(parameters[key])
    except (KeyError, ValueError):
        raise HeadroomError(f"{where}: no {key} in the operating point") from None
    if not math.isfinite(number):
        raise HeadroomError(f"{where}: {key} is {parameters[key]}")
    return number


def margins(groups, shown, dut, every_name):
    """Smallest |vds| - vdss of each device over its fingers, in volts, with the finger that sets it."""
    result = {}
    for name, fingers in groups.items():
        worst = None
        for device in fingers:
            parameters = lookup(shown, dut, device, every_name)
            vds = value(parameters, "vds", device["path"])
            vdss = value(parameters, "vdss", device["path"])
            margin = abs(vds) - abs(vdss)
            if worst is None or margin < worst[0]:
                worst = (margin, device["path"], vds, vdss)
        result[name] = worst
    return result


def measure(folder):
    folder = Path(folder)
    dut = dut_name(folder / "run.sp")
    devices = flatten(read_subcircuits(folder / "cells.spice"), CELL)
    groups = classify(devices)
    every_name = [f"n.{dut}.{device['path']}.n{device['model']}" for device in devices]
    levels = {}
    for level in LEVELS:
        reached, shown = read_operating_point(folder / f"headroom_op_{level}.txt")
        if abs(reached - float(level)) > LEVEL_TOLERANCE:
            raise HeadroomError(f"the outputs sit at {reached:.4f} V, not {level} V")
        levels[level] = margins(groups, shown, dut, every_name)
    return groups, levels


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.headroom RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        groups, levels = measure(argv[1])
    except (HeadroomError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    print("fingers: " + ", ".join(f"{name} {len(fingers)}" for name, fingers in groups.items()))
    for level, found in levels.items():
        name, (margin, path, vds, vdss) = min(found.items(), key=lambda item: item[1][0])
        print(f"headroom_mv = {1e3 * margin:.4g}")
        print(f"worst at {level} V: {name} (finger {path}), vds {abs(vds):.4f} V over a saturation voltage of "
              f"{abs(vdss):.4f} V")
        print(f"margins at {level} V in mV: " + ", ".join(f"{key} {1e3 * item[0]:.1f}" for key, item in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
