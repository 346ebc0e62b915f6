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
top = layout.create_cell("feedback_dac")

GATPOLY = layout.layer(5, 0)
METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
METAL3 = layout.layer(30, 0)
METAL4 = layout.layer(50, 0)
NWELL = layout.layer(31, 0)
PSD = layout.layer(14, 0)
TEXT = {"Metal2": layout.layer(10, 25), "Metal3": layout.layer(30, 25), "Metal4": layout.layer(50, 25)}

GAP = 0.6
PITCH = 0.55
WIRE = 0.2
TRACK = 0.3
BAR = 1.4
RISER = 0.38
OUTPUT_BAR = 2.0
OUTPUT_RISER = 0.7
VIA_PITCH = 0.41


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


cache = {}
placed = set()


def place(name, x, y, rotate=False, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cache[key].cell_index(), db.DCplxTrans(1, 90 if rotate else 0, False, x, y)))


def via(bottom, upper, x, y, rows=1, columns=1):
    key = (bottom, upper, round(x, 3), round(y, 3))
    if key in placed:
        return
    placed.add(key)
    # single vias are turned so that their long pad follows the vertical wire
    place("via_stack", x, y, rotate=rows * columns == 1, b_layer=bottom, t_layer=upper, vn_columns=columns,
          vn_rows=rows)


# device table, dacp side and centre
# name: type, w, l, fingers, strip nets from the left, gate net of each finger
# the nor and the drivers are pairs that share a strip, each drawn as one two-finger pcell
devices = {
    "xp_refp_p": ("pmos", 28, 0.13, 4, ["VREFP", "DACP", "VREFP", "DACP", "VREFP"], ["one"] * 4),
    "xp_refn_n": ("nmos", 18, 0.13, 4, ["VREFN", "DACP", "VREFN", "DACP", "VREFN"], ["one"] * 4),
    "xp_refn_p": ("pmos", 2, 0.13, 1, ["DACP", "VREFN"], ["zero"]),
    "xp_refp_n": ("nmos", 2, 0.13, 1, ["DACP", "VREFP"], ["zero"]),
    "xnor_p": ("pmos", 4, 0.13, 2, ["VDD", "mid", "onen"], ["BIT", "FORCE"]),
    "xnor_n": ("nmos", 1, 0.13, 2, ["VSS", "onen", "VSS"], ["BIT", "FORCE"]),
    "xdriver_p": ("pmos", 12, 0.13, 2, ["one", "VDD", "zero"], ["onen", "one"]),
    "xdriver_n": ("nmos", 6, 0.13, 2, ["one", "VSS", "zero"], ["onen", "one"]),
}

# dacn side, the mirror image with one and zero exchanged
other_side = {"DACP": "DACN", "DACN": "DACP", "one": "zero", "zero": "one"}
mirrored = {name: "xn" + name[2:] for name in devices if name.startswith("xp_")}


def width(name):
    kind, w, l, fingers, strips, gates = devices[name]
    return 0.3 + fingers * (l + 0.38)


# columns from the axis outwards, each a pmos above an nmos with the same gate nets
origin = {"xnor_p": -GAP / 2 - width("xnor_p"), "xdriver_p": GAP / 2}
origin["xp_refn_p"] = origin["xnor_p"] - GAP - width("xp_refn_p")
origin["xp_refp_p"] = origin["xp_refn_p"] - GAP - width("xp_refp_p")
for pmos, nmos in (("xnor_p", "xnor_n"), ("xdriver_p", "xdriver_n"), ("xp_refn_p", "xp_refp_n"),
                   ("xp_refp_p", "xp_refn_n")):
    origin[nmos] = origin[pmos]

for left, right in mirrored.items():
    kind, w, l, fingers, strips, gates = devices[left]
    devices[right] = (kind, w, l, fingers, [other_side.get(net, net) for net in reversed(strips)],
                      [other_side.get(net, net) for net in reversed(gates)])
    origin[right] = -origin[left] - width(left)

# the small switches reach the far reference bar through jumpers at both edges
jumpers = [("VREFP", origin["xp_refp_p"] - GAP), ("VREFN", origin["xp_refp_p"] - GAP - PITCH)]
jumpers += [(net, -x) for net, x in jumpers]

