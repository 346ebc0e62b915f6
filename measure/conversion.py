"""Codes of a transistor-level conversion run, read from the controller's bridged outputs."""

import math
import re
import sys
from pathlib import Path

import numpy

CODE_BITS = 8
FULL_SCALE_V = 1.0
LOGIC_THRESHOLD_V = 0.5


class MeasurementError(Exception):
    pass


def ideal_code(input_diff_v):
    """Offset-binary code of a differential input taken at the sensor."""
    code = math.floor(2**CODE_BITS * (input_diff_v + FULL_SCALE_V / 2) / FULL_SCALE_V)
    return min(max(code, 0), 2**CODE_BITS - 1)


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise MeasurementError(f"{path} has no header of vector names")
    try:
        rows = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or len(rows) < 2:
        raise MeasurementError(f"{path} does not hold {len(names)} columns of data")
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): rows[:, column] for column, name in enumerate(names)}


def _crossings(time, signal, rising):
    high = signal > LOGIC_THRESHOLD_V
    edges = numpy.flatnonzero(high[1:] & ~high[:-1]) if rising else numpy.flatnonzero(~high[1:] & high[:-1])
    return time[edges + 1]


def codes(table):
    """The code held while each VALID pulse is high, in the order of the pulses."""
    time, valid = table["time"], table.get("valid")
    bits = [table.get(f"code{bit}") for bit in range(CODE_BITS)]
    if valid is None or any(column is None for column in bits):
        raise MeasurementError("the table needs the columns valid and code0 to code7")
    rises, falls = _crossings(time, valid, True), _crossings(time, valid, False)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            raise MeasurementError(f"VALID rose at {rise:.4g} s and never fell")
        middle = (rise + later[0]) / 2
        levels = [numpy.interp(middle, time, column) for column in bits]
        found.append(sum((level > LOGIC_THRESHOLD_V) << bit for bit, level in enumerate(levels)))
    return found


def read_log(path):
    """The settings that the deck printed, as name = number lines, with the first conversion's own input or None."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    found = dict(re.findall(r"(?m)^(input_diff_v|conversions|first_input_diff_v)\s*=\s*(\S+)", path.read_text()))
    try:
        input_diff_v, conversions = float(found["input_diff_v"]), int(float(found["conversions"]))
    except (KeyError, ValueError):
        raise MeasurementError(f"{path} gives no input_diff_v and conversions") from None
    if "first_input_diff_v" not in found:
        return input_diff_v, conversions, None
    try:
        first_input_diff_v = float(found["first_input_diff_v"])
    except ValueError:
        raise MeasurementError(f"{path} gives no number for first_input_diff_v") from None
    if not math.isfinite(first_input_diff_v):
        raise MeasurementError(f"{path} gives first_input_diff_v = {first_input_diff_v}")
    return input_diff_v, conversions, first_input_diff_v


def ideal_codes(input_diff_v, conversions, first_input_diff_v=None):
    """Ideal code of each conversion, the first one taken at its own input where the deck gives one."""
    ideal = [ideal_code(input_diff_v)] * conversions
    if first_input_diff_v is not None:
        if conversions < 2:
            raise MeasurementError("a first conversion with its own input needs a later conversion")
        ideal[0] = ideal_code(first_input_diff_v)
    return ideal


def shared_span(found, first_input_diff_v, input_diff_v):
    """Input span in LSB that the first two conversions show to lie within one code, 0 where their codes differ.

    Over 1 LSB it bounds that code's DNL from below.
    """
    if found[0] != found[1]:
        return 0.0
    return abs(input_diff_v - first_input_diff_v) * 2**CODE_BITS / FULL_SCALE_V


def figures(folder):
    folder = Path(folder)
    input_diff_v, expected, first_input_diff_v = read_log(folder / "run.log")
    found = codes(read_table(folder / "codes.txt"))
    if len(found) != expected:
        raise MeasurementError(f"{len(found)} conversions ended, {expected} were expected")
    ideal = ideal_codes(input_diff_v, expected, first_input_diff_v)
    errors = [abs(code - target) for code, target in zip(found, ideal)]
    if first_input_diff_v is None:
        lines = [f"ideal_code = {ideal[0]}"]
    else:
        lines = [f"ideal_code = {target}" for target in ideal]
    lines += [f"code = {code}" for code in found]
    lines += [f"code_error_lsb = {error}" for error in errors]

    # a conversion after one at another input is judged on its own, as the recovery from the first
    if first_input_diff_v is not None:
        lines += [f"recovery_error_lsb = {error}" for error in errors[1:]]
        lines.append(f"shared_code_span_lsb = {shared_span(found, first_input_diff_v, input_diff_v):.4f}")
    elif expected > 1:
        lines.append(f"code_difference_lsb = {max(found) - min(found)}")
    return lines


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m measure.conversion RUN_FOLDER")
    print("\n".join(figures(argv[1])))


if __name__ == "__main__":
    main(sys.argv)
