import shutil
from pathlib import Path

import pytest

from measure import headroom
from measure.headroom import HeadroomError

CASES = Path("tests/cases")
EXTRACTED = CASES / "headroom_extracted"
SCHEMATIC = CASES / "headroom_schematic"

# vds and vdss of each finger at output level 0, as ngspice would name the psp instances
FINGERS = {
    "x1": ("pmos", 0.2100, 0.1500),
    "x2": ("pmos", 0.1950, 0.1500),
    "x3": ("pmos", 0.2200, 0.1500),
    "x4": ("pmos", 0.3800, 0.1800),
    "x5": ("pmos", 0.3810, 0.1800),
    "x6": ("nmos", 0.3200, 0.1700),
    "x7": ("nmos", 0.3210, 0.1700),
    "x8": ("nmos", 0.2500, 0.1700),
    "x9": ("nmos", 0.2510, 0.1700),
    "x10": ("nmos", 0.2500, 0.1600),
    "x11": ("nmos", 0.2510, 0.1600),
    "x12": ("nmos", 0.0500, 0.1500),
    "x13": ("pmos", 0.0100, 0.3000),
}


def show_block(title, names, models, rows):
    """One block as ngspice's show prints it, names cut to 21 characters."""
    lines = [f" {title}", f"{'device':>11}" + "".join(f" {name[:21]:>21}" for name in names),
             f"{'model':>11}" + "".join(f" {model[:21]:>21}" for model in models)]
    for key, values in rows.items():
        lines.append(f"{key:>11}" + "".join(f" {value:>21}" for value in values))
    return lines + [""]


def write_operating_point(path, level, fingers, dut="xdut"):
    """An operating-point file of the bench, three devices a block, with a comparator and a resistor block."""
    entries = [(f"n.{dut}.{path_}.nsg13_lv_{kind}", f"{dut}.{path_}:sg13g2_lv_{kind}", vds, vdss)
               for path_, (kind, vds, vdss) in fingers.items()]
    entries.append(("n.xcmp.xminp.nsg13_lv_nmos", "xcmp.xminp:sg13g2_lv_nmos", "1.2e-06", "0.672963"))
    lines = [f"output_diff_v = {level}"]
    for start in range(0, len(entries), 3):
        chunk = entries[start:start + 3]
        lines += show_block("PSP103VA: A simulator independent device loaded with OSDI",
                            [entry[0] for entry in chunk], [entry[1] for entry in chunk],
                            {"vds": [str(entry[2]) for entry in chunk], "vdss": [str(entry[3]) for entry in chunk]})
    lines += show_block("r3_cmc: A simulator independent device loaded with OSDI", ["n.xdut.x14.nr1"],
                        ["xdut.x14:res_rppd"], {"vds": ["?????????"], "vdss": ["?????????"]})
    Path(path).write_text("\n".join(lines) + "\n")


def level_fingers(level):
    """The case's values: xm8 nearly out of saturation at -0.32 V, xm7 past it at +0.32 V."""
    fingers = dict(FINGERS)
    if level == "-0.32":
        fingers["x6"] = ("nmos", 0.4800, 0.1700)
        fingers["x7"] = ("nmos", 0.1820, 0.1700)
    elif level == "0.32":
        fingers["x6"] = ("nmos", 0.1620, 0.1700)
        fingers["x7"] = ("nmos", 0.4810, 0.1700)
    return fingers


def copy_case(tmp_path, case=EXTRACTED):
    folder = tmp_path / "run"
    shutil.copytree(case, folder)
    return folder


def figures(text):
    return [float(line.split("=")[1]) for line in text.split("\n") if line.startswith("headroom_mv =")]


def test_case_files_match_the_case_values(tmp_path):
    for level, reached in zip(headroom.LEVELS, ("-0.319261", "0.000734029", "0.320729")):
        write_operating_point(tmp_path / "expected.txt", reached, level_fingers(level))
        stored = (EXTRACTED / f"headroom_op_{level}.txt").read_text()
        assert stored == (tmp_path / "expected.txt").read_text()


def test_known_answer(capsys):
    assert headroom.main(["headroom", str(EXTRACTED)]) == 0
    out = capsys.readouterr().out
    assert figures(out) == pytest.approx([12.0, 45.0, -8.0], abs=1e-6)
    assert "worst at -0.32 V: xm8 (finger x7)" in out
    assert "worst at 0 V: xm3 (finger x2)" in out
    assert "worst at 0.32 V: xm7 (finger x6)" in out
    assert "fingers: xm3 2, xm4 1, xm5 1, xm6 1, xm7 1, xm8 1, xm9 1, xm10 1, xm9c 1, xm10c 1" in out
    # the worst line names no figure
    assert all(" = " not in line for line in out.split("\n") if line.startswith("worst"))


def test_margins_of_every_device():
    _, levels = headroom.measure(EXTRACTED)
    margins = {name: worst[0] for name, worst in levels["0"].items()}
    assert margins == pytest.approx({"xm3": 0.045, "xm4": 0.070, "xm5": 0.200, "xm6": 0.201, "xm7": 0.150,
                                     "xm8": 0.151, "xm9": 0.080, "xm10": 0.081, "xm9c": 0.090, "xm10c": 0.091},
                                    abs=1e-9)


