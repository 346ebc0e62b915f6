"""Code edges, INL and DNL of a swept transfer curve."""

import sys
from pathlib import Path

import numpy

CODES = 256
FULL_SCALE_V = 1.0
LSB_V = FULL_SCALE_V / CODES


class MeasurementError(Exception):
    pass


def ideal_edge(code):
    """Input at which the ideal converter moves from code - 1 to code."""
    return code * LSB_V - FULL_SCALE_V / 2


def read_sweep(path):
    """Pairs of input (V) and code, one a line, sorted by input."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            rows.append((float(words[0]), int(words[1])))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: expected an input and a code, read {line!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two points")
    rows.sort()
    inputs = numpy.array([row[0] for row in rows])
    codes = numpy.array([row[1] for row in rows])
    if codes.min() < 0 or codes.max() >= CODES:
        raise MeasurementError(f"{path} holds a code outside 0 to {CODES - 1}")
    return inputs, codes


def edges(inputs, codes):
    """First input at which the code reaches each of 1 to 255, halfway between the two sweep points."""
    found = numpy.empty(CODES - 1)
    for code in range(1, CODES):
        above = numpy.flatnonzero(codes >= code)
        if not len(above) or above[0] == 0:
            raise MeasurementError(f"the sweep does not hold the edge into code {code}")
        first = above[0]
        found[code - 1] = (inputs[first - 1] + inputs[first]) / 2
    return found


def linearity(found):
    """INL of every edge against the ideal edge, untrimmed, and DNL of codes 1 to 254, in LSB."""
    inl = (found - numpy.array([ideal_edge(code) for code in range(1, CODES)])) / LSB_V
    dnl = numpy.diff(found) / LSB_V - 1
    return inl, dnl


def monotonicity(inputs, codes):
    """Places where a higher input gives a lower code, and the widest band of inputs, in LSB, whose code is below one
    already reached at a lower input. A band's ends lie halfway between sweep points."""
    places = int(numpy.count_nonzero(numpy.diff(codes) < 0))
    below = codes < numpy.maximum.accumulate(codes)
    widest = 0.0
    index = 0
    while index < len(codes):
        if not below[index]:
            index += 1
            continue
        first = index
        while index < len(codes) and below[index]:
            index += 1
        start = (inputs[first - 1] + inputs[first]) / 2
        end = (inputs[index - 1] + inputs[index]) / 2 if index < len(codes) else inputs[-1]
        widest = max(widest, (end - start) / LSB_V)
    return places, widest


def worst(values):
    """The value of largest magnitude, with its sign, and its index."""
    index = int(numpy.argmax(numpy.abs(values)))
    return float(values[index]), index


def figures(path):
    inputs, codes = read_sweep(path)
    step = numpy.max(numpy.diff(inputs)) / LSB_V
    inl, dnl = linearity(edges(inputs, codes))
    inl_worst, inl_at = worst(inl)
    dnl_worst, dnl_at = worst(dnl)
    places, band = monotonicity(inputs, codes)
    return [
        f"sweep_step_lsb = {step:.4g}",
        f"inl_lsb = {abs(inl_worst):.4f}",
        f"inl_signed_lsb = {inl_worst:.4f}",
        f"inl_code = {inl_at + 1}",
        f"dnl_lsb = {abs(dnl_worst):.4f}",
        f"dnl_signed_lsb = {dnl_worst:.4f}",
        f"dnl_code = {dnl_at + 1}",
        f"nonmonotonic_places = {places}",
        f"nonmonotonic_band_lsb = {band:.4f}",
    ]


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m measure.linearity SWEEP_FILE")
    print("\n".join(figures(argv[1])))


if __name__ == "__main__":
    main(sys.argv)
