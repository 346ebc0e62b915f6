import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import loopgain
from measure.conversion import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

NAMES = (
    "ota_gain_neg_db",
    "ota_gain_mid_db",
    "ota_gain_pos_db",
    "ota_offset_mv",
    "loop_ugf_mhz",
    "rc_ns",
    "dac_ratio",
    "reset_ron_ohm",
    "comparator_offset_mv",
    "comparator_delay_ns",
    "comparator_delay_1mv_ns",
    "clkd_delay_ns",
    "dac_rise_ns",
    "dac_fall_ns",
    # figures for the rows, which the model does not read
    "dac_latest_ns",
    "dac_skew_ps",
)
CELLS = ("integrator", "comparator", "tspc_dff", "feedback_dac", "clkd_generator", "sg13g2_buf_4", "sg13g2_buf_2",
         "sg13g2_inv_2", "sg13g2_dlygate4sd3_1")

WORKERS = 4

GAIN_LEVELS_V = {"ota_gain_neg_db": -0.3, "ota_gain_mid_db": 0.0, "ota_gain_pos_db": 0.3}
LEVEL_TOLERANCE_V = 0.02
RC_FREQUENCY_HZ = 5e5
INTEGRATOR_PHASE_TOLERANCE_DEG = 45.0
RATIO_PHASE_TOLERANCE_DEG = 2.0
TRIP_SPAN_V = 0.04
TRIP_STEPS = 11
SLOW_OVERDRIVE_V = 1e-3
CLEAN_LEVEL = 0.2
MIN_EDGES = 3

# a failed gmin or source stepping is a warning that ngspice recovers from, and reports as an error when it can't
# the kit's osdi models print their own warnings unterminated, so a warning can start in the middle of a line
FATAL = re.compile(r"(?im)^(?!.*warning:).*(\berror\b|\babort|timestep too small|\bfailed\b).*$")


class ParameterError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ParameterError(f"{what} reads {text.strip()!r}, not a number") from None
    if not math.isfinite(value):
        raise ParameterError(f"{what} is {value}")
    return value


def printed(log, name):
    """Every value printed as `name = value`, in order, as text."""
    return re.findall(rf"(?m)^\s*{re.escape(name)}\s*=[ \t]*(\S*)", log)


def printed_once(log, name):
    found = printed(log, name)
    if len(found) != 1:
        raise ParameterError(f"{name} is printed {len(found)} times, not once")
    return number(found[0], name)


# decks

def deck(bench, header, netlist, settings=None, extra=()):
    """A bench behind the sign-off header and netlist, with its includes made absolute and some parameters set."""
    path = BENCHES / bench
    title, _, body = path.read_text().partition("\n")
    for name, value in (settings or {}).items():
        body, count = re.subn(rf"(?m)^\.param\s+{re.escape(name)}\s*=.*$", f".param {name}={value}", body)
        if count != 1:
            raise ParameterError(f"{path} has {count} lines .param {name}, not one")

    def absolute(match):
        return match.group(1) + str((path.parent / match.group(2)).resolve())

    body = re.sub(r"(?mi)^(\.include\s+)(\S+)", absolute, body)
    return "\n".join([title, f".include {header}", f".include {netlist}", *extra, body])


def check_cells(netlist):
    text = Path(netlist).read_text()
    defined = {name.lower() for name in re.findall(r"(?mi)^\s*\.subckt\s+(\S+)", text)}
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise ParameterError(f"{netlist} defines no {', '.join(missing)}; the bench's cell list must name them")


def vdd_lines(header, vdd):
    """Nothing when the header sets vdd as the corner does, else the line that sets it."""
    found = re.findall(r"(?mi)^\s*\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text())
    if not found:
        return (f".param vdd={vdd}",)
    if abs(number(found[-1], "the header's vdd") - vdd) > 1e-9:
        raise ParameterError(f"{header} sets vdd to {found[-1]}, the corner to {vdd}")
    return ()


def simulate(setting, name, text, outputs=()):
    """Runs one deck in the work folder and returns what it printed on its standard output."""
    folder = setting["folder"]
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log_path, notes_path = folder / f"{name}.log", folder / f"{name}.err"
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # ngspice's notes on stderr can land inside a half-written line of stdout, so the two are kept apart
    try:
        with log_path.open("w") as log, notes_path.open("w") as notes:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=notes,
                                    env=environment)
    except FileNotFoundError:
        raise ParameterError("ngspice is not on the path") from None
    log = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise ParameterError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    check_log(name, log)
    check_log(name, notes_path.read_text(errors="replace"))
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise ParameterError(f"{name} wrote no {', '.join(missing)}")
    return log


