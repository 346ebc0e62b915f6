import pytest

from measure import bias_startup
from measure.model_params import ParameterError

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
bias_current_ua = 8.8063
state_spread_pct = 3.4067e-05
settle_us = 10.629
"""


def test_figures_read_once():
    assert bias_startup.figures(LOG) == ["bias_current_ua = 8.8063", "state_spread_pct = 3.4067e-05", "settle_us = 10.629"]


def test_missing_figure_fails():
    with pytest.raises(ParameterError):
        bias_startup.figures(LOG.replace("settle_us = 10.629\n", ""))


def test_garbled_figure_fails():
    with pytest.raises(ParameterError):
        bias_startup.figures(LOG.replace("10.629", "nan"))


def test_repeated_figure_fails():
    with pytest.raises(ParameterError):
        bias_startup.figures(LOG + "settle_us = 3.1\n")


def test_deck_includes_header_netlist_and_absolute_bias(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    text = bias_startup.deck(str(header), "/some/cells.spice", 1.2)
    lines = text.splitlines()
    assert lines[1] == f".include {header}"
    assert lines[2] == ".include /some/cells.spice"
    assert any(line.startswith(".include /") and line.endswith("circuits/bias.sp") for line in lines)


def test_deck_refuses_another_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    with pytest.raises(ParameterError):
        bias_startup.deck(str(header), "/some/cells.spice", 1.08)
