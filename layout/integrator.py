import atexit
import math
import os
import shutil
import sys
import tempfile

# the kit's pcell library writes one module into the temporary directory and deletes it on import,
# so each run takes a directory of its own to keep side-by-side builds apart
tempfile.tempdir = tempfile.mkdtemp(prefix="layout-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402, F401

# transistors: kind, w, l, ng, drain, gate, source (um, integrator nets)
MOS = {
    "mbias": ("nmos", 16, 2, 4, "IBIAS", "IBIAS", "VSS"),
    "mbn1": ("nmos", 16, 2, 4, "PBN", "IBIAS", "VSS"),
    "mbn1c": ("nmos", 4, 1, 1, "PB", "NCB", "PBN"),
    "mbp": ("pmos", 12, 0.6, 1, "PBD", "PB", "VDD"),
    "mbpc": ("pmos", 5.3, 0.3, 1, "PB", "PCB", "PBD"),
    "msp": ("pmos", 0.5, 4, 1, "KICK", "NCB", "VDD"),
    "msn": ("nmos", 1, 0.5, 1, "KICK", "NCB", "VSS"),
    "msk": ("nmos", 1, 4, 1, "PB", "KICK", "VSS"),
    "mbn2": ("nmos", 16, 2, 4, "PCB", "IBIAS", "VSS"),
    "mpc": ("pmos", 7.5, 0.3, 1, "PCB", "PCB", "PCR"),
    "mbp2": ("pmos", 12, 0.6, 1, "NCB", "PB", "VDD"),
    "mnc": ("nmos", 12, 1, 1, "NCB", "NCB", "NCR"),
    "mtd": ("nmos", 16, 2, 4, "NTRACK", "NTRACK", "VSS"),
    "mbt": ("nmos", 16, 2, 4, "PBT", "NTRACK", "VSS"),
    "mbpt": ("pmos", 19.3, 0.6, 1, "PBTD", "PBT", "VDD"),
    "mbptc": ("pmos", 8.5, 0.3, 1, "PBT", "PCB", "PBTD"),
    "m1": ("nmos", 96, 1, 16, "FOLDN", "SUMP", "TAIL"),
    "m2": ("nmos", 96, 1, 16, "FOLDP", "SUMN", "TAIL"),
    "m0": ("nmos", 512, 2, 128, "TAIL", "NTRACK", "VSS"),
    "m3t": ("pmos", 230.4, 0.6, 18, "FOLDN", "PBT", "VDD"),
    "m4t": ("pmos", 230.4, 0.6, 18, "FOLDP", "PBT", "VDD"),
    "m3": ("pmos", 115.2, 0.6, 9, "FOLDN", "PB", "VDD"),
    "m4": ("pmos", 115.2, 0.6, 9, "FOLDP", "PB", "VDD"),
    "m5": ("pmos", 50, 0.3, 10, "OTAN", "PCB", "FOLDN"),
    "m6": ("pmos", 50, 0.3, 10, "OTAP", "PCB", "FOLDP"),
    "m7": ("nmos", 80, 1, 10, "OTAN", "NCB", "SINKN"),
    "m8": ("nmos", 80, 1, 10, "OTAP", "NCB", "SINKP"),
    "m9": ("nmos", 48, 2, 12, "SINKN", "IBIAS", "VSS"),
    "m10": ("nmos", 48, 2, 12, "SINKP", "IBIAS", "VSS"),
    "m9c": ("nmos", 56, 2, 14, "SINKN", "CMY", "VSS"),
    "m10c": ("nmos", 56, 2, 14, "SINKP", "CMY", "VSS"),
    "ma1": ("nmos", 24, 0.5, 4, "CMFX", "OUTP", "SA1"),
    "mb1": ("nmos", 24, 0.5, 4, "CMFY", "CMREF", "SB1"),
    "ma2": ("nmos", 24, 0.5, 4, "CMFX", "OUTN", "SA2"),
    "mb2": ("nmos", 24, 0.5, 4, "CMFY", "CMREF", "SB2"),
    "mta1": ("nmos", 4, 2, 1, "SA1", "IBIAS", "VSS"),
    "mtb1": ("nmos", 4, 2, 1, "SB1", "IBIAS", "VSS"),
    "mta2": ("nmos", 4, 2, 1, "SA2", "IBIAS", "VSS"),
    "mtb2": ("nmos", 4, 2, 1, "SB2", "IBIAS", "VSS"),
    "mfx": ("pmos", 15, 0.6, 1, "CMFX", "PB", "VDD"),
    "mfy": ("pmos", 15, 0.6, 1, "CMFY", "PB", "VDD"),
    "mcx": ("pmos", 4, 0.3, 1, "CMX", "PCB", "CMFX"),
    "mcy": ("pmos", 4, 0.3, 1, "CMY", "PCB", "CMFY"),
    "mnx": ("nmos", 12, 2, 3, "CMX", "CMX", "VSS"),
    "mny": ("nmos", 12, 2, 3, "CMY", "CMX", "VSS"),
    "mrnp": ("nmos", 8, 1, 1, "OUTN", "RST", "SUMP"),
    "mrpp": ("pmos", 12, 0.13, 1, "OUTN", "RSTB", "SUMP"),
    "mrnn": ("nmos", 8, 1, 1, "OUTP", "RST", "SUMN"),
    "mrpn": ("pmos", 12, 0.13, 1, "OUTP", "RSTB", "SUMN"),
    "mg1": ("nmos", 6, 1, 1, "NG", "NG", "VSS"),
    "mgc1": ("nmos", 6, 1, 1, "NGC", "NGC", "NG"),
    "mg2": ("nmos", 24, 1, 4, "D2", "NG", "NR"),
    "mgc2": ("nmos", 24, 1, 4, "PG", "NGC", "D2"),
    "mp1": ("pmos", 12, 2, 2, "NGC", "PG", "VDD"),
    "mp2": ("pmos", 12, 2, 2, "PG", "PG", "VDD"),
    "mp3": ("pmos", 12, 2, 2, "NTRACK", "PG", "VDD"),
    "ms1": ("pmos", 0.5, 10, 1, "SU", "VSS", "VDD"),
    "ms2": ("nmos", 6, 1, 1, "SU", "NG", "VSS"),
    "ms3": ("nmos", 1, 1, 1, "PG", "SU", "NGC"),
}
MOS["dummy"] = ("nmos", MOS["m1"][1] / MOS["m1"][3], MOS["m1"][2], 1, "VSS", "VSS", "VSS")

# resistors: kind, w, l, segments in series, end nets
# segments are drawn side by side, on the 5 nm grid, and merge back into one resistor in lvs
RES = {
    "rbs": ("rhigh", 0.5, 92, 5, "PBN", "PB"),
    "rpc": ("rppd", 1, 62, 4, "PCR", "VDD"),
    "rnc": ("rppd", 1, 70, 4, "VSS", "NCR"),
    "rd1": ("rppd", 0.5, 290, 16, "SB1", "SA1"),
    "rd2": ("rppd", 0.5, 290, 16, "SA2", "SB2"),
    "rcm_high": ("rppd", 0.5, 5 * 38.5, 5, "VREFP", "CMREF"),
    "rcm_low": ("rppd", 0.5, 3 * 38.5, 3, "CMREF", "VREFN"),
    "rg": ("rppd", 1, 28, 2, "NR", "VSS"),
}
PASSIVES = ("rd2", "rbs", "rg", "rpc", "rnc", "rd1")

# the common-mode divider stands beside the resistor array, whose units it matches in length
BESIDE_ARRAY = {"rcm_high": -1, "rcm_low": 1}

# input and dac resistor units, trim segment at the summing end
UNIT_W, UNIT_L, TRIM_L, UNITS = 1, 38.7, 35.5, 10

# integrating and cmfb capacitors, square sides
CINT = 25.8
CMFB_CAP = 4


# single wide fingers drawn as several narrower ones in parallel, for the row height
NARROW = {"mnc": 2, "mfx": 2, "mfy": 2, "mpc": 2, "mbpt": 2, "mbptc": 2}


def tied_off(name):
    return MOS[name][4:] == ("VSS", "VSS", "VSS")


def finger_count(name):
    return MOS[name][3] * NARROW.get(name, 1)


def finger_width(name):
    return MOS[name][1] / finger_count(name)


def chunks(name, size):
    left, sizes = finger_count(name), []
    while left > 0:
        sizes.append(min(size, left))
        left -= size
    return sizes


def split(name, size):
    return [(name, fingers) for fingers in chunks(name, size)]


def pair(a, b, size):
    pieces = []
    for i, fingers in enumerate(chunks(a, size)):
        pieces += [(a, fingers), (b, fingers)] if i % 2 == 0 else [(b, fingers), (a, fingers)]
    return pieces


def groups(pieces, size):
    return [pieces[i:i + size] for i in range(0, len(pieces), size)]


def mirrored(left, twins):
    return left + [(twins[name], fingers) for name, fingers in reversed(left)]


# left half of the folding sources, the right half is its mirror with the sides swapped
# five pieces a side at most, because one more pushes the row past ROW_WIDTH and fill() then
# splits the two halves onto separate rows
FOLD_TWINS = {"m3": "m4", "m4": "m3", "m3t": "m4t", "m4t": "m3t"}
FOLD_LEFT = [("m3t", 3), ("m4", 4), ("m3", 5), ("m4t", 9), ("m3t", 6)]

# bias core units between the halves of their fourfold twins
CORE = [("ms2", 1), ("mg2", 2), ("mg1", 1), ("mg2", 2)]
CASCODE = [("mgc2", 2), ("mgc1", 1), ("mgc2", 2), ("ms3", 1)]
MIRROR = [("mp1", 1), ("mp2", 1), ("mp3", 1), ("mp3", 1), ("mp2", 1), ("mp1", 1)]


# transistor sections from bottom to top, in groups kept within one row
# the listed tracks come first and in that order, so that both sides see alike neighbours
SECTIONS = [
    {"groups": [split("mbias", 4), split("mbn1", 4), split("mtd", 4)] + groups(split("m0", 4), 1)},
    {"groups": [[("mta2", 1), ("mtb2", 1)]] + groups(pair("m9", "m10", 3), 4) + [[("mtb1", 1), ("mta1", 1)]]
     + [[("msn", 1), ("msk", 1)], split("mbn2", 4) + split("mbt", 4), CORE, CASCODE]
     + groups(pair("m9c", "m10c", 4), 4),
     "order": ("SINKN", "VSS", "SINKP")},
    {"groups": [split("mnx", 3) + split("ma2", 4) + split("mb2", 4), [("mbn1c", 1)] + pair("m7", "m8", 2)
                + split("mnc", 2), split("mb1", 4) + split("ma1", 4) + split("mny", 3)],
     "order": ("OTAN", "SINKN", "VSS", "SINKP", "OTAP")},
    {"groups": [[("mcx", 1), ("mbpc", 1)] + pair("m5", "m6", 1) + split("mpc", 2) + split("mbptc", 2)
                + [("mcy", 1), ("msp", 1)]],
     "order": ("OTAN", "FOLDN", "PCB", "FOLDP", "OTAP"), "caps": True},
    {"groups": [split("mfx", 2) + [("mbp", 1)] + split("mbpt", 2) + mirrored(FOLD_LEFT, FOLD_TWINS)
                + [("mbp2", 1)] + split("mfy", 2)],
     "order": ("FOLDN", "VDD", "FOLDP")},
    {"groups": [MIRROR, [("ms1", 1)]]},
    # the summing-node gate tracks are spread apart to keep sump to sumn coupling low
    {"groups": [[("dummy", 1)] + pair("m1", "m2", 2) + [("dummy", 1)]],
     "order": ("FOLDN", "TAIL", "FOLDP"), "guard": True, "gate_pitch": 1.2},
]

# vertical spines on metal3, mirrored pairs about the axis
CINT_GAP = 3.5
OUT_X = CINT_GAP + CINT + 1.2 + 1.0
SPINES = {
    "SUMP": -1.7, "SUMN": 1.7, "VSS": 0.0, "VDD": -2.6, "TAIL": -3.5, "IBIAS": 3.5,
    "FOLDN": -4.5, "FOLDP": 4.5, "OTAN": -5.5, "OTAP": 5.5,
    "SINKN": -6.5, "SINKP": 6.5, "CMFX": -7.5, "CMFY": 7.5,
    "SA2": -8.5, "SA1": 8.5, "SB2": -9.5, "SB1": 9.5, "OUTN": -OUT_X, "OUTP": OUT_X,
}

PITCH = 0.6
NMOS_GAP = 0.6
PMOS_GAP = 0.72
ROW_GAP = 0.6
SWITCH_GAP = 0.8
SWITCH_WIDTH = sum(MOS[n][3] * (MOS[n][2] + 0.38) + 0.3 for n in ("mrpp", "mrnp")) + 1.0 + 3 * SWITCH_GAP
ROW_WIDTH = 2 * (OUT_X + 1.0 + SWITCH_WIDTH)


def row_width(row, gap):
    return sum(fingers * (MOS[name][2] + 0.38) + 0.3 for name, fingers in row) + gap * (len(row) - 1)


# balanced rows from a section
def fill(section):
    gap = NMOS_GAP if MOS[section["groups"][0][0][0]][0] == "nmos" else PMOS_GAP
    units = []
    for group in section["groups"]:
        units += [group] if row_width(group, gap) <= ROW_WIDTH else [[piece] for piece in group]
    total = row_width(sum(units, []), gap)
    target = total / math.ceil(total / ROW_WIDTH)
    rows, row = [], []
    for unit in units:
        if row and (row_width(row + unit, gap) > ROW_WIDTH or row_width(row, gap) >= target):
            rows.append(row)
            row = []
        row = row + unit
    return [dict(section, pieces=pieces) for pieces in rows + [row]]


ROWS = [row for section in SECTIONS for row in fill(section)]

# the rows must hold every finger of the table, because the folding halves list theirs by hand
SWITCHES = ("mrnp", "mrpp", "mrnn", "mrpn")
drawn = {}
for row in ROWS:
    for name, fingers in row["pieces"]:
        drawn[name] = drawn.get(name, 0) + fingers
wrong = [name for name in MOS if name not in SWITCHES + ("dummy",) and drawn.get(name) != finger_count(name)]
if wrong:
    sys.exit(f"rows and table differ in the fingers of {', '.join(wrong)}")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("integrator")
ACTIV, GATPOLY, METAL1, METAL2, METAL3, METAL5, TOPMETAL1, NWELL, PSD = (
    layout.layer(n, 0) for n in (1, 5, 8, 10, 30, 67, 126, 31, 14))
TEXT = {METAL1: layout.layer(8, 25), METAL2: layout.layer(10, 25), METAL3: layout.layer(30, 25)}

cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        values = {k: (v if isinstance(v, int) else str(v)) for k, v in params.items()}
        cells[key] = layout.create_cell(name, "SG13_dev", values)
    return cells[key]


def um(value):
    return f"{round(value, 4)}u"


def snap(value):
    return round(value / 0.005) * 0.005


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


def box(layer_index, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    top.shapes(layer_index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(bottom, top_layer, x, y, columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows), x, y)


# nets and their users
uses = {}
for index, row in enumerate(ROWS):
    for name, _ in row["pieces"]:
        kind, w, l, ng, drain, gate, source = MOS[name]
        for net, group in ((drain, "top"), (source, "top"), (gate, "gate")):
            uses.setdefault(net, set()).add((group, index))
for name in SWITCHES:
    for net in MOS[name][4:]:
        uses.setdefault(net, set()).add(("switch", net))
for name, (kind, w, l, count, first, last) in RES.items():
    uses.setdefault(first, set()).add(("passive", name, 0))
    uses.setdefault(last, set()).add(("passive", name, 1))
for net in ("SUMP", "SUMN", "OUTP", "OUTN", "OTAP", "OTAN", "CMY", "VDD", "VSS"):
    uses.setdefault(net, set()).add(("other", net))


spine_points = {}
track_ends = {}


def to_spine(net, y, x=None):
    x = SPINES[net] if x is None else x
    spine_points.setdefault((net, x), []).append(y)


def track(net, y, xs, spine=True):
    spine = spine and len(uses.get(net, ())) > 1
    if spine:
        xs = list(xs) + [SPINES[net]]
        via("Metal2", "Metal3", SPINES[net], y)
        to_spine(net, y)
    box(METAL2, min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
    track_ends.setdefault(net, (min(xs), y))


def mos_pins(name, fingers, x):
    kind, w, l, ng, drain, gate, source = MOS[name]
    strips = [(x + 0.15 + k * (l + 0.38), source if k % 2 == 0 else drain) for k in range(fingers + 1)]
    gates = (x + 0.34, x + 0.34 + (fingers - 1) * (l + 0.38) + l)
    return fingers * (l + 0.38) + 0.3, finger_width(name), strips, gates


def mos_piece(name, fingers, x, y, d=1):
    kind, w, l, ng, *_ = MOS[name]
    cell = pcell(kind, w=um(finger_width(name) * fingers), l=um(l), ng=str(fingers))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, d < 0, snap(x), snap(y))))
    return mos_pins(name, fingers, x)