def check_log(name, log):
    fatal = FATAL.search(log)
    if fatal:
        raise ParameterError(f"{name}: {fatal.group(0).strip()}")


def run_bench(setting, bench, name, settings=None, outputs=()):
    text = deck(bench, setting["header"], setting["netlist"], settings, setting["extra"])
    return simulate(setting, name, text, outputs)


# ota gain and offset

def read_gain(log):
    """Gain at each forced output level, keyed by the level that the servo reached, and the offset at zero."""
    found, offsets, level = {}, [], None
    for name, text in re.findall(r"(?m)^\s*(output_diff_v|offset_mv|gain_db)\s*=[ \t]*(\S*)", log):
        value = number(text, name)
        if name == "output_diff_v":
            level = value
        elif name == "offset_mv":
            if level is None or abs(level) > LEVEL_TOLERANCE_V:
                raise ParameterError(f"offset_mv printed away from zero output ({level} V)")
            offsets.append(value)
        else:
            if level is None:
                raise ParameterError("gain_db printed before its output level")
            key = min(GAIN_LEVELS_V, key=lambda k: abs(GAIN_LEVELS_V[k] - level))
            if abs(GAIN_LEVELS_V[key] - level) > LEVEL_TOLERANCE_V:
                raise ParameterError(f"the output sat at {level} V, away from every level under test")
            if key in found:
                raise ParameterError(f"two gains at {GAIN_LEVELS_V[key]} V output")
            found[key] = value
            level = None
    missing = [GAIN_LEVELS_V[key] for key in GAIN_LEVELS_V if key not in found]
    if missing:
        raise ParameterError(f"no gain at {', '.join(f'{level} V' for level in missing)} output")
    if len(offsets) != 1:
        raise ParameterError(f"offset_mv is printed {len(offsets)} times, not once")
    return {**found, "ota_offset_mv": offsets[0]}


def gain_job(setting):
    return read_gain(run_bench(setting, "gain.sp", "model_gain"))


# loop unity gain

def read_loop(folder):
    """The lower unity-gain frequency of the two comparator clock states."""
    try:
        found = [loopgain.measure(folder, state)["ugf_mhz"] for state in loopgain.STATES]
    except (OSError, ValueError) as error:
        raise ParameterError(f"loop: {error}") from None
    return {"loop_ugf_mhz": min(found)}


def loop_job(setting):
    outputs = [f"loop_{mode}_{state}.txt" for mode in ("dm_v", "dm_i", "cm_v", "cm_i") for state in loopgain.STATES]
    run_bench(setting, "loop.sp", "model_loop", outputs=outputs)
    return read_loop(setting["folder"])


# integrator time constant and dac ratio

