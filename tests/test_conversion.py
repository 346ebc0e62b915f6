import numpy
import pytest

from measure import conversion


def write_run(folder, pulses, input_diff_v=0.0, conversions=None, period=25e-9, first_input_diff_v=None):
    """A codes.txt with one VALID pulse per (start, code), and the run.log lines that the deck prints."""
    time = numpy.arange(0, (max(start for start, _ in pulses) + 4) * period, period / 10)
    columns = {"valid": numpy.zeros_like(time)}
    columns |= {f"code{bit}": numpy.zeros_like(time) for bit in range(8)}
    for start, code in pulses:
        window = (time >= start * period) & (time < (start + 1) * period)
        columns["valid"][window] = 1.0
        for bit in range(8):
            held = time >= start * period
            columns[f"code{bit}"][held] = float(code >> bit & 1)
    names = ["time"] + [f"v({name})" for name in columns]
    rows = numpy.column_stack([time, *columns.values()])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows)
    (folder / "codes.txt").write_text(text + "\n")
    count = len(pulses) if conversions is None else conversions
    first = "" if first_input_diff_v is None else f"first_input_diff_v = {first_input_diff_v}\n"
    (folder / "run.log").write_text(f"noise\ninput_diff_v = {input_diff_v}\nconversions = {count}\n{first}")


def test_ideal_code_at_known_inputs():
    assert conversion.ideal_code(-0.5) == 0
    assert conversion.ideal_code(0.0) == 128
    assert conversion.ideal_code(32.5 / 256 - 0.5) == 32
    assert conversion.ideal_code(224.5 / 256 - 0.5) == 224
    assert conversion.ideal_code(0.5) == 255
    assert conversion.ideal_code(-0.6) == 0


def test_code_bits_in_order(tmp_path):
    write_run(tmp_path, [(10, 0b10110001)])
    assert conversion.codes(conversion.read_table(tmp_path / "codes.txt")) == [177]


def test_two_codes_in_both_orders(tmp_path):
    write_run(tmp_path, [(10, 208), (20, 206)], input_diff_v=208.5 / 256 - 0.5)
    lines = conversion.figures(tmp_path)
    assert "code_difference_lsb = 2" in lines
    assert lines.count("code_error_lsb = 0") == 1 and "code_error_lsb = 2" in lines
    write_run(tmp_path, [(10, 206), (20, 208)], input_diff_v=208.5 / 256 - 0.5)
    lines = conversion.figures(tmp_path)
    assert "code_difference_lsb = 2" in lines
    assert lines[1:3] == ["code = 206", "code = 208"]


def test_error_is_a_magnitude(tmp_path):
    write_run(tmp_path, [(10, 30)], input_diff_v=32.5 / 256 - 0.5)
    assert "code_error_lsb = 2" in conversion.figures(tmp_path)
    write_run(tmp_path, [(10, 34)], input_diff_v=32.5 / 256 - 0.5)
    assert "code_error_lsb = 2" in conversion.figures(tmp_path)


def test_recovery_judged_against_own_ideal_codes(tmp_path):
    write_run(tmp_path, [(10, 255), (20, 126)], input_diff_v=128.5 / 256 - 0.5, first_input_diff_v=0.75)
    lines = conversion.figures(tmp_path)
    assert lines[:2] == ["ideal_code = 255", "ideal_code = 128"]
    assert lines[4:6] == ["code_error_lsb = 0", "code_error_lsb = 2"]
    assert "recovery_error_lsb = 2" in lines
    assert not any(line.startswith("code_difference_lsb") for line in lines)
    write_run(tmp_path, [(10, 3), (20, 240)], input_diff_v=240.5 / 256 - 0.5, first_input_diff_v=-0.75)
    lines = conversion.figures(tmp_path)
    assert lines[:2] == ["ideal_code = 0", "ideal_code = 240"]
    assert "code_error_lsb = 3" in lines and "recovery_error_lsb = 0" in lines


def test_recovery_error_follows_the_second_conversion_in_both_orders(tmp_path):
    write_run(tmp_path, [(10, 252), (20, 128)], first_input_diff_v=0.75)
    lines = conversion.figures(tmp_path)
    assert "code_error_lsb = 3" in lines and "recovery_error_lsb = 0" in lines
    write_run(tmp_path, [(10, 255), (20, 125)], first_input_diff_v=0.75)
    lines = conversion.figures(tmp_path)
    assert "code_error_lsb = 0" in lines and "recovery_error_lsb = 3" in lines


def test_recovery_without_a_second_conversion_fails(tmp_path):
    write_run(tmp_path, [(10, 255)], first_input_diff_v=0.75)
    with pytest.raises(conversion.MeasurementError):
        conversion.figures(tmp_path)


def test_garbled_first_input_fails(tmp_path):
    for garbled in ("0.75V?", "nan"):
        write_run(tmp_path, [(10, 255), (20, 128)], first_input_diff_v=garbled)
        with pytest.raises(conversion.MeasurementError):
            conversion.figures(tmp_path)


def test_missing_conversion_fails(tmp_path):
    write_run(tmp_path, [(10, 128)], conversions=2)
    with pytest.raises(conversion.MeasurementError):
        conversion.figures(tmp_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(conversion.MeasurementError):
        conversion.figures(tmp_path)
    write_run(tmp_path, [(10, 128)])
    (tmp_path / "run.log").write_text("input_diff_v = 0.1\n")
    with pytest.raises(conversion.MeasurementError):
        conversion.figures(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path, [(10, 128)])
    text = (tmp_path / "codes.txt").read_text().split("\n")
    (tmp_path / "codes.txt").write_text("\n".join(text[:5] + ["1.0e-9 nan? 0"] + text[5:]))
    with pytest.raises(conversion.MeasurementError):
        conversion.figures(tmp_path)
    (tmp_path / "codes.txt").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(conversion.MeasurementError):
        conversion.figures(tmp_path)


def test_missing_column_fails(tmp_path):
    write_run(tmp_path, [(10, 128)])
    lines = (tmp_path / "codes.txt").read_text().split("\n")
    cut = [" ".join(line.split()[:-1]) for line in lines if line]
    (tmp_path / "codes.txt").write_text("\n".join(cut) + "\n")
    with pytest.raises(conversion.MeasurementError):
        conversion.figures(tmp_path)


def test_shared_span_when_two_inputs_give_one_code(tmp_path):
    # +0.635 mV and +6.689 mV lie 1.5498 lsb apart, on either side of the edge between codes 128 and 129
    write_run(tmp_path, [(10, 128), (20, 128)], input_diff_v=6.689e-3, first_input_diff_v=0.635e-3)
    assert "shared_code_span_lsb = 1.5498" in conversion.figures(tmp_path)
    write_run(tmp_path, [(10, 128), (20, 129)], input_diff_v=6.689e-3, first_input_diff_v=0.635e-3)
    assert "shared_code_span_lsb = 0.0000" in conversion.figures(tmp_path)
    write_run(tmp_path, [(10, 129), (20, 129)], input_diff_v=0.635e-3, first_input_diff_v=6.689e-3)
    assert "shared_code_span_lsb = 1.5498" in conversion.figures(tmp_path)


def test_shared_span_needs_both_conversions(tmp_path):
    write_run(tmp_path, [(10, 128)], input_diff_v=6.689e-3, conversions=2, first_input_diff_v=0.635e-3)
    with pytest.raises(conversion.MeasurementError):
        conversion.figures(tmp_path)
