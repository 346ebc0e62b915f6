import math
from pathlib import Path

import numpy as np
import pytest

from measure import model_params
from measure.model_params import ParameterError
from test_loopgain import CM, DM, write_loop

RC_SLOPE_REAL_NS = 102.434

CASES = Path(__file__).parent / "cases"
VDD = 1.2
PERIOD = 25e-9


def gain_log(entries):
    """A log with the lines that gain.sp echoes, one (level, gain) a step and the offset at the zero level."""
    lines = []
    for level, gain in entries:
        lines += ["Using SPARSE 1.3 as Direct Linear Solver", f"output_diff_v = {level}"]
        if isinstance(level, float) and abs(level) < 0.01 or level == 0:
            lines.append("offset_mv = -0.42")
        lines += ["No. of Data Rows : 1", f"gain_db = {gain}"]
    return "\n".join(lines) + "\n"


# ota gain and offset

def test_gain_from_a_real_log():
    found = model_params.read_gain((CASES / "model_gain.log").read_text())
    assert found == {"ota_gain_neg_db": 54.6939, "ota_gain_mid_db": 55.2753, "ota_gain_pos_db": 54.6875,
                     "ota_offset_mv": 0.00126424}


def test_gain_keyed_by_the_level_reached():
    found = model_params.read_gain(gain_log([(0.3003, 51.0), (-0.2991, 49.0), (0.0004, 53.0)]))
    assert found["ota_gain_neg_db"] == 49.0
    assert found["ota_gain_mid_db"] == 53.0
    assert found["ota_gain_pos_db"] == 51.0
    assert found["ota_offset_mv"] == -0.42


@pytest.mark.parametrize("text", [
    gain_log([(-0.3, 49.0), (0.0, 53.0)]),
    gain_log([(-0.3, 49.0), (0.0, 53.0), (0.25, 51.0)]),
    gain_log([(-0.3, 49.0), (0.0, 53.0), (0.3, 51.0), (0.3, 52.0)]),
    gain_log([(-0.3, 49.0), (0.0, 53.0), (0.3, "nan")]),
    gain_log([(-0.3, 49.0), (0.0, 53.0), (0.3, "")]),
    gain_log([(-0.3, 49.0), (0.3, 51.0)]) + "output_diff_v = 0.1\ngain_db = 53\n",
    gain_log([(-0.3, 49.0), (0.0, 53.0), (0.3, 51.0)]).replace("offset_mv = -0.42", "offset_mv ="),
    "",
])
def test_gain_incomplete_or_garbled(text):
    with pytest.raises(ParameterError):
        model_params.read_gain(text)


# loop unity gain

@pytest.mark.parametrize("low_state, high_state", [(DM, CM), (CM, DM)])
def test_loop_takes_the_lower_state(tmp_path, low_state, high_state):
    write_loop(tmp_path, low_state, DM, "clock_low")
    write_loop(tmp_path, high_state, DM, "clock_high")
    assert model_params.read_loop(tmp_path)["loop_ugf_mhz"] == pytest.approx(10 * math.sqrt(3), rel=0.005)


def test_loop_state_missing(tmp_path):
    write_loop(tmp_path, DM, CM, "clock_low")
    with pytest.raises(ParameterError):
        model_params.read_loop(tmp_path)


def test_loop_garbled(tmp_path):
    write_loop(tmp_path, DM, CM, "clock_low")
    write_loop(tmp_path, DM, CM, "clock_high")
    (tmp_path / "loop_dm_i_clock_high.txt").write_text("frequency v(otap) v(otap)\n1e3 0.5 nan\n")
    with pytest.raises(ParameterError):
        model_params.read_loop(tmp_path)


# integrator time constant and dac ratio

FREQUENCY = np.logspace(5, 6, 11)