def read_complex(path, names):
    """Frequency and the complex columns of an ac wrdata file, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    pairs = header[1:]
    if not header or header[0] != "frequency" or len(pairs) % 2 or pairs[::2] != pairs[1::2]:
        raise ParameterError(f"{path} has no header of complex vectors")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ParameterError(f"{path}: {error}") from None
    if data.ndim != 2 or len(data) < 1 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise ParameterError(f"{path} does not hold {len(header)} finite columns")
    columns = {pairs[2 * k]: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(pairs) // 2)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise ParameterError(f"{path} has no {', '.join(missing)}")
    return data[:, 0], columns


def read_rc(folder):
    """(Rs + Rin) Cint from the sensor drive, and the dac path against the input path from the reference drive."""
    frequency, sensor = read_complex(folder / "model_rc_sensor.txt", ("v(outp)", "v(outn)", "v(sensorp)", "v(sensorn)"))
    frequency_reference, reference = read_complex(folder / "model_rc_reference.txt",
                                                  ("v(outp)", "v(outn)", "v(vrefp)", "v(vrefn)"))
    if len(frequency) != len(frequency_reference) or not np.allclose(frequency, frequency_reference):
        raise ParameterError("the sensor and reference runs have different frequencies")
    k = int(np.argmin(np.abs(np.log(frequency / RC_FREQUENCY_HZ))))
    if abs(frequency[k] / RC_FREQUENCY_HZ - 1) > 0.05:
        raise ParameterError(f"no point near {RC_FREQUENCY_HZ:g} Hz")

    from_sensor = (sensor["v(outp)"][k] - sensor["v(outn)"][k]) / (sensor["v(sensorp)"][k] - sensor["v(sensorn)"][k])
    from_reference = ((reference["v(outp)"][k] - reference["v(outn)"][k])
                      / (reference["v(vrefp)"][k] - reference["v(vrefn)"][k]))

    # a positive input raises OUTP - OUTN, so the integrator lags by 90 degrees, less its leak
    phase = math.degrees(np.angle(from_sensor))
    if abs(phase + 90) > INTEGRATOR_PHASE_TOLERANCE_DEG:
        raise ParameterError(f"the integrator's phase at {frequency[k]:.4g} Hz is {phase:.1f} degrees, not near -90")
    ratio = from_sensor / from_reference
    if abs(math.degrees(np.angle(ratio))) > RATIO_PHASE_TOLERANCE_DEG:
        raise ParameterError(f"the dac and input paths differ by {math.degrees(np.angle(ratio)):.1f} degrees")

    # the imaginary part of 1 / H is the slope term of the integrator, whatever its leak
    slope = (1 / from_sensor).imag / (2 * math.pi * frequency[k])
    return {"rc_slope_ns": 1e9 * slope, "dac_ratio": abs(ratio)}


def integration_rc(slope_ns, ratio, ugf_mhz, gain_db):
    """(Rs + Rin) Cint from the measured slope term rc (1 + 1/a) + (1 + 1/ratio) / omega of the model's equation."""
    omega_per_ns = 2 * math.pi * ugf_mhz * 1e-3
    return (slope_ns - (1 + 1 / ratio) / omega_per_ns) / (1 + 10 ** (-gain_db / 20))


def rc_job(setting):
    run_bench(setting, "model_rc.sp", "model_rc", outputs=("model_rc_sensor.txt", "model_rc_reference.txt"))
    return read_rc(setting["folder"])


# reset switch

def read_switch(log):
    ron = printed_once(log, "ron_ohm")
    if ron <= 0:
        raise ParameterError(f"ron_ohm is {ron}")
    return {"reset_ron_ohm": ron}


def switch_job(setting):
    return read_switch(run_bench(setting, "reset_switch.sp", "model_switch"))


# comparator decision time

def read_decision(log):
    """The slowest of the four output edges, checked against the deck's own figure."""
    edges = [printed_once(log, name) for name in ("up_q", "up_qb", "down_q", "down_qb")]
    if min(edges) <= 0:
        raise ParameterError(f"an output edge came {min(edges):.4g} s after the clock")
    slowest = max(edges) * 1e9
    stated = printed_once(log, "decision_ns")
    if abs(stated - slowest) > 1e-4 * slowest:
        raise ParameterError(f"decision_ns reads {stated}, the slowest edge {slowest:.6g} ns")
    return {"comparator_delay_ns": slowest}


def decision_job(setting):
    return read_decision(run_bench(setting, "comparator.sp", "model_decision"))


# comparator offset

def held_decision(log, side, vdd):
    q, qb = printed_once(log, f"q_{side}"), printed_once(log, f"qb_{side}")
    low, high = CLEAN_LEVEL * vdd, (1 - CLEAN_LEVEL) * vdd
    if q > high and qb < low:
        return True
    if q < low and qb > high:
        return False
    raise ParameterError(f"the comparator held no clean decision {side.replace('_', ' ')} (Q {q:.3g} V, QB {qb:.3g} V)")


