"""Input-referred noise of the integrator, over the averaging window of one conversion."""

import math
import re
import sys
from pathlib import Path

import numpy

from measure.linearity import LSB_V

CONVERSION_S = 256 * 25e-9


class MeasurementError(Exception):
    pass


def read_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "inoise_spectrum"]:
        raise MeasurementError(f"{path} has no header 'frequency inoise_spectrum'")
    try:
        rows = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or len(rows) < 10 or numpy.any(rows[:, 1] <= 0):
        raise MeasurementError(f"{path} holds no usable spectrum")
    return rows[:, 0], rows[:, 1]


def window_noise(frequency, density, window_s=CONVERSION_S):
    """RMS of a noise density seen through a boxcar average of window_s (a sinc squared weighting)."""
    weight = numpy.sinc(frequency * window_s) ** 2
    power = density**2 * weight
    return math.sqrt(float(numpy.sum((power[1:] + power[:-1]) / 2 * numpy.diff(frequency))))


def resistor_share(path):
    """Fraction of the output noise power near 100 kHz that the integrator's resistors make."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    text = path.read_text()

    # the totals are rms voltages, and each device's own total sits on a line without spaces in its name
    total = re.search(r"(?m)^onoise_total\s*=\s*(\S+)", text)
    # the kit's resistor element nr1, at any depth of the integrator, schematic or extracted
    devices = re.findall(r"(?m)^onoise_total_n\.xdut\.(?:\w+\.)+nr1\s*=\s*(\S+)", text)
    if not total or not devices or float(total.group(1)) <= 0:
        raise MeasurementError(f"{path} gives no total or no resistor of the integrator")
    return sum(float(value) ** 2 for value in devices) / float(total.group(1)) ** 2


def figures(folder):
    folder = Path(folder)
    frequency, density = read_spectrum(folder / "noise_input.txt")
    rms = window_noise(frequency, density)
    at = int(numpy.argmin(abs(frequency - 1e5)))
    return [
        f"input_density_nv = {density[at] * 1e9:.4g}",
        f"input_noise_uv = {rms * 1e6:.4g}",
        f"input_noise_lsb = {rms / LSB_V:.4g}",
        f"resistor_share = {resistor_share(folder / 'noise_totals.txt'):.4g}",
    ]


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m measure.noise RUN_FOLDER")
    print("\n".join(figures(argv[1])))


if __name__ == "__main__":
    main(sys.argv)