def pack(spans, order=()):
    ends, tracks = [], {}
    rank = {key: i for i, key in enumerate(order)}
    for lo, hi, key in sorted(spans, key=lambda s: (rank.get(s[2], len(order)), s[0])):
        for t, end in enumerate(ends):
            if end < lo - 1.0:
                ends[t] = hi
                break
        else:
            ends.append(hi)
            t = len(ends) - 1
        tracks[key] = t
    return tracks, len(ends)


def span(net, xs):
    if len(uses.get(net, ())) > 1:
        xs = list(xs) + [SPINES[net]]
    return min(xs) - 0.3, max(xs) + 0.3, net


def gate_strap(x1, x2, y, d=1):
    centre = (x1 + x2) / 2
    x1, x2 = min(x1, centre - 0.35), max(x2, centre + 0.35)
    box(GATPOLY, x1, y - d * 0.54, x2, y - d * 0.18)
    via("GatPoly", "Metal1", centre, y - d * 0.36, max(1, min(12, int((x2 - x1 - 0.3) / 0.34) + 1)))
    box(METAL1, x1, y - d * 0.46, x2, y - d * 0.26)
    return centre


def tie_strip(name, y):
    place(pcell(name, w=um(XMAX - XMIN), l=um(1.0)), XMIN, y - 0.5)
    net = "VSS" if name == "ptap1" else "VDD"
    for x in [SPINES[net]] + EDGE.get(net, []):
        via("Metal1", "Metal3", x, y, 2, 2)
        to_spine(net, y, x)


