import math

import numpy
import pytest

from measure import linearity
from measure.linearity import LSB_V, MeasurementError


def write_sweep(path, transfer, step_lsb=0.02):
    inputs = numpy.arange(-0.5 - 2 * LSB_V, 0.5 + 2 * LSB_V, step_lsb * LSB_V)
    path.write_text("".join(f"{value:.9f} {transfer(value)}\n" for value in inputs))
    return path


def clipped(code):
    return min(max(code, 0), 255)


def ideal(value):
    return clipped(math.floor(256 * (value + 0.5)))


def shifted(value):
    return clipped(math.floor(256 * (value + 0.5) + 0.3))


def test_ideal_curve_has_no_error(tmp_path):
    inputs, codes = linearity.read_sweep(write_sweep(tmp_path / "sweep.txt", ideal))
    inl, dnl = linearity.linearity(linearity.edges(inputs, codes))
    assert numpy.abs(inl).max() < 0.02
    assert numpy.abs(dnl).max() < 0.03


def test_offset_moves_every_edge_down(tmp_path):
    lines = dict(line.split(" = ") for line in linearity.figures(write_sweep(tmp_path / "sweep.txt", shifted)))
    assert float(lines["inl_lsb"]) == pytest.approx(0.3, abs=0.02)
    assert float(lines["inl_signed_lsb"]) < 0
    assert float(lines["dnl_lsb"]) < 0.03


def moved_edges(moves):
    """A transfer whose edges into the codes named are moved by the given fractions of an LSB."""
    positions = numpy.array([code + moves.get(code, 0.0) for code in range(1, 256)])

    def transfer(value):
        return int(numpy.count_nonzero(positions <= 256 * (value + 0.5)))

    return transfer


def test_moved_edges_give_dnl_at_the_right_code_in_either_order(tmp_path):
    path = write_sweep(tmp_path / "a.txt", moved_edges({100: 0.6, 101: 0.2}))
    _, dnl = linearity.linearity(linearity.edges(*linearity.read_sweep(path)))
    assert linearity.worst(dnl)[0] == pytest.approx(0.6, abs=0.03)
    assert linearity.worst(dnl)[1] + 1 == 99
    assert dnl[99] == pytest.approx(-0.4, abs=0.03)

    path = write_sweep(tmp_path / "b.txt", moved_edges({101: -0.6, 100: -0.2}))
    _, dnl = linearity.linearity(linearity.edges(*linearity.read_sweep(path)))
    assert linearity.worst(dnl)[0] == pytest.approx(0.6, abs=0.03)
    assert linearity.worst(dnl)[1] + 1 == 101
    assert dnl[98] == pytest.approx(-0.2, abs=0.03)


def test_inl_is_untrimmed_and_signed(tmp_path):
    lines = dict(line.split(" = ") for line in linearity.figures(write_sweep(tmp_path / "a.txt", moved_edges({200: 0.8}))))
    assert float(lines["inl_lsb"]) == pytest.approx(0.8, abs=0.02)
    assert float(lines["inl_signed_lsb"]) > 0
    assert int(lines["inl_code"]) == 200
    assert float(lines["dnl_lsb"]) == pytest.approx(0.8, abs=0.03)


def test_worst_keeps_the_larger_magnitude_in_both_orders():
    assert linearity.worst(numpy.array([0.4, -0.6])) == (-0.6, 1)
    assert linearity.worst(numpy.array([-0.6, 0.4])) == (-0.6, 0)
    assert linearity.worst(numpy.array([0.2, 0.9, -0.5])) == (0.9, 1)


def test_missing_top_edge_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", lambda value: min(ideal(value), 254))
    with pytest.raises(MeasurementError, match="code 255"):
        linearity.figures(path)


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        linearity.figures(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("-0.5 0\n-0.49 zero\n")
    with pytest.raises(MeasurementError, match="expected an input and a code"):
        linearity.figures(garbled)
    short = tmp_path / "short.txt"
    short.write_text("0.1 12\n")
    with pytest.raises(MeasurementError, match="fewer than two"):
        linearity.figures(short)


# monotonicity

def test_monotonic_curve_has_no_band():
    inputs = numpy.arange(8) * 0.25 * LSB_V
    assert linearity.monotonicity(inputs, numpy.array([0, 0, 1, 1, 1, 2, 2, 3])) == (0, 0.0)


def test_widest_band_in_either_order():
    # a band of two points (0.5 LSB) and one of one point (0.25 LSB) on a 0.25 LSB sweep
    inputs = numpy.arange(12) * 0.25 * LSB_V
    wide_first = numpy.array([0, 1, 0, 0, 1, 1, 2, 2, 1, 2, 3, 3])
    wide_last = numpy.array([0, 1, 0, 1, 1, 1, 2, 2, 1, 1, 2, 3])
    for codes in (wide_first, wide_last):
        places, band = linearity.monotonicity(inputs, codes)
        assert places == 2
        assert band == pytest.approx(0.5)


def test_band_below_an_earlier_code_not_only_the_last():
    # after a drop of two codes the curve climbs back over three points, all below the earlier code 3
    inputs = numpy.arange(8) * 0.1 * LSB_V
    places, band = linearity.monotonicity(inputs, numpy.array([2, 3, 1, 2, 2, 3, 3, 4]))
    assert places == 1
    assert band == pytest.approx(0.3)


def test_figures_print_the_band(tmp_path):
    codes = {value: ideal(value) for value in numpy.arange(-0.52, 0.52, 0.1 * LSB_V)}
    path = tmp_path / "sweep.txt"
    path.write_text("".join(f"{value:.9f} {code}\n" for value, code in codes.items()))
    lines = dict(line.split(" = ") for line in linearity.figures(path))
    assert lines["nonmonotonic_places"] == "0"
    assert float(lines["nonmonotonic_band_lsb"]) == 0.0
