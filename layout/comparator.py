import atexit
import os
import shutil
import sys
import tempfile

# the kit's pcell library writes one module into the temporary directory and deletes it on import,
# so each run takes a directory of its own to keep side-by-side builds apart
tempfile.tempdir = tempfile.mkdtemp(prefix="layout-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")

GATPOLY = layout.layer(5, 0)
METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
METAL3 = layout.layer(30, 0)
METAL4 = layout.layer(50, 0)
NWELL = layout.layer(31, 0)
PSD = layout.layer(14, 0)
METAL3_TEXT = layout.layer(30, 25)

GAP = 0.6
PITCH = 0.55
WIRE = 0.2
TRACK = 0.3


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


cache = {}


def place(name, x, y, rotate=False, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cache[key].cell_index(), db.DCplxTrans(1, 90 if rotate else 0, False, x, y)))


def via(bottom, upper, x, y, rows=1):
    # single vias are turned so that their long pad follows the vertical stub
    place("via_stack", x, y, rotate=rows == 1, b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=rows)


# device table, P side and axis
# name: type, w, l, fingers, strip nets from the left, gate net
devices = {
    "XMt1": ("nmos", 2, 0.13, 1, ["tail1", "VSS"], "CLK"),
    "XMt2": ("pmos", 4, 0.13, 2, ["VDD", "tail2", "VDD"], "clkb"),
    "XMinp": ("nmos", 4, 0.5, 1, ["fp", "tail1"], "INP"),
    "XMpp": ("pmos", 0.3, 1, 1, ["VDD", "fp"], "CLK"),
    "XMsp": ("nmos", 2, 0.5, 1, ["outp", "VSS"], "fp"),
    "XMlnp": ("nmos", 1, 0.13, 1, ["VSS", "outp"], "outn"),
    "XMlpp": ("pmos", 2, 0.26, 1, ["outp", "tail2"], "outn"),
    "XMsin": ("nmos", 0.5, 0.13, 1, ["setb", "VSS"], "outp"),
    "XMsip": ("pmos", 1, 0.13, 1, ["setb", "VDD"], "outp"),
    "XMqn1": ("nmos", 1, 0.13, 1, ["Q", "qx"], "setb"),
    "XMqp1": ("pmos", 1, 0.13, 1, ["Q", "VDD"], "setb"),
    "XMqn2": ("nmos", 1, 0.13, 1, ["VSS", "qx"], "QB"),
    "XMqp2": ("pmos", 1, 0.13, 1, ["VDD", "Q"], "QB"),
    "XMcki": ("nmos", 1, 0.13, 1, ["VSS", "clkb"], "CLK"),
    "XMckp": ("pmos", 2, 0.13, 1, ["VDD", "clkb"], "CLK"),
}
mirrored = {"XMinp": "XMinn", "XMpp": "XMpn", "XMsp": "XMsn", "XMlnp": "XMlnn", "XMlpp": "XMlpn",
            "XMsin": "XMrin", "XMsip": "XMrip", "XMqn1": "XMbn1", "XMqp1": "XMbp1",
            "XMqn2": "XMbn2", "XMqp2": "XMbp2"}
other_side = {"INP": "INN", "fp": "fn", "outp": "outn", "setb": "resetb", "Q": "QB", "qx": "qbx"}
other_side.update({value: key for key, value in other_side.items()})


def width(name):
    kind, w, l, fingers, strips, gate = devices[name]
    return 0.3 + fingers * (l + 0.38)


# columns from the axis outwards
origin = {"XMt1": -width("XMt1") / 2, "XMt2": -width("XMt2") / 2}
origin["XMinp"] = origin["XMt1"] - GAP - width("XMinp")
ring_inner = origin["XMinp"] - GAP
ring_outer = ring_inner - 0.78
origin["XMpp"] = origin["XMt2"] - GAP - width("XMpp")
origin["XMsp"] = ring_outer - GAP - width("XMsp")
origin["XMlnp"] = origin["XMsp"] - GAP - width("XMlnp")
origin["XMsin"] = origin["XMlnp"] - GAP - width("XMsin")
origin["XMqn1"] = origin["XMsin"] - GAP - width("XMqn1")
origin["XMqn2"] = origin["XMqn1"] - GAP - width("XMqn2")
origin["XMcki"] = origin["XMqn2"] - GAP - width("XMcki")
for nmos, pmos in [("XMlnp", "XMlpp"), ("XMsin", "XMsip"), ("XMqn1", "XMqp1"), ("XMqn2", "XMqp2"), ("XMcki", "XMckp")]:
    # same gate centre as the nmos below
    origin[pmos] = origin[nmos] + (devices[nmos][2] - devices[pmos][2]) / 2