def row_pins(index):
    row = ROWS[index]["pieces"]
    kind = MOS[row[0][0]][0]
    gap = NMOS_GAP if kind == "nmos" else PMOS_GAP
    x = -row_width(row, gap) / 2
    pieces = []
    gate_pins, top_pins = {}, {}
    for name, fingers in row:
        width, finger, strips, gates = mos_pins(name, fingers, x)
        pieces.append((name, fingers, x))
        net = MOS[name][5]
        # a dummy's gate goes straight to the bar of its own drain and source, which reach the vss track
        if not tied_off(name):
            gate_pins.setdefault(net, []).append(sum(gates) / 2)
        for xs, net in strips:
            top_pins.setdefault(net, []).append(xs)
        x += width + gap
    return pieces, gate_pins, top_pins


def draw_row(index, pieces, g, d, gate_track, top_pins):
    row = ROWS[index]
    height = max(finger_width(name) for name, _ in row["pieces"])
    slot, count = pack([span(net, xs) for net, xs in top_pins.items()], row.get("order", ()))
    top_track = {net: g + d * (height + 0.6 + PITCH * t) for net, t in slot.items()}
    for name, fingers, x in pieces:
        width, finger, strips, gates = mos_piece(name, fingers, x, g, d)
        centre = gate_strap(*gates, g, d)
        net = MOS[name][5]
        if net in gate_track:
            box(METAL1, centre - 0.15, gate_track[net], centre + 0.15, g - d * 0.46)
            via("Metal1", "Metal2", centre, gate_track[net])
        for xs, net in strips:
            if net in top_track:
                box(METAL1, xs - 0.08, g + d * (finger - 0.1), xs + 0.08, top_track[net])
                via("Metal1", "Metal2", xs, top_track[net])
            if net not in top_track or tied_off(name):
                box(METAL1, xs - 0.08, g - d * 0.46, xs + 0.08, g + d * 0.1)
                box(METAL1, strips[0][0] - 0.08, g - d * 0.46, strips[-1][0] + 0.08, g - d * 0.26)
    for net, y_track in top_track.items():
        track(net, y_track, top_pins[net])
    if row.get("caps"):
        cmfb_caps(min(g, g + d * height), -row_width(row["pieces"], PMOS_GAP) / 2)
    return g + d * (height + 0.6 + PITCH * (count - 1))