@pytest.mark.parametrize("xm3, xm9c, worst", [(0.030, 0.040, "xm3"), (0.040, 0.030, "xm9c")])
def test_worst_device_in_both_orders(tmp_path, capsys, xm3, xm9c, worst):
    folder = copy_case(tmp_path)
    fingers = dict(FINGERS, x2=("pmos", 0.150 + xm3, 0.150), x10=("nmos", 0.160 + xm9c, 0.160))
    write_operating_point(folder / "headroom_op_0.txt", 0.0007, fingers)
    assert headroom.main(["headroom", str(folder)]) == 0
    out = capsys.readouterr().out
    assert figures(out)[1] == pytest.approx(30.0, abs=1e-6)
    assert f"worst at 0 V: {worst} " in out


@pytest.mark.parametrize("first, second, worst", [(0.060, 0.045, "x2"), (0.045, 0.060, "x1")])
def test_worst_finger_in_both_orders(tmp_path, first, second, worst):
    folder = copy_case(tmp_path)
    fingers = dict(FINGERS, x1=("pmos", 0.150 + first, 0.150), x2=("pmos", 0.150 + second, 0.150))
    write_operating_point(folder / "headroom_op_0.txt", 0.0007, fingers)
    _, levels = headroom.measure(folder)
    assert levels["0"]["xm3"][:2] == (pytest.approx(0.045, abs=1e-9), worst)


def test_schematic_hierarchy(tmp_path, capsys):
    folder = copy_case(tmp_path, SCHEMATIC)
    names = ("xm3", "xm4", "xm5", "xm6", "xm7", "xm8", "xm9", "xm10", "xm9c", "xm10c")
    margins = (0.041, 0.043, 0.120, 0.122, 0.064, 0.066, 0.052, 0.054, 0.058, 0.060)
    fingers = {f"xota.{name}": ("pmos" if name in names[:4] else "nmos", 0.150 + margin, 0.150)
               for name, margin in zip(names, margins)}
    fingers["xota.xm1"] = ("nmos", 0.1, 0.2)
    for level, reached in zip(headroom.LEVELS, (-0.3192, 0.0007, 0.3207)):
        write_operating_point(folder / f"headroom_op_{level}.txt", reached, fingers)
    assert headroom.main(["headroom", str(folder)]) == 0
    out = capsys.readouterr().out
    assert figures(out) == pytest.approx([41.0] * 3, abs=1e-6)
    assert "worst at 0 V: xm3 (finger xota.xm3)" in out
    assert "margins at 0 V in mV: xm3 41.0, xm4 43.0, xm5 120.0" in out


@pytest.mark.parametrize("finger", ["x11", "x8", "x2"])
def test_missing_device_fails(tmp_path, capsys, finger):
    folder = copy_case(tmp_path)
    cells = folder / "cells.spice"
    lines = cells.read_text().split("\n")
    if finger == "x2":
        # the netlist keeps x2, but the operating point lost it
        fingers = {key: value for key, value in level_fingers("0.32").items() if key != finger}
        write_operating_point(folder / "headroom_op_0.32.txt", 0.3207, fingers)
    else:
        cells.write_text("\n".join(line for line in lines if not line.lower().startswith(finger + " ")))
    assert headroom.main(["headroom", str(folder)]) == 1
    captured = capsys.readouterr()
    assert "headroom_mv" not in captured.out
    assert "headroom:" in captured.err


def test_missing_integrator_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    run = folder / "run.sp"
    run.write_text(run.read_text().replace(" integrator\n", " integrator_old\n"))
    assert headroom.main(["headroom", str(folder)]) == 1
    assert "headroom_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("old, new", [
    ("0.17\n", "?????????\n"),
    ("0.17\n", "nan\n"),
    ("0.17\n", "\n"),
    ("output_diff_v = 0.000734029", "output_diff_v = -0.973154"),
    ("output_diff_v = 0.000734029", "Error: no such vector vod"),
])
def test_garbled_value_fails(tmp_path, capsys, old, new):
    folder = copy_case(tmp_path)
    path = folder / "headroom_op_0.txt"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert headroom.main(["headroom", str(folder)]) == 1
    assert "headroom_mv" not in capsys.readouterr().out


def test_missing_level_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    (folder / "headroom_op_-0.32.txt").unlink()
    assert headroom.main(["headroom", str(folder)]) == 1
    assert "headroom_mv" not in capsys.readouterr().out


def test_name_cut_short_to_two_devices_fails():
    shown = {"n.xdut.xota.xcascode_": {"vds": "0.3", "vdss": "0.1"}}
    every_name = ["n.xdut.xota.xcascode_left.nsg13_lv_nmos", "n.xdut.xota.xcascode_right.nsg13_lv_nmos"]
    device = {"path": "xota.xcascode_left", "model": "sg13_lv_nmos"}
    with pytest.raises(HeadroomError):
        headroom.lookup(shown, "xdut", device, every_name)
