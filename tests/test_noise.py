import math

import numpy
import pytest

from measure import noise
from measure.noise import MeasurementError


def write_spectrum(path, density):
    frequency = numpy.logspace(1, 9, 8001)
    path.write_text("frequency inoise_spectrum\n" + "".join(f"{f:.6e} {d:.6e}\n" for f, d in zip(frequency, density(frequency))))
    return path


def test_white_noise_through_the_conversion_window(tmp_path):
    frequency, density = noise.read_spectrum(write_spectrum(tmp_path / "white.txt", lambda f: 100e-9 + 0 * f))
    expected = 100e-9 * math.sqrt(1 / (2 * noise.CONVERSION_S))
    assert noise.window_noise(frequency, density) == pytest.approx(expected, rel=0.03)
    doubled = noise.window_noise(frequency, 2 * density)
    assert doubled == pytest.approx(2 * expected, rel=0.03)


def test_share_counts_power_of_the_integrator_resistors_only(tmp_path):
    totals = tmp_path / "totals.txt"
    totals.write_text(
        "inoise_total = 9.0\n"
        "onoise_total = 5.0e-05\n"
        "onoise_total_n.xdut.xrinp1.nr1 = 3.0e-05\n"
        "onoise_total_n.xdut.xrinp1.nr1_body thermal noise = 2.9e-05\n"
        "onoise_total_n.xdut.xota.xm3.nsg13_lv_pmos = 4.0e-05\n"
        "onoise_total_n.xcmp.xr1.nr1 = 1.0e-05\n"
    )
    assert noise.resistor_share(totals) == pytest.approx(0.36)
    extracted = tmp_path / "extracted.txt"
    extracted.write_text(
        "onoise_total = 5.0e-05\n"
        "onoise_total_n.xdut.x9.nr1 = 2.0e-05\n"
        "onoise_total_n.xdut.x9.nr1_body thermal noise = 1.9e-05\n"
        "onoise_total_n.xdut.xmerged3.nsg13_lv_nmos = 4.0e-05\n"
        "onoise_total_n.xdut.x12.nr1 = 1.0e-05\n"
    )
    assert noise.resistor_share(extracted) == pytest.approx(0.2)


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        noise.read_spectrum(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency inoise_spectrum\n1e3 nan-ish\n")
    with pytest.raises(MeasurementError):
        noise.read_spectrum(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text("1e3 1e-7\n" * 20)
    with pytest.raises(MeasurementError, match="header"):
        noise.read_spectrum(headless)
    empty = tmp_path / "totals.txt"
    empty.write_text("onoise_total = 1e-5\n")
    with pytest.raises(MeasurementError, match="no resistor"):
        noise.resistor_share(empty)