def write_complex(path, columns):
    header = ["frequency"] + [name for name in columns for _ in range(2)]
    parts = [FREQUENCY] + [part for value in columns.values() for part in (np.real(value), np.imag(value))]
    rows = np.column_stack(parts)
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def write_rc(folder, rc, ratio, sign=1, reference_sign=1):
    """The two ac runs of model_rc.sp for an ideal integrator of time constant rc and a dac path ratio times longer."""
    s = 2j * np.pi * FREQUENCY
    gain = sign / (s * rc)
    write_complex(folder / "model_rc_sensor.txt", {
        "v(outp)": 0.5 * gain, "v(outn)": -0.5 * gain,
        "v(sensorp)": 0.5 + 0 * s, "v(sensorn)": -0.5 + 0 * s,
    })
    drive = 0.4999 + 0 * s
    dac_gain = reference_sign * gain / ratio
    write_complex(folder / "model_rc_reference.txt", {
        "v(outp)": 0.5 * drive * dac_gain, "v(outn)": -0.5 * drive * dac_gain,
        "v(vrefp)": drive / 2, "v(vrefn)": -drive / 2,
    })


@pytest.mark.parametrize("rc, ratio", [(80e-9, 1.05), (120e-9, 0.97)])
def test_rc_and_ratio_known(tmp_path, rc, ratio):
    write_rc(tmp_path, rc, ratio)
    found = model_params.read_rc(tmp_path)
    assert found["rc_slope_ns"] == pytest.approx(rc * 1e9, rel=1e-6)
    assert found["dac_ratio"] == pytest.approx(ratio, rel=1e-6)


def test_integration_rc_takes_out_gain_and_bandwidth():
    # slope 101 (1 + 1/100) + 2 / (2 pi 0.25) at 40 dB and 250 MHz
    slope = 101 * 1.01 + 2 / (2 * math.pi * 0.25)
    assert model_params.integration_rc(slope, 1.0, 250.0, 40.0) == pytest.approx(101.0, rel=1e-9)
    assert model_params.integration_rc(slope, 1.0, 250.0, 80.0) == pytest.approx(101.99, abs=0.01)
    assert model_params.integration_rc(slope, 0.5, 250.0, 40.0) == pytest.approx(101.0 - 1 / (2 * math.pi * 0.25) / 1.01, rel=1e-9)


def test_rc_from_real_runs(tmp_path):
    for name in ("model_rc_sensor.txt", "model_rc_reference.txt"):
        (tmp_path / name).write_text((CASES / name).read_text())
    found = model_params.read_rc(tmp_path)
    assert found["rc_slope_ns"] == pytest.approx(RC_SLOPE_REAL_NS, abs=0.01)
    assert found["dac_ratio"] == pytest.approx(0.99837, abs=1e-5)


@pytest.mark.parametrize("sign, reference_sign", [(-1, -1), (1, -1)])
def test_rc_wrong_sign(tmp_path, sign, reference_sign):
    write_rc(tmp_path, 100e-9, 1.0, sign, reference_sign)
    with pytest.raises(ParameterError):
        model_params.read_rc(tmp_path)


def test_rc_missing_run(tmp_path):
    write_rc(tmp_path, 100e-9, 1.0)
    (tmp_path / "model_rc_reference.txt").unlink()
    with pytest.raises(ParameterError):
        model_params.read_rc(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "frequency v(outp) v(outp)\n1e5 0.1 0.2\n",
    "frequency v(outp) v(outp) v(outn) v(outn) v(sensorp) v(sensorp) v(sensorn) v(sensorn)\n5e5 1 2 3 nan 5 6 7 8\n",
    "frequency v(outp) v(outp) v(outn) v(outn) v(sensorp) v(sensorp) v(sensorn) v(sensorn)\n5e5 1 2 3 4 5 6 7\n",
    "Error: no such vector v(sensorp)\n",
])
def test_rc_garbled(tmp_path, text):
    write_rc(tmp_path, 100e-9, 1.0)
    (tmp_path / "model_rc_sensor.txt").write_text(text)
    with pytest.raises(ParameterError):
        model_params.read_rc(tmp_path)