for left, right in mirrored.items():
    kind, w, l, fingers, strips, gate = devices[left]
    devices[right] = (kind, w, l, fingers, [other_side.get(net, net) for net in reversed(strips)], other_side.get(gate, gate))
    origin[right] = -origin[left] - width(left)

# rows and channels
nmos_top = 0.0
pmos_bottom = 6.8
# a pmos gate stub meets its track above any nmos gate stub of another net at the same x.
# outp and outn each lie between short mirror-symmetric tracks, so the latch nodes load equally.
levels = {"ring": -5.0, "bottom": -2.6, "middle": 1.3, "top": 9.4}
step = {"ring": -PITCH, "bottom": -PITCH, "middle": PITCH, "top": PITCH}
tracks = {
    "ring": {"fp": 0, "tail1": 0, "fn": 0},
    "bottom": {"outp": 0, "outn": 0, "setb": 1, "resetb": 1, "Q": 2, "QB": 2, "clkb": 3, "qx": 3, "qbx": 3},
    "middle": {"INP": 0, "INN": 0, "outp": 1, "fp": 2, "fn": 2, "outn": 3, "setb": 4, "resetb": 4,
               "Q": 5, "CLK": 6, "QB": 7, "clkb": 8},
    "top": {"tail2": 0, "fp": 1, "fn": 1, "outp": 2, "outn": 2, "clkb": 3, "setb": 3, "resetb": 3,
            "Q": 4, "QB": 4},
}
vss_rail = -6.2
vdd_rail = 12.5
jumpers = {"fp": -3.0, "outp": -5.6, "setb": -8.8, "Q": -10.0, "clkb": -12.9}
jumpers.update({other_side[net]: -x for net, x in jumpers.items() if net in other_side})
rails = {"VSS": vss_rail, "VDD": vdd_rail}
reached = {}


def track_y(channel, net):
    if net in rails:
        return rails[net]
    return levels[channel] + step[channel] * tracks[channel][net]


def stub(channel, net, x, y):
    end = track_y(channel, net)
    box(METAL2, x - WIRE / 2, y, x + WIRE / 2, end)
    via("Metal2", "Metal3", x, end)
    reached.setdefault((channel, net), []).append(x)


# transistors
for name, (kind, w, l, fingers, strips, gate) in devices.items():
    x0 = origin[name]
    y0 = nmos_top - w / fingers if kind == "nmos" else pmos_bottom
    finger = w / fingers
    place(kind, x0, y0, w=f"{w}u", l=f"{l}u", ng=str(fingers))

    away = -1 if kind == "nmos" else 1
    channel = "bottom" if kind == "nmos" else "top"
    edge = y0 if kind == "nmos" else y0 + finger
    for index, net in enumerate(strips):
        x = x0 + 0.15 + index * (l + 0.38)
        pad = edge - away * 0.35 if finger >= 0.7 else edge - away * (finger - 0.35)
        via("Metal1", "Metal2", x, pad, rows=2)
        stub("ring" if kind == "nmos" and net in tracks["ring"] else channel, net, x, pad)

    inner = y0 + finger if kind == "nmos" else y0
    contact = inner - away * 0.55
    for index in range(fingers):
        x = x0 + 0.34 + l / 2 + index * (l + 0.38)
        box(GATPOLY, x - l / 2, inner, x + l / 2, contact)
        via("GatPoly", "Metal2", x, contact)
        # the contact's own metal1 is below the minimum area (M1.d), so it is lengthened
        box(METAL1, x - 0.105, contact - 0.25, x + 0.105, contact + 0.25)
        stub("middle", gate, x, contact)