def trip_points(decide, span=TRIP_SPAN_V, steps=TRIP_STEPS):
    """Inputs at which the decision turns, after a one and after a zero, by bisection of both at once.

    decide(after_one, after_zero) gives the two decisions, True for a one.
    """
    low, high = [-span, -span], [span, span]
    for _ in range(steps):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        for side, one in enumerate(decide(*middle)):
            if one:
                high[side] = middle[side]
            else:
                low[side] = middle[side]
    for side, name in enumerate(("after a one", "after a zero")):
        if low[side] == -span or high[side] == span:
            raise ParameterError(f"the trip point {name} lies outside +-{span * 1e3:g} mV")
    return [(a + b) / 2 for a, b in zip(low, high)]


def comparator_trips(setting, prefix):
    """The comparator's trip points after a one and after a zero, in volts, from runs of the offset deck."""
    runs = iter(range(TRIP_STEPS))

    def decide(after_one, after_zero):
        name = f"{prefix}_{next(runs)}"
        settings = {"after_one": f"{after_one:.9e}", "after_zero": f"{after_zero:.9e}"}
        log = run_bench(setting, "model_comparator_offset.sp", name, settings)
        return held_decision(log, "after_one", setting["vdd"]), held_decision(log, "after_zero", setting["vdd"])

    return trip_points(decide)


def offset_job(setting):
    """The offset, the mean of the two trip points, and the decision time at 1 mV beyond each of them."""
    after_one, after_zero = comparator_trips(setting, "model_offset")
    # the decision deck decides up after a zero and down after a one
    settings = {"up_input": f"{after_zero + SLOW_OVERDRIVE_V:.9e}", "down_input": f"{after_one - SLOW_OVERDRIVE_V:.9e}"}
    slow = read_decision(run_bench(setting, "comparator.sp", "model_decision_1mv", settings))
    return {"comparator_offset_mv": 1e3 * (after_one + after_zero) / 2,
            "comparator_delay_1mv_ns": slow["comparator_delay_ns"]}


# clock and feedback edges

def crossings(time, signal, level, rising):
    """Interpolated times at which signal passes level in one direction."""
    above = signal > level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def edge_delays(time, clock, delayed_clock, bit, dac, vdd, start):
    """Delays from the rising comparator clock to CLKD and to the dac crossing of each bit edge, after start.

    The dac delays are the mean CLKD delay plus the mean delay from CLKD of each edge. The latest dac crossing of
    any cycle, and the difference between the two edges' delays from CLKD, are figures for the rows.
    dac is DACP - DACN, which a one pulls negative.
    """
    threshold = vdd / 2
    edges = crossings(time, clock, threshold, True)
    edges = edges[edges >= start]
    delayed = crossings(time, delayed_clock, threshold, True)
    bit_rises, bit_falls = crossings(time, bit, threshold, True), crossings(time, bit, threshold, False)
    dac_falls, dac_rises = crossings(time, dac, 0.0, False), crossings(time, dac, 0.0, True)

    clkd_delays, latest = [], []
    from_clkd = {"dac_rise_ns": [], "dac_fall_ns": []}
    for begin, end in zip(edges[:-1], edges[1:]):
        def inside(times):
            return times[(times > begin) & (times <= end)] - begin

        clkd = inside(delayed)
        if len(clkd) != 1:
            raise ParameterError(f"CLKD rose {len(clkd)} times in the cycle from {begin * 1e9:.2f} ns")
        clkd_delays.append(clkd[0])

        ones, zeros = inside(dac_falls), inside(dac_rises)
        if len(ones) + len(zeros) > 1:
            raise ParameterError(f"the dac output crossed zero {len(ones) + len(zeros)} times in the cycle from "
                                 f"{begin * 1e9:.2f} ns")
        if len(ones) != len(inside(bit_rises)) or len(zeros) != len(inside(bit_falls)):
            raise ParameterError(f"the dac output and BIT disagree in the cycle from {begin * 1e9:.2f} ns")
        from_clkd["dac_rise_ns"].extend(ones - clkd[0])
        from_clkd["dac_fall_ns"].extend(zeros - clkd[0])
        latest.extend([*ones, *zeros])

    for name, delays in {"clkd_delay_ns": clkd_delays, **from_clkd}.items():
        if len(delays) < MIN_EDGES:
            raise ParameterError(f"{len(delays)} edges for {name} after {start * 1e9:.1f} ns, {MIN_EDGES} needed")
    clkd_mean = float(np.mean(clkd_delays))
    rise, fall = (float(np.mean(from_clkd[name])) for name in ("dac_rise_ns", "dac_fall_ns"))
    return {"clkd_delay_ns": 1e9 * clkd_mean, "dac_rise_ns": 1e9 * (clkd_mean + rise),
            "dac_fall_ns": 1e9 * (clkd_mean + fall), "dac_latest_ns": 1e9 * max(latest),
            "dac_skew_ps": 1e12 * abs(rise - fall)}