# rows and channels
nmos_top = 0.0
pmos_bottom = 4.6
tallest_nmos = max(w / fingers for kind, w, l, fingers, strips, gates in devices.values() if kind == "nmos")
tallest_pmos = max(w / fingers for kind, w, l, fingers, strips, gates in devices.values() if kind == "pmos")
bottom_bar = nmos_top - tallest_nmos - 0.4 - BAR / 2
top_bar = pmos_bottom + tallest_pmos + 0.4 + BAR / 2
track = BAR / 2 + 0.4 + TRACK / 2
rail = track + TRACK / 2 + 1.1
outer = {
    "nmos": {"VREFN": bottom_bar, "VREFP": bottom_bar - track, "VSS": bottom_bar - rail},
    "pmos": {"VREFP": top_bar, "VREFN": top_bar + track, "VDD": top_bar + rail},
}
bars = {("nmos", "VREFN"), ("pmos", "VREFP")}
rails = {"VSS": outer["nmos"]["VSS"], "VDD": outer["pmos"]["VDD"]}
gate_tracks = {"one": 1.3, "zero": 1.85, "onen": 2.4, "BIT": 2.95, "FORCE": 3.5}
output_bar = 2.4

outer_reach = {}
gate_reach = {}
risers = {}
gate_lines = {}

# transistors
for name, (kind, w, l, fingers, strips, gates) in devices.items():
    x0 = origin[name]
    finger = w / fingers
    y0 = nmos_top - finger if kind == "nmos" else pmos_bottom
    place(kind, x0, y0, w=f"{w}u", l=f"{l}u", ng=str(fingers))

    # strips: vias all along, then a strap to the outer channel or a riser across the gate channel
    rows = max(1, int((finger + 0.02) / VIA_PITCH))
    centre = y0 + finger / 2
    for index, net in enumerate(strips):
        x = x0 + 0.15 + index * (l + 0.38)
        if net in outer[kind]:
            via("Metal1", "Metal2", x, centre, rows=rows)
            end = outer[kind][net]
            box(METAL2, x - WIRE / 2, centre, x + WIRE / 2, end)
            via("Metal2", "Metal3", x, end, rows=3 if (kind, net) in bars else 1)
            outer_reach.setdefault((kind, net), []).append(x)
        elif net in other_side or net == "onen":
            via("Metal1", "Metal3", x, centre, rows=rows)
            if rows == 1:
                # a single via's metal2 pad is below the minimum area (M2.d), so it is lengthened
                box(METAL2, x - WIRE / 2, centre - 0.36, x + WIRE / 2, centre + 0.36)
            risers.setdefault((net, round(x, 3)), []).extend([y0, y0 + finger])

    # gates: a contact beyond each finger, and one metal1 line joining the pmos and nmos contacts
    inner = y0 + finger if kind == "nmos" else y0
    away = -1 if kind == "nmos" else 1
    contact = inner - away * 0.55
    for index, gate in enumerate(gates):
        x = x0 + 0.34 + l / 2 + index * (l + 0.38)
        box(GATPOLY, x - l / 2, inner, x + l / 2, contact)
        via("GatPoly", "Metal1", x, contact)
        gate_lines.setdefault((gate, round(x, 3)), []).append(contact)

for (net, x), ys in gate_lines.items():
    box(METAL1, x - WIRE / 2, min(ys) - 0.1, x + WIRE / 2, max(ys) + 0.1)
    via("Metal1", "Metal2", x, gate_tracks[net])
    gate_reach.setdefault(net, []).append(x)

# risers: the outputs straight from nmos to pmos strip, the driver and nor outputs to their gate track
for (net, x), ys in risers.items():
    if net in gate_tracks:
        ys.append(gate_tracks[net])
        via("Metal2", "Metal3", x, gate_tracks[net])
        gate_reach[net].append(x)
        box(METAL3, x - RISER / 2, min(ys), x + RISER / 2, max(ys))
    else:
        via("Metal3", "Metal4", x, output_bar, rows=4, columns=2)
        box(METAL3, x - OUTPUT_RISER / 2, min(ys), x + OUTPUT_RISER / 2, max(ys))