# guard ring around the input pair
ring_top = nmos_top + 1.0
ring_bottom = nmos_top - devices["XMinp"][1] - GAP
for x in (ring_outer, -ring_inner):
    place("ptap1", x, ring_bottom - 0.78, w="0.78u", l=f"{ring_top - ring_bottom + 1.56:.3f}u")
for y in (ring_bottom - 0.78, ring_top):
    place("ptap1", ring_inner, y, w=f"{-2 * ring_inner:.3f}u", l="0.78u")
# the ptap1 metal stops short of the corners, so a metal1 loop joins the four sides
for x in (ring_outer + 0.19, -ring_inner + 0.19):
    box(METAL1, x, ring_bottom - 0.59, x + 0.4, ring_top + 0.59)
for y in (ring_bottom - 0.59, ring_top + 0.19):
    box(METAL1, ring_outer + 0.19, y, -ring_outer - 0.19, y + 0.4)
for x in (ring_outer + 0.39, -ring_outer - 0.39):
    via("Metal1", "Metal2", x, ring_bottom - 0.39, rows=2)
    stub("bottom", "VSS", x, ring_bottom - 0.39)

# jumpers between channels
for net, x in jumpers.items():
    levels_used = [track_y(channel, net) for channel in tracks if net in tracks[channel]]
    for y in levels_used:
        via("Metal3", "Metal4", x, y)
    for channel in tracks:
        if net in tracks[channel]:
            reached.setdefault((channel, net), []).append(x)
    box(METAL4, x - WIRE / 2, min(levels_used), x + WIRE / 2, max(levels_used))

# tracks are wider than the via pads, so that pads close together leave no notch
for (channel, net), xs in reached.items():
    if net in rails:
        continue
    y = track_y(channel, net)
    middle = (min(xs) + max(xs)) / 2
    half = max((max(xs) - min(xs)) / 2 + 0.25, 0.5)
    box(METAL3, middle - half, y - TRACK / 2, middle + half, y + TRACK / 2)

# substrate and well ties under the rails
left = origin["XMcki"] - 1.0
right = -left
span = f"{right - left:.3f}u"
place("ptap1", left, vss_rail - 0.39, w=span, l="0.78u")
place("ntap1", left, vdd_rail - 0.5, w=span, l="1u")
box(NWELL, left - 0.3, pmos_bottom - 0.6, right + 0.3, vdd_rail + 0.8)
for channel, net in (("bottom", "VSS"), ("top", "VDD")):
    rail = rails[net]
    box(METAL3, left, rail - 0.4, right, rail + 0.4)
    x = left + 0.5
    while x < right - 0.3:
        # clear of the stub vias (V2.b)
        if all(abs(x - other) > 0.8 for other in reached[(channel, net)]):
            via("Metal1", "Metal3", x, rail)
            box(METAL2, x - 0.2, rail - 0.3, x + 0.2, rail + 0.3)
        x += 1.0

# one pSD over the pmos row, because neighbouring implants sit closer than pSD.b allows
pmos = [name for name in devices if devices[name][0] == "pmos"]
tallest = max(devices[name][1] / devices[name][3] for name in pmos)
box(PSD, min(origin[name] for name in pmos) - 0.18, pmos_bottom - 0.3,
    max(origin[name] + width(name) for name in pmos) + 0.18, pmos_bottom + tallest + 0.3)

# ports
ports = {
    "INP": (origin["XMinp"] + 0.59, track_y("middle", "INP")),
    "INN": (origin["XMinn"] + 0.59, track_y("middle", "INN")),
    "CLK": (0.0, track_y("middle", "CLK")),
    "Q": (jumpers["Q"], track_y("middle", "Q")),
    "QB": (jumpers["QB"], track_y("middle", "QB")),
    "VDD": (0.0, vdd_rail),
    "VSS": (0.0, vss_rail),
}
for name, (x, y) in ports.items():
    top.shapes(METAL3_TEXT).insert(db.DText(name, db.DTrans(x, y)))

bounds = top.dbbox()
top.transform(db.DTrans(-bounds.left, -bounds.bottom))
layout.write(sys.argv[1])