# one row with its gates below, or a pair whose lower row is mirrored so that both rows share
# the gate tracks between them, with a substrate or well tie below and the wells closed above
def mos_rows(indices, y, tie_below=True):
    kind = MOS[ROWS[indices[0]]["pieces"][0][0]][0]
    tie = "ptap1" if kind == "nmos" else "ntap1"
    gate_pitch = max(ROWS[i].get("gate_pitch", PITCH) for i in indices)
    pins = [row_pins(i) for i in indices]
    gate_pins = {}
    for _, gates, _ in pins:
        for net, xs in gates.items():
            gate_pins.setdefault(net, []).extend(xs)
    if len(indices) == 1:
        gate_slot, gate_count = pack([span(net, xs) for net, xs in gate_pins.items()])
    else:
        # gates of the lower row nearest to it, so that stubs from the two rows never meet
        lower, upper = set(pins[0][1]), set(pins[1][1])
        order = sorted(lower - upper) + sorted(lower & upper) + sorted(upper - lower)
        gate_slot, gate_count = {net: t for t, net in enumerate(order)}, len(order)
    tie_gap = max(1.0, gate_pitch + 0.4)
    if tie_below:
        tie_strip(tie, y + 0.5)
    if len(indices) == 1:
        g = y + 0.5 + tie_gap + gate_pitch * (gate_count - 1) + 1.0
        gate_track = {net: g - 1.0 - gate_pitch * t for net, t in gate_slot.items()}
        upper = draw_row(indices[0], pins[0][0], g, 1, gate_track, pins[0][2]) + 1.0
    else:
        lower = ROWS[indices[0]]
        height = max(finger_width(name) for name, _ in lower["pieces"])
        _, lower_count = pack([span(net, xs) for net, xs in pins[0][2].items()], lower.get("order", ()))
        g = y + 1.5 + PITCH * (lower_count - 1) + 0.6 + height
        gate_track = {net: g + 1.0 + gate_pitch * t for net, t in gate_slot.items()}
        draw_row(indices[0], pins[0][0], g, -1, gate_track, pins[0][2])
        g2 = g + 2.0 + gate_pitch * (gate_count - 1)
        upper = draw_row(indices[1], pins[1][0], g2, 1, gate_track, pins[1][2]) + 1.0
    bottom = y + 0.5
    for net, y_track in gate_track.items():
        track(net, y_track, gate_pins[net])
    if kind == "pmos":
        tie_strip(tie, upper)
        box(NWELL, XMIN - 0.3, bottom - 0.8, XMAX + 0.3, upper + 0.8)
        return upper + 0.8
    if any(ROWS[i].get("guard") for i in indices):
        tie_strip(tie, upper)
        # side strips stop short of the top and bottom strips, and plain diffusion closes the
        # ring, because the contacts of abutting tie cells can come closer than their spacing
        for xs in (XMIN, XMAX - 1.0):
            place(pcell("ptap1", w=um(1.0), l=um(upper - bottom - 1.8)), xs, bottom + 0.9)
            for y1, y2 in ((bottom + 0.4, bottom + 1.0), (upper - 1.0, upper - 0.4)):
                box(ACTIV, xs, y1, xs + 1.0, y2)
                box(PSD, xs - 0.03, y1, xs + 1.03, y2)
            box(METAL1, xs + 0.08, bottom - 0.4, xs + 0.92, upper + 0.4)
        return upper + 0.65
    return upper - 0.85