# the two nor outputs meet in one piece, since their risers are closer than the metal3 space
for net in gate_tracks:
    xs = [x for (other, x) in risers if other == net]
    if len(xs) > 1:
        y = gate_tracks[net]
        box(METAL3, min(xs) - RISER / 2, y - RISER / 2, max(xs) + RISER / 2, y + RISER / 2)

# dacp and dacn join their risers on a metal4 bar in the gate channel
outputs = {}
for (net, x) in risers:
    if net not in gate_tracks:
        outputs.setdefault(net, []).append(x)
for net, xs in outputs.items():
    box(METAL4, min(xs) - 0.4, output_bar - OUTPUT_BAR / 2, max(xs) + 0.4, output_bar + OUTPUT_BAR / 2)

# one and zero run the full width, so that both see the same wire
span = [min(x for net, x in jumpers), max(x for net, x in jumpers)]
for net in ("one", "zero"):
    gate_reach[net] += span
for net, xs in gate_reach.items():
    middle = (min(xs) + max(xs)) / 2
    half = max((max(xs) - min(xs)) / 2 + 0.25, 0.5)
    box(METAL2, middle - half, gate_tracks[net] - TRACK / 2, middle + half, gate_tracks[net] + TRACK / 2)

# reference jumpers between the channels
for net, x in jumpers:
    ends = [outer["nmos"][net], outer["pmos"][net]]
    for kind in ("nmos", "pmos"):
        via("Metal3", "Metal4", x, outer[kind][net], rows=3 if (kind, net) in bars else 1)
        outer_reach[(kind, net)].append(x)
    box(METAL4, x - WIRE / 2, min(ends), x + WIRE / 2, max(ends))

# reference bars and tracks
for (kind, net), xs in outer_reach.items():
    if net in rails:
        continue
    y = outer[kind][net]
    height = BAR if (kind, net) in bars else TRACK
    box(METAL3, min(xs) - 0.25, y - height / 2, max(xs) + 0.25, y + height / 2)

# substrate and well ties under the rails
right = max(x for net, x in jumpers) + GAP
left = -right
tie = f"{right - left:.3f}u"
place("ptap1", left, rails["VSS"] - 0.39, w=tie, l="0.78u")
place("ntap1", left, rails["VDD"] - 0.5, w=tie, l="1u")
box(NWELL, left - 0.3, pmos_bottom - 0.6, right + 0.3, rails["VDD"] + 0.8)
for kind, net in (("nmos", "VSS"), ("pmos", "VDD")):
    rail = rails[net]
    box(METAL3, left, rail - 0.4, right, rail + 0.4)
    x = left + 0.5
    while x < right - 0.3:
        # clear of the strap vias (V2.b)
        if all(abs(x - other) > 0.8 for other in outer_reach[(kind, net)]):
            via("Metal1", "Metal3", x, rail)
            box(METAL2, x - 0.2, rail - 0.3, x + 0.2, rail + 0.3)
        x += 1.0

# one pSD over the pmos row, because neighbouring implants sit closer than pSD.b allows
pmos = [name for name in devices if devices[name][0] == "pmos"]
box(PSD, min(origin[name] for name in pmos) - 0.18, pmos_bottom - 0.3,
    max(origin[name] + width(name) for name in pmos) + 0.18, pmos_bottom + tallest_pmos + 0.3)

# ports
ports = {
    "BIT": ("Metal2", origin["xnor_n"] + 0.405, gate_tracks["BIT"]),
    "FORCE": ("Metal2", origin["xnor_n"] + 0.915, gate_tracks["FORCE"]),
    "VREFP": ("Metal3", 0.0, outer["pmos"]["VREFP"]),
    "VREFN": ("Metal3", 0.0, outer["nmos"]["VREFN"]),
    "DACP": ("Metal4", sum(outputs["DACP"]) / len(outputs["DACP"]), output_bar),
    "DACN": ("Metal4", sum(outputs["DACN"]) / len(outputs["DACN"]), output_bar),
    "VDD": ("Metal3", 0.0, rails["VDD"]),
    "VSS": ("Metal3", 0.0, rails["VSS"]),
}
for name, (metal, x, y) in ports.items():
    top.shapes(TEXT[metal]).insert(db.DText(name, db.DTrans(x, y)))

bounds = top.dbbox()
top.transform(db.DTrans(-bounds.left, -bounds.bottom))
layout.write(sys.argv[1])