# reset switch and decision time

def test_switch_from_a_real_log():
    assert model_params.read_switch((CASES / "model_switch.log").read_text()) == {"reset_ron_ohm": 575.386}


@pytest.mark.parametrize("text", ["ron_p = 5.75e2\n", "ron_ohm = \n", "ron_ohm = -3\n", "ron_ohm = 1\nron_ohm = 2\n"])
def test_switch_garbled(text):
    with pytest.raises(ParameterError):
        model_params.read_switch(text)


def test_decision_from_a_real_log():
    found = model_params.read_decision((CASES / "model_decision.log").read_text())
    assert found["comparator_delay_ns"] == pytest.approx(0.7474562)


@pytest.mark.parametrize("old, new", [
    ("down_q              =  7.353544e-10", ""),
    ("up_qb               =  7.474562e-10", "up_qb               =  failed"),
    ("decision_ns         =  7.47456e-01", "decision_ns         =  1.49491e+00"),
])
def test_decision_garbled(old, new):
    text = (CASES / "model_decision.log").read_text()
    assert old in text
    with pytest.raises(ParameterError):
        model_params.read_decision(text.replace(old, new))


# comparator offset

def test_held_decisions_from_a_real_log():
    text = (CASES / "model_offset.log").read_text()
    assert model_params.held_decision(text, "after_one", VDD) is True
    assert model_params.held_decision(text, "after_zero", VDD) is True
    swapped = text.replace("q_after_zero        =  1.199966e+00", "q_after_zero = 1.0e-6")
    swapped = swapped.replace("qb_after_zero       =  3.102003e-06", "qb_after_zero = 1.19")
    assert model_params.held_decision(swapped, "after_zero", VDD) is False


@pytest.mark.parametrize("q, qb", [(0.6, 0.6), (1.2, 1.2), (0.0, 0.0), ("", 1.2)])
def test_held_decision_unclean(q, qb):
    with pytest.raises(ParameterError):
        model_params.held_decision(f"q_after_one = {q}\nqb_after_one = {qb}\n", "after_one", VDD)


def comparator(after_one, after_zero):
    def decide(first, second):
        return first > after_one, second > after_zero
    return decide


@pytest.mark.parametrize("after_one, after_zero", [(1.37e-3, 0.83e-3), (-2.5e-3, -1.9e-3), (0.83e-3, 1.37e-3)])
def test_trip_points_known(after_one, after_zero):
    found = model_params.trip_points(comparator(after_one, after_zero))
    assert found[0] == pytest.approx(after_one, abs=0.05e-3)
    assert found[1] == pytest.approx(after_zero, abs=0.05e-3)


@pytest.mark.parametrize("after_one, after_zero", [(50e-3, 0.0), (0.0, -50e-3)])
def test_trip_point_out_of_range(after_one, after_zero):
    with pytest.raises(ParameterError):
        model_params.trip_points(comparator(after_one, after_zero))


def test_offset_and_slow_decision_through_the_deck_settings(monkeypatch):
    # trip points 1.4 mV after a one and 0.6 mV after a zero; the decision deck decides up after a zero
    decisions = []

    def run_bench(setting, bench, name, settings=None, outputs=()):
        if bench == "comparator.sp":
            decisions.append((float(settings["up_input"]), float(settings["down_input"])))
            edges = {"up_q": 1.1e-9, "up_qb": 1.3e-9, "down_q": 1.2e-9, "down_qb": 1.0e-9}
            return "".join(f"{edge} = {value}\n" for edge, value in edges.items()) + "decision_ns = 1.3\n"
        assert bench == "model_comparator_offset.sp"
        one = float(settings["after_one"]) > 1.4e-3
        zero = float(settings["after_zero"]) > 0.6e-3
        return "".join(f"q_{side} = {VDD if high else 0.0}\nqb_{side} = {0.0 if high else VDD}\n"
                       for side, high in (("after_one", one), ("after_zero", zero)))

    monkeypatch.setattr(model_params, "run_bench", run_bench)
    found = model_params.offset_job({"vdd": VDD})
    assert found["comparator_offset_mv"] == pytest.approx(1.0, abs=0.05)
    assert found["comparator_delay_1mv_ns"] == pytest.approx(1.3)
    assert len(decisions) == 1
    assert decisions[0][0] == pytest.approx(1.6e-3, abs=0.05e-3)
    assert decisions[0][1] == pytest.approx(0.4e-3, abs=0.05e-3)