# other spines go near the middle of their pins where a place is free, so that short tracks
# can share a level, and they keep clear of the cmfb capacitor stacks
pin_xs = {}
for index in range(len(ROWS)):
    _, gate_pins, top_pins = row_pins(index)
    for net, xs in list(gate_pins.items()) + list(top_pins.items()):
        pin_xs.setdefault(net, []).extend(xs)
reach = min(row_width(row["pieces"], PMOS_GAP) / 2 for row in ROWS if row.get("caps")) + 0.5
taken = list(SPINES.values())
for net in sorted(uses, key=lambda n: len(pin_xs.get(n, []))):
    if net not in SPINES and len(uses[net]) > 1:
        centre = sum(pin_xs.get(net, [0.0])) / len(pin_xs.get(net, [0.0]))
        places = [k + 0.5 for k in range(-int(reach), int(reach)) if all(abs(k + 0.5 - t) > 0.9 for t in taken)]
        SPINES[net] = min(places, key=lambda p: abs(p - centre))
        taken.append(SPINES[net])


# row pairs
STACKS = []
for index, row in enumerate(ROWS):
    previous = STACKS[-1] if STACKS else None
    kind = MOS[row["pieces"][0][0]][0]
    if (previous and len(previous) == 1 and not row.get("guard") and not ROWS[previous[0]].get("guard")
            and MOS[ROWS[previous[0]]["pieces"][0][0]][0] == kind
            and len(set(row_pins(previous[0])[1]) & set(row_pins(index)[1])) <= 1):
        previous.append(index)
    else:
        STACKS.append([index])


