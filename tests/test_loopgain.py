import math

import numpy as np
import pytest

from measure import loopgain

FREQUENCY = np.logspace(3, 10, 561)


def two_pole(a0, f1, f2):
    s = 2j * np.pi * FREQUENCY
    return a0 / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def probe_runs(gain):
    """The voltage and current runs that benches/loop.sp records for a loop of return ratio gain.

    The driver side is a 1 kohm output with a controlled current, the load side 1 pF with 100 kohm,
    so neither injection alone gives the loop gain.
    """
    s = 2j * np.pi * FREQUENCY
    driver, load = 1e-3 + 0 * s, 1e-5 + s * 1e-12
    control = gain * (driver + load)

    probe_v = driver / (control + driver + load)
    voltage = {"driver_v": probe_v - 1, "probe_v": probe_v, "inj_i": -load * probe_v, "met_i": load * probe_v}
    node = 1 / (control + driver + load)
    current = {"driver_v": node, "probe_v": node, "inj_i": (control + driver) * node, "met_i": load * node}
    return voltage, current


def write_run(path, values, sign):
    names = {"driver_v": ("v(otap)", "v(otan)"), "probe_v": ("v(probep)", "v(proben)"),
             "inj_i": ("i(vinjp)", "i(vinjn)"), "met_i": ("i(vmetp)", "i(vmetn)")}
    header, columns = ["frequency"], [FREQUENCY]
    for key, (p, n) in names.items():
        for name, share in ((p, 0.5), (n, 0.5 * sign)):
            header += [name, name]
            columns += [(share * values[key]).real, (share * values[key]).imag]
    rows = np.column_stack(columns)
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def write_loop(folder, dm_gain, cm_gain, state="clock_low"):
    for mode, gain, sign in (("dm", dm_gain, -1), ("cm", cm_gain, 1)):
        voltage, current = probe_runs(gain)
        write_run(folder / f"loop_{mode}_v_{state}.txt", voltage, sign)
        write_run(folder / f"loop_{mode}_i_{state}.txt", current, sign)


# 45 degrees at 100 MHz: second pole at the crossing, a0 f1 = sqrt(2) f2
DM = two_pole(math.sqrt(2) * 1e5, 1e3, 1e8)
# 30 degrees at 17.32 MHz: crossing at sqrt(3) f2, a0 f1 = 2 sqrt(3) f2
CM = two_pole(2 * math.sqrt(3) * 1e4, 1e3, 1e7)


def test_two_pole_loops(tmp_path):
    write_loop(tmp_path, DM, CM)
    figures = loopgain.measure(tmp_path, "clock_low")
    assert figures["ugf_mhz"] == pytest.approx(100, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(45.0, abs=0.3)
    assert figures["cm_ugf_mhz"] == pytest.approx(10 * math.sqrt(3), rel=0.005)
    assert figures["cm_pm_deg"] == pytest.approx(30.0, abs=0.3)


def test_modes_not_swapped(tmp_path):
    write_loop(tmp_path, CM, DM)
    figures = loopgain.measure(tmp_path, "clock_low")
    assert figures["ugf_mhz"] == pytest.approx(10 * math.sqrt(3), rel=0.005)
    assert figures["cm_pm_deg"] == pytest.approx(45.0, abs=0.3)


def test_combiner_is_exact():
    voltage, current = probe_runs(DM)
    tv = -voltage["driver_v"] / voltage["probe_v"]
    ti = current["inj_i"] / current["met_i"]
    assert np.allclose(loopgain.combine(tv, ti), DM, rtol=1e-9)
    assert not np.allclose(tv, DM, rtol=0.01)
    assert not np.allclose(ti, DM, rtol=0.01)


def test_positive_feedback_has_no_margin():
    _, pm = loopgain.margins(FREQUENCY, -DM)
    assert pm == pytest.approx(-135.0, abs=0.3)


def piecewise(points, phases):
    """A gain with straight dB segments between (frequency, dB) points, and a phase for each segment."""
    log_f = np.log10(FREQUENCY)
    db = np.interp(log_f, [math.log10(f) for f, _ in points], [g for _, g in points])
    phase = np.select([log_f < 6.5, log_f >= 6.5], phases)
    return 10 ** (db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("phases, worst", [((-100, -150), 30), ((-150, -100), 30), ((-120, -95), 60)])
def test_two_crossings(phases, worst):
    gain = piecewise([(1e3, 20), (1e6, -6), (1e7, 6), (1e9, -20), (1e10, -30)], phases)
    ugf, pm = loopgain.margins(FREQUENCY, gain)
    assert ugf == pytest.approx(10 ** (7 + 6 / 26 * 2), rel=0.005)
    assert pm == pytest.approx(worst, abs=0.01)


def test_rising_crossing_ignored():
    gain = piecewise([(1e3, -20), (1e5, 10), (1e8, 10), (1e10, -30)], (90, -120))
    ugf, pm = loopgain.margins(FREQUENCY, gain)
    assert ugf == pytest.approx(10 ** (8 + 10 / 40 * 2), rel=0.005)
    assert pm == pytest.approx(60, abs=0.01)


def test_no_crossing_raises():
    with pytest.raises(ValueError):
        loopgain.margins(FREQUENCY, 0.5 * DM / DM)


def test_missing_file_raises(tmp_path):
    write_loop(tmp_path, DM, CM)
    (tmp_path / "loop_cm_i_clock_low.txt").unlink()
    with pytest.raises(FileNotFoundError):
        loopgain.measure(tmp_path, "clock_low")


@pytest.mark.parametrize("text", [
    "",
    "frequency v(otap) v(otap)\n1e3 0.5 nan\n1e4 0.5 0.1\n",
    "frequency v(otap) v(otap)\n1e3 0.5 0.1\n1e4 0.5\n",
    "frequency v(otap) v(otap)\n1e3 0.5 0.1\n1e4 0.5 0.2\n",
    "Error: no such vector\n",
])
def test_garbled_file_raises(tmp_path, text):
    write_loop(tmp_path, DM, CM)
    (tmp_path / "loop_dm_v_clock_low.txt").write_text(text)
    with pytest.raises(ValueError):
        loopgain.measure(tmp_path, "clock_low")


def test_both_clock_states_printed(tmp_path, capsys):
    write_loop(tmp_path, DM, CM, "clock_low")
    write_loop(tmp_path, CM, DM, "clock_high")
    loopgain.main(["loopgain", str(tmp_path)])
    lines = capsys.readouterr().out.split("\n")
    ugf = [float(line.split("=")[1]) for line in lines if line.startswith("ugf_mhz")]
    assert ugf == pytest.approx([100, 10 * math.sqrt(3)], rel=0.005)


def test_missing_clock_state_raises(tmp_path):
    write_loop(tmp_path, DM, CM, "clock_high")
    with pytest.raises(FileNotFoundError):
        loopgain.main(["loopgain", str(tmp_path)])