# clock and feedback edges

def ramps(time, start, steps, width=100e-12):
    """A signal at start that moves to each (crossing time, level) with a linear edge centred on that time."""
    signal = np.full_like(time, start)
    level = start
    for at, new in steps:
        signal += (new - level) * np.clip((time - at + width / 2) / width, 0, 1)
        level = new
    return signal


def write_modulator(folder, bits, clkd=3.23e-9, rise=3.72e-9, fall=3.69e-9, bit_delay=3.4e-9, dac_sign=1,
                    skip_clkd=None, late_zero=0.0):
    """A model_modulator.txt for one bit a cycle, with the delays counted from each rising CLKC.

    late_zero delays CLKD, BIT and the dac together in every cycle that decides a zero.
    """
    first = PERIOD / 2
    time = np.arange(0, first + (len(bits) + 1) * PERIOD, 5e-12)
    edges = first + PERIOD * np.arange(len(bits) + 1)
    late = [0.0 if k >= len(bits) or bits[k] else late_zero for k in range(len(edges))]
    clock = ramps(time, 0.0, [(t + shift, level) for t in edges for shift, level in ((0, VDD), (PERIOD / 2, 0))])
    delayed = ramps(time, 0.0, [(t + clkd + late[k] + shift, level) for k, t in enumerate(edges) if k != skip_clkd
                                for shift, level in ((0, VDD), (PERIOD / 2, 0))])
    bit_steps, dac_steps = [], []
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            bit_steps.append((edges[k] + late[k] + bit_delay, VDD * bits[k]))
            dac_steps.append((edges[k] + late[k] + (rise if bits[k] else fall), dac_sign * (0.5 - bits[k])))
    bit = ramps(time, VDD * bits[0], bit_steps)
    dac = ramps(time, dac_sign * (0.5 - bits[0]), dac_steps)
    columns = {"v(xmodulator.clkc)": clock, "v(clkd)": delayed, "v(bit)": bit,
               "v(xmodulator.dacp)": 0.6 + dac / 2, "v(xmodulator.dacn)": 0.6 - dac / 2}
    rows = np.column_stack([time, *columns.values()])
    text = " ".join(["time", *columns]) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows)
    (folder / "model_modulator.txt").write_text(text + "\n")


PATTERN = [1, 1, 0, 0] * 5
START_LOG = "measure_from_s = 1.0E-07\n"


@pytest.mark.parametrize("rise, fall", [(3.72e-9, 3.69e-9), (3.60e-9, 3.90e-9)])
def test_edges_known(tmp_path, rise, fall):
    write_modulator(tmp_path, PATTERN, rise=rise, fall=fall)
    found = model_params.read_modulator(tmp_path, START_LOG, VDD)
    assert found["clkd_delay_ns"] == pytest.approx(3.23, abs=1e-4)
    assert found["dac_rise_ns"] == pytest.approx(rise * 1e9, abs=1e-4)
    assert found["dac_fall_ns"] == pytest.approx(fall * 1e9, abs=1e-4)
    assert found["dac_latest_ns"] == pytest.approx(max(rise, fall) * 1e9, abs=1e-4)
    assert found["dac_skew_ps"] == pytest.approx(abs(rise - fall) * 1e12, abs=0.1)