def read_modulator(folder, log, vdd):
    start = printed_once(log, "measure_from_s")
    try:
        table = read_table(folder / "model_modulator.txt")
    except MeasurementError as error:
        raise ParameterError(str(error)) from None
    names = ("xmodulator.clkc", "clkd", "bit", "xmodulator.dacp", "xmodulator.dacn")
    missing = [name for name in names if name not in table]
    if missing:
        raise ParameterError(f"model_modulator.txt has no {', '.join(missing)}")
    dac = table["xmodulator.dacp"] - table["xmodulator.dacn"]
    return edge_delays(table["time"], table["xmodulator.clkc"], table["clkd"], table["bit"], dac, vdd, start)


def modulator_job(setting):
    log = run_bench(setting, "model_modulator.sp", "model_modulator", outputs=("model_modulator.txt",))
    return read_modulator(setting["folder"], log, setting["vdd"])


# longest first, so that the four workers finish together
JOBS = (
    ("modulator", modulator_job),
    ("comparator offset", offset_job),
    ("loop", loop_job),
    ("comparator decision", decision_job),
    ("gain", gain_job),
    ("switch", switch_job),
    ("rc", rc_job),
)


def read_setting(environment):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise ParameterError(f"{', '.join(missing)} not set")
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = Path(environment["SIGNOFF_HEADER"]).resolve(), Path(environment["SIGNOFF_NETLIST"]).resolve()
    for path in (folder, header, netlist):
        if not path.exists():
            raise ParameterError(f"{path} is missing")
    vdd = number(environment["SIGNOFF_VDD"], "SIGNOFF_VDD")
    check_cells(netlist)
    return {
        "folder": folder,
        "header": header,
        "netlist": netlist,
        "corner": environment["SIGNOFF_CORNER"],
        "vdd": vdd,
        "temp": number(environment["SIGNOFF_TEMP"], "SIGNOFF_TEMP"),
        "extra": vdd_lines(header, vdd),
    }


def extract(setting, jobs=None):
    """Every parameter, and the reason for each job that failed."""
    values, errors = {}, []
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [(name, pool.submit(job, setting)) for name, job in jobs or JOBS]
        for name, future in futures:
            try:
                values.update(future.result())
            except (ParameterError, MeasurementError, OSError, ValueError) as error:
                errors.append(f"{name}: {error}")
    if all(name in values for name in ("rc_slope_ns", "dac_ratio", "loop_ugf_mhz", "ota_gain_mid_db")):
        values["rc_ns"] = integration_rc(values["rc_slope_ns"], values["dac_ratio"], values["loop_ugf_mhz"],
                                         values["ota_gain_mid_db"])
    values.pop("rc_slope_ns", None)
    for name in NAMES:
        if name not in values:
            errors.append(f"{name} was not measured")
        elif not math.isfinite(values[name]):
            errors.append(f"{name} is {values[name]}")
            del values[name]
    return values, errors


def main(argv, environment=os.environ):
    if len(argv) != 2:
        print("usage: python3 -m measure.model_params PARAMS_FILE", file=sys.stderr)
        return 2
    target = Path(argv[1])
    target.unlink(missing_ok=True)
    try:
        setting = read_setting(environment)
    except ParameterError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1

    values, errors = extract(setting)
    for name in NAMES:
        if name in values:
            print(f"{name} = {values[name]:.6g}")
    if errors:
        for error in errors:
            print(f"model_params: {error}", file=sys.stderr)
        return 1

    lines = [f"# corner {setting['corner']}", f"# vdd {setting['vdd']:g}", f"# temp {setting['temp']:g}"]
    lines += [f"{name} {values[name]:.6g}" for name in NAMES]
    target.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