half = max(max(row_width(row["pieces"], PMOS_GAP) for row in ROWS), ROW_WIDTH) / 2 + 1.5
EDGE = {"VSS": [-half - 0.6, half + 0.6]}
XMIN, XMAX = -half - 1.4, half + 1.4


# resistor chains in columns
def resistor_columns(name, x, y, start_top):
    kind, w, l, count, first, last = RES[name]
    segment = l / count
    cell = pcell(kind, w=um(w), l=um(segment), b="0")
    pitch = w + 0.9
    heads = {False: y - 0.28, True: y + segment + 0.28}
    for i in range(count):
        place(cell, x + i * pitch, y)
    for i in range(count - 1):
        yb = heads[(i % 2 == 0) != start_top]
        box(METAL1, x + i * pitch + 0.02, yb - 0.15, x + (i + 1) * pitch + w - 0.02, yb + 0.15)
    start = (x + w / 2, heads[start_top])
    end = (x + (count - 1) * pitch + w / 2, heads[start_top != (count % 2 == 1)])
    return start, end, x + count * pitch, segment


def band_width(names):
    return sum(RES[n][3] * (RES[n][1] + 0.9) for n in names) + 1.5 * (len(names) - 1)


# resistor bands, with even chains ending alternately at the bottom and the top to balance the tracks
def passive_band(names, y):
    band = band_width(names)
    tallest = max(RES[n][2] / RES[n][3] for n in names)
    pins = []
    x = -band / 2
    start_top = False
    for name in names:
        start, end, x, segment = resistor_columns(name, x, y, start_top)
        pins += [(RES[name][4], start), (RES[name][5], end)]
        x += 1.5
        if RES[name][3] % 2 == 0:
            start_top = not start_top
    top_y = y + tallest + 0.5
    for upper in (False, True):
        group = [(net, p) for net, p in pins if (p[1] > y) == upper]
        spans = [span(net, [p[0] for n, p in group if n == net]) for net in sorted({n for n, _ in group})]
        slots, count = pack(spans)
        for net, t in slots.items():
            yt = y + tallest + 1.2 + PITCH * t if upper else y - 1.2 - PITCH * t
            xs = [p[0] for n, p in group if n == net]
            for xp, yp in (p for n, p in group if n == net):
                box(METAL1, xp - 0.15, yt, xp + 0.15, yp)
                via("Metal1", "Metal2", xp, yt)
            track(net, yt, xs)
            top_y = max(top_y, yt)
    return top_y


# cmfb capacitors beside the narrow cascode row, with both plates brought in to stacks at the
# row's ends, so that the output spines may pass under them
def cmfb_caps(y, row_edge):
    cell = pcell("cmim", w=um(CMFB_CAP), l=um(CMFB_CAP))
    for side, net in ((1, "OTAP"), (-1, "OTAN")):
        stack = side * (-row_edge + 1.5)
        x0 = stack + 2.0 if side > 0 else stack - 2.0 - CMFB_CAP
        ym = y + CMFB_CAP / 2
        place(cell, x0, y)
        plate_edge = x0 + 0.3 if side > 0 else x0 + CMFB_CAP - 0.3
        box(TOPMETAL1, plate_edge, ym + 0.06, stack - side * 0.82, ym + 1.7)
        via("Metal3", "TopMetal1", stack, ym + 0.88, 2, 2)
        box(METAL5, plate_edge, ym - 1.6, stack - side * 0.35, ym - 0.6)
        via("Metal3", "Metal5", stack, ym - 1.1, 2, 2)
        for pin_net, yp in ((net, ym + 0.88), ("CMY", ym - 1.1)):
            via("Metal2", "Metal3", stack, yp)
            track(pin_net, yp, [stack])


bands = [[]]
for name in PASSIVES:
    if bands[-1] and band_width(bands[-1] + [name]) > 2 * (half - 1.0):
        bands.append([])
    bands[-1].append(name)
y = 0.0
for names in bands:
    y = passive_band(names, y + 1.5 + PITCH * len(names)) + ROW_GAP + 1.0

# transistor rows
kinds = [MOS[ROWS[stack[0]]["pieces"][0][0]][0] for stack in STACKS]
for k, stack in enumerate(STACKS):
    # a pmos stack on another shares its well tie, because the buried layers of two close strips break nbl.b
    shared = k > 0 and kinds[k] == kinds[k - 1] == "pmos"
    y = mos_rows(stack, y - 1.3 - ROW_GAP if shared else y, not shared) + ROW_GAP