def test_skew_counted_from_clkd(tmp_path):
    # a later CLKD in every cycle moves both edges alike, and the skew stays that of the dac path
    write_modulator(tmp_path, PATTERN, clkd=3.40e-9, rise=3.90e-9, fall=3.80e-9)
    found = model_params.read_modulator(tmp_path, START_LOG, VDD)
    assert found["dac_skew_ps"] == pytest.approx(100.0, abs=0.1)


def test_decision_time_shared_by_both_edges(tmp_path):
    # zeros decided 0.12 ns later on average leave the dac path's own 30 ps between the edges, and the mean CLKD
    write_modulator(tmp_path, PATTERN, late_zero=0.24e-9)
    found = model_params.read_modulator(tmp_path, START_LOG, VDD)
    assert found["clkd_delay_ns"] == pytest.approx(3.23 + 0.12, abs=1e-3)
    assert found["dac_rise_ns"] == pytest.approx(3.72 + 0.12, abs=1e-3)
    assert found["dac_fall_ns"] == pytest.approx(3.69 + 0.12, abs=1e-3)
    assert found["dac_skew_ps"] == pytest.approx(30.0, abs=0.1)
    assert found["dac_latest_ns"] == pytest.approx(3.69 + 0.24, abs=1e-3)


def test_edges_latest_of_any_cycle(tmp_path):
    write_modulator(tmp_path, PATTERN)
    path = tmp_path / "model_modulator.txt"
    lines = path.read_text().split("\n")
    table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    time, dac = table[:, 0], table[:, 4] - table[:, 5]
    # one of the four rising bits after the start arrives 0.5 ns late, which moves the mean by a quarter of that
    crossing = np.flatnonzero((dac[1:] < 0) & (dac[:-1] >= 0))
    late = crossing[crossing * 5e-12 > 1.5e-7][0]
    shift = 100
    table[late - 20:late + shift + 20, 4:6] = table[late - 20 - shift:late + 20, 4:6]
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in table) + "\n")
    found = model_params.read_modulator(tmp_path, START_LOG, VDD)
    assert found["dac_latest_ns"] == pytest.approx(3.72 + 0.5, abs=1e-3)
    assert found["dac_rise_ns"] == pytest.approx(3.72 + 0.5 / 4, abs=1e-3)


def test_edges_before_the_start_ignored(tmp_path):
    write_modulator(tmp_path, [0, 1, 0, 1, 0, 1] + PATTERN, skip_clkd=2)
    found = model_params.read_modulator(tmp_path, "measure_from_s = 1.6E-07\n", VDD)
    assert found["dac_rise_ns"] == pytest.approx(3.72, abs=1e-4)


def test_edges_alternating(tmp_path):
    write_modulator(tmp_path, [1, 0] * 10)
    found = model_params.read_modulator(tmp_path, START_LOG, VDD)
    assert found["dac_rise_ns"] == pytest.approx(3.72, abs=1e-4)
    assert found["dac_fall_ns"] == pytest.approx(3.69, abs=1e-4)


@pytest.mark.parametrize("settings", [
    {"skip_clkd": 8},
    {"dac_sign": -1},
    {"bits": [1] * 20},
    {"bits": [1, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0, 1]},
])
def test_edges_wrong(tmp_path, settings):
    write_modulator(tmp_path, **{"bits": PATTERN, **settings})
    with pytest.raises(ParameterError):
        model_params.read_modulator(tmp_path, START_LOG, VDD)


@pytest.mark.parametrize("log", ["", "measure_from_s = \n", START_LOG + START_LOG])
def test_edges_without_start(tmp_path, log):
    write_modulator(tmp_path, PATTERN)
    with pytest.raises(ParameterError):
        model_params.read_modulator(tmp_path, log, VDD)


def test_edges_table_garbled(tmp_path):
    write_modulator(tmp_path, PATTERN)
    path = tmp_path / "model_modulator.txt"
    path.write_text(path.read_text().replace("v(clkd)", "v(clk)"))
    with pytest.raises(ParameterError):
        model_params.read_modulator(tmp_path, START_LOG, VDD)
    path.write_text("time v(xmodulator.clkc)\n0 0.1\n1e-9 nan?\n")
    with pytest.raises(ParameterError):
        model_params.read_modulator(tmp_path, START_LOG, VDD)
    path.unlink()
    with pytest.raises(ParameterError):
        model_params.read_modulator(tmp_path, START_LOG, VDD)


# decks and runs

def test_deck_sets_parameters_and_includes():
    text = model_params.deck("model_comparator_offset.sp", "/h.spice", "/n.spice", {"after_one": "1.5e-03"})
    lines = text.split("\n")
    assert lines[0].startswith("comparator decisions")
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert ".param after_one=1.5e-03" in lines
    assert ".param after_zero=0" in lines


def test_deck_includes_made_absolute():
    text = model_params.deck("model_modulator.sp", "/h.spice", "/n.spice", extra=(".param vdd=1.08",))
    included = [line.split()[1] for line in text.split("\n") if line.lower().startswith(".include")]
    assert included[:2] == ["/h.spice", "/n.spice"]
    assert Path(included[2]) == model_params.ROOT / "circuits" / "modulator.sp"
    assert ".param vdd=1.08" in text.split("\n")


def test_deck_unknown_parameter():
    with pytest.raises(ParameterError):
        model_params.deck("model_comparator_offset.sp", "/h.spice", "/n.spice", {"after_two": "0"})


def test_vdd_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    assert model_params.vdd_lines(header, 1.2) == ()
    with pytest.raises(ParameterError):
        model_params.vdd_lines(header, 1.08)
    header.write_text(".temp 27\n")
    assert model_params.vdd_lines(header, 1.08) == (".param vdd=1.08",)


def write_netlist(path, cells):
    path.write_text("".join(f".subckt {cell} A B VDD VSS\n.ends {cell}\n" for cell in cells))


def test_cells_checked(tmp_path):
    netlist = tmp_path / "cells.spice"
    write_netlist(netlist, model_params.CELLS)
    model_params.check_cells(netlist)
    write_netlist(netlist, [cell for cell in model_params.CELLS if cell != "sg13g2_buf_4"])
    with pytest.raises(ParameterError, match="sg13g2_buf_4"):
        model_params.check_cells(netlist)


@pytest.mark.parametrize("line", [
    "Error: measure  bad  trig(TRIG) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"vdd\"",
    "tran simulation(s) aborted",
    "both                =   failed",
])
def test_log_errors(line):
    with pytest.raises(ParameterError):
        model_params.check_log("deck", f"Note: Starting dynamic gmin stepping\n{line}\nNo. of Data Rows : 1\n")


def test_log_warnings_pass():
    model_params.check_log("deck", (CASES / "model_gain.log").read_text()
                           + "OSDI(debug) n.xdut.xrinp1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"
                           + "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                           + "OSDI(debug) n.xdut.x242.nr1: WARNINGWarning: Dynamic gmin stepping failed\n")


def test_log_error_after_a_warning_fails():
    with pytest.raises(ParameterError):
        model_params.check_log("deck", "OSDI(debug) n.xdut.x242.nr1: WARNING: V(i1,c) voltage is greater\n"
                                       "Error: Transient op failed, timestep too small\n")


def fake_ngspice(folder, script):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    tool = bin_folder / "ngspice"
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    return bin_folder


@pytest.mark.parametrize("script", [
    "echo 'Error: no such vector v(q)'\n",
    "echo 'Error: no such vector v(q)' >&2\n: > deck.txt\n",
    "echo 'ron_ohm = 1'\nexit 1\n",
    "echo 'ron_ohm = 1'\n",
])
def test_simulate_fails(tmp_path, monkeypatch, script):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path, script)))
    with pytest.raises(ParameterError):
        model_params.simulate({"folder": tmp_path}, "deck", "title\n.end\n", outputs=("deck.txt",))