# integrating capacitors, top plates on the summing nodes
switch_y = y + 2.0 + PITCH * 2
plates = {}
for side, top_net, bottom_net in ((-1, "SUMP", "OUTN"), (1, "SUMN", "OUTP")):
    x0 = -CINT_GAP - CINT - 0.6 if side < 0 else CINT_GAP + 0.6
    place(pcell("cmim", w=um(CINT), l=um(CINT)), x0, switch_y)
    ym = switch_y + CINT / 2
    inner = x0 + CINT - 0.3 if side < 0 else x0 + 0.3
    box(TOPMETAL1, inner + side * 0.5, ym - 0.82, SPINES[top_net] - side * 0.82, ym + 0.82)
    via("Metal3", "TopMetal1", SPINES[top_net], ym, 2, 2)
    to_spine(top_net, ym)
    plates[bottom_net] = (x0, ym)

# reset switches between the capacitors and the output spines
gate_track = {"RST": switch_y - 1.0, "RSTB": switch_y - 1.6}
gate_pins = {"RST": [], "RSTB": []}
for side, nmos, pmos, sum_net, out_net in ((-1, "mrnp", "mrpp", "SUMP", "OUTN"),
                                            (1, "mrnn", "mrpn", "SUMN", "OUTP")):
    out_x = SPINES[out_net]
    order = [None, pmos, nmos] if side < 0 else [nmos, pmos, None]
    x = out_x - 1.0 - SWITCH_WIDTH if side < 0 else out_x + 1.0
    finger = max(finger_width(n) for n in (pmos, nmos))
    top_y = {sum_net: switch_y + finger + 0.6, out_net: switch_y + finger + 1.2}
    pins = {sum_net: [], out_net: []}
    well = []
    for name in order:
        if name is None:
            # well tie of the pmos, on the summing node
            place(pcell("ntap1", w=um(1.0), l=um(finger_width(pmos) - 2.0)), x, switch_y + 1.0)
            box(METAL1, x + 0.35, switch_y + finger_width(pmos) - 1.5, x + 0.65, top_y[sum_net])
            via("Metal1", "Metal2", x + 0.5, top_y[sum_net])
            pins[sum_net].append(x + 0.5)
            well += [x - 0.5, x + 1.5]
            x += 1.0 + SWITCH_GAP
            continue
        width, piece_finger, strips, gates = mos_piece(name, finger_count(name), x, switch_y)
        net = MOS[name][5]
        centre = gate_strap(*gates, switch_y)
        box(METAL1, centre - 0.15, gate_track[net], centre + 0.15, switch_y - 0.46)
        via("Metal1", "Metal2", centre, gate_track[net])
        gate_pins[net].append(centre)
        if MOS[name][0] == "pmos":
            well += [x - 0.4, x + width + 0.4]
        for xs, net in strips:
            box(METAL1, xs - 0.08, switch_y + piece_finger - 0.1, xs + 0.08, top_y[net])
            via("Metal1", "Metal2", xs, top_y[net])
            pins[net].append(xs)
        x += width + SWITCH_GAP
    box(NWELL, min(well), switch_y - 0.4, max(well), switch_y + finger_width(pmos) + 0.4)
    track(sum_net, top_y[sum_net], pins[sum_net])
    box(METAL2, min(pins[out_net] + [out_x]) - 0.3, top_y[out_net] - 0.15,
        max(pins[out_net] + [out_x]) + 0.3, top_y[out_net] + 0.15)
    via("Metal2", "Metal3", out_x, top_y[out_net])
    to_spine(out_net, top_y[out_net])
    x0, ym = plates[out_net]
    box(METAL5, x0 - 0.3 if side < 0 else x0 + CINT + 0.3, ym - 0.5, out_x, ym + 0.5)
    via("Metal3", "Metal5", out_x, ym, 2, 2)
    to_spine(out_net, ym)
for net, y_gate in gate_track.items():
    track(net, y_gate, gate_pins[net], spine=False)
tie_strip("ptap1", switch_y - 3.0)
y = switch_y + CINT + 1.5