def test_simulate_returns_the_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path, "echo 'ron_ohm = 575'\n: > deck.txt\n")))
    log = model_params.simulate({"folder": tmp_path}, "deck", "title\n.end\n", outputs=("deck.txt",))
    assert model_params.read_switch(log) == {"reset_ron_ohm": 575.0}
    assert (tmp_path / "deck.sp").read_text() == "title\n.end\n"


def test_simulate_keeps_notes_out_of_the_figures(tmp_path, monkeypatch):
    script = "printf 'ron_' ; echo 'Note: Starting dynamic gmin stepping' >&2 ; echo 'ohm = 575'\n: > deck.txt\n"
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path, script)))
    log = model_params.simulate({"folder": tmp_path}, "deck", "title\n.end\n", outputs=("deck.txt",))
    assert model_params.read_switch(log) == {"reset_ron_ohm": 575.0}
    assert "gmin" in (tmp_path / "deck.err").read_text()


def test_simulate_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ParameterError, match="ngspice"):
        model_params.simulate({"folder": tmp_path}, "deck", "title\n.end\n")


# the whole program

VALUES = {name: 1.0 + 0.5 * k for k, name in enumerate(model_params.NAMES)}


def environment(folder):
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(".temp -40\n.param vdd=1.08\n")
    write_netlist(netlist, model_params.CELLS)
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-40", "SIGNOFF_SEED": ""}


def jobs(values, failing=None):
    def job(names):
        def run(setting):
            if failing in names:
                raise ParameterError("the deck failed")
            return {name: values[name] for name in names if name in values}
        return run

    names = list(model_params.NAMES)
    return [("first", job(names[:6])), ("second", job(names[6:]))]


def test_main_writes_every_parameter(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model_params, "JOBS", jobs(VALUES))
    target = tmp_path / "params.txt"
    assert model_params.main(["model_params", str(target)], environment(tmp_path)) == 0
    lines = target.read_text().split("\n")
    assert lines[:3] == ["# corner ss_cold", "# vdd 1.08", "# temp -40"]
    assert lines[3:-1] == [f"{name} {VALUES[name]:g}" for name in model_params.NAMES]
    printed = capsys.readouterr().out.split("\n")
    assert printed[:-1] == [f"{name} = {VALUES[name]:g}" for name in model_params.NAMES]


@pytest.mark.parametrize("values, failing", [
    (VALUES, "rc_ns"),
    ({name: value for name, value in VALUES.items() if name != "dac_fall_ns"}, None),
    ({**VALUES, "comparator_offset_mv": float("nan")}, None),
])
def test_main_fails_without_a_file(tmp_path, monkeypatch, capsys, values, failing):
    monkeypatch.setattr(model_params, "JOBS", jobs(values, failing))
    target = tmp_path / "params.txt"
    target.write_text("stale\n")
    assert model_params.main(["model_params", str(target)], environment(tmp_path)) != 0
    assert not target.exists()
    out, err = capsys.readouterr()
    assert "model_params:" in err
    assert "nan" not in out


def test_main_without_environment(tmp_path, monkeypatch):
    monkeypatch.setattr(model_params, "JOBS", jobs(VALUES))
    setting = environment(tmp_path)
    del setting["SIGNOFF_HEADER"]
    assert model_params.main(["model_params", str(tmp_path / "params.txt")], setting) != 0
    assert not (tmp_path / "params.txt").exists()


def test_main_without_kit_cells(tmp_path, monkeypatch):
    monkeypatch.setattr(model_params, "JOBS", jobs(VALUES))
    setting = environment(tmp_path)
    write_netlist(Path(setting["SIGNOFF_NETLIST"]), ["integrator", "comparator", "tspc_dff", "feedback_dac"])
    assert model_params.main(["model_params", str(tmp_path / "params.txt")], setting) != 0
    assert not (tmp_path / "params.txt").exists()


def test_main_usage(tmp_path):
    assert model_params.main(["model_params"], environment(tmp_path)) != 0