# resistor array: both sides interdigitated, summing ends at the axis
left = ["D", "C", "B", "A"] * (UNITS // 2)
swap = {"A": "B", "B": "A", "C": "D", "D": "C"}
columns = ["dummy", "dummy"] + left + [swap[c] for c in reversed(left)] + ["dummy", "dummy"]
count = len(columns)
# the trims are shorter, so they stand apart to keep the salicide block space from their neighbours
column_x = [(i - (count - 1) / 2) * 1.36 + (0.5 if i > count // 2 else -0.5 if i < count // 2 - 1 else 0)
            for i in range(count)]

chains = {}
for label in "ABCD":
    lefts = [2 + j for j in range(len(left)) if columns[2 + j] == label]
    rights = [count - 3 - j for j in range(len(left)) if columns[count - 3 - j] == label]
    chains[label] = rights + lefts if label in "AC" else lefts + rights
ENDS = {"A": ("VINP", "SUMP"), "B": ("VINN", "SUMN"), "C": ("DACP", "SUMP"), "D": ("DACN", "SUMN")}
lengths = [UNIT_L] * count
for label in "AB":
    lengths[chains[label][-1]] = TRIM_L

# jumpers alternate from an entry at the bottom
links = {"bottom": [], "top": []}
for label, chain in chains.items():
    side = "bottom"
    for k in range(len(chain) - 1):
        side = "top" if side == "bottom" else "bottom"
        links[side].append(([chain[k], chain[k + 1]], None))
    side = "top" if side == "bottom" else "bottom"
    links[side].append(([chain[-1]], ENDS[label][1]))


def pack_links(intervals):
    merged = {}
    spans = []
    for members, net in intervals:
        if net:
            merged.setdefault(net, []).extend(members)
        else:
            spans.append((members, None))
    spans += [(members, net) for net, members in merged.items()]
    extents = []
    for k, (members, net) in enumerate(spans):
        xs = [column_x[i] for i in members] + ([SPINES[net]] if net else [])
        extents.append((min(xs), max(xs), k))
    slots, count = pack(extents)
    return [(lo, hi, spans[k][0], spans[k][1], slots[k]) for lo, hi, k in extents], count


packed = {side: pack_links(intervals) for side, intervals in links.items()}
array_y = y + 1.0 + PITCH * (packed["bottom"][1] + 1)
for i in range(count):
    place(pcell("rppd", w=um(UNIT_W), l=um(lengths[i]), b="0"), column_x[i] - UNIT_W / 2, array_y)


def head(i, side):
    return array_y - 0.28 if side == "bottom" else array_y + lengths[i] + 0.28


for side, (assigned, _) in packed.items():
    for lo, hi, members, net, t in assigned:
        yt = array_y - 1.0 - PITCH * t if side == "bottom" else array_y + UNIT_L + 1.0 + PITCH * t
        for i in members:
            box(METAL1, column_x[i] - 0.15, yt, column_x[i] + 0.15, head(i, side))
            via("Metal1", "Metal2", column_x[i], yt)
        box(METAL2, lo - 0.3, yt - 0.15, hi + 0.3, yt + 0.15)
        if net:
            via("Metal2", "Metal3", SPINES[net], yt)
            to_spine(net, yt)

# dummy units tied over metal2 to substrate ties at both ends
for first, xs in ((0, EDGE["VSS"][0]), (count - 2, EDGE["VSS"][1])):
    place(pcell("ptap1", w=um(1.0), l=um(UNIT_L + 1.2)), xs - 0.5, array_y - 0.6)
    for side in ("bottom", "top"):
        yh = head(first, side)
        for xv in (column_x[first], column_x[first + 1], xs):
            via("Metal1", "Metal2", xv, yh)
        box(METAL2, min(column_x[first], xs) - 0.3, yh - 0.15, max(column_x[first + 1], xs) + 0.3, yh + 0.15)
    via("Metal1", "Metal3", xs, array_y + UNIT_L / 2, 2, 2)
    to_spine("VSS", array_y + UNIT_L / 2, xs)

# common-mode divider, both ends of its middle tap at the bottom
divider = {}
for name, side in BESIDE_ARRAY.items():
    kind, w, l, count_segments, first, last = RES[name]
    inner = column_x[-1] + UNIT_W / 2 + 0.2 + 0.42 + 0.2
    x = inner if side > 0 else -inner - (count_segments - 1) * (w + 0.9) - w
    start, end, _, _ = resistor_columns(name, x, array_y, side < 0)
    divider[first] = divider.get(first, []) + [start]
    divider[last] = divider.get(last, []) + [end]
y_tap = array_y - 1.0 - PITCH * packed["bottom"][1]
for net, points in divider.items():
    if len(points) > 1:
        for xp, yp in points:
            box(METAL1, xp - 0.15, y_tap, xp + 0.15, yp)
            via("Metal1", "Metal2", xp, y_tap)
        track(net, y_tap, [xp for xp, _ in points])

# spines, wider on the edges
for (net, xs), ys in spine_points.items():
    width = 0.7 if xs in EDGE.get(net, []) else 0.3
    if len(ys) > 1:
        box(METAL3, xs - width / 2, min(ys) - 0.35, xs + width / 2, max(ys) + 0.35)


# ports, in the order of the schematic
def port_head(net):
    chain = chains[next(label for label, ends in ENDS.items() if ends[0] == net)]
    return column_x[chain[0]], head(chain[0], "bottom")


labels = [
    ("VINP", METAL1, port_head("VINP")),
    ("VINN", METAL1, port_head("VINN")),
    ("DACP", METAL1, port_head("DACP")),
    ("DACN", METAL1, port_head("DACN")),
    ("OTAP", METAL2, track_ends["OTAP"]),
    ("OTAN", METAL2, track_ends["OTAN"]),
    ("OUTP", METAL3, (OUT_X, max(spine_points[("OUTP", OUT_X)]))),
    ("OUTN", METAL3, (-OUT_X, max(spine_points[("OUTN", -OUT_X)]))),
    ("RST", METAL2, track_ends["RST"]),
    ("RSTB", METAL2, track_ends["RSTB"]),
    ("VREFP", METAL1, divider["VREFP"][0]),
    ("VREFN", METAL1, divider["VREFN"][0]),
    ("IBIAS", METAL2, track_ends["IBIAS"]),
    ("VDD", METAL3, (SPINES["VDD"], min(spine_points[("VDD", SPINES["VDD"])]))),
    ("VSS", METAL3, (EDGE["VSS"][0], min(spine_points[("VSS", EDGE["VSS"][0])]))),
]
for net, metal, (xl, yl) in labels:
    top.shapes(TEXT[metal]).insert(db.DText(net, db.DTrans(snap(xl), snap(yl))))

layout.write(sys.argv[1])
