from pathlib import Path

import pytest

from measure import clkd_timing
from measure.model_params import ParameterError

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def test_decision_from_a_real_log():
    found = clkd_timing.read_decision((CASES / "clkd_timing.log").read_text())
    assert found["settled_up_ns"] == pytest.approx(0.9802, abs=1e-3)
    assert found["clkd_up_ns"] == pytest.approx(1.9292, abs=1e-3)
    assert found["dac_up_ns"] == pytest.approx(2.3616, abs=1e-3)
    assert found["settled_down_ns"] == pytest.approx(0.9898, abs=1e-3)
    assert found["clkd_down_ns"] == pytest.approx(1.9287, abs=1e-3)
    assert found["dac_down_ns"] == pytest.approx(2.3415, abs=1e-3)
    assert found["clkd_fall_ns"] == pytest.approx(2.0476, abs=1e-3)


def decision_log(q_up=0.7e-9, qb_up=0.75e-9, clkd_up=1.5e-9, q_down=0.8e-9, qb_down=0.7e-9, clkd_down=1.6e-9):
    values = {"q_up_s": q_up, "qb_up_s": qb_up, "clkd_up_s": clkd_up, "dac_up_s": 2e-9,
              "q_down_s": q_down, "qb_down_s": qb_down, "clkd_down_s": clkd_down, "dac_down_s": 2.1e-9,
              "clkd_fall_s": 2.5e-9}
    return "".join(f"{name}          =  {value:e} targ=  1e-08 trig=  5e-09\n" for name, value in values.items())


def test_settled_is_the_later_output_in_either_order():
    assert clkd_timing.read_decision(decision_log(q_up=0.7e-9, qb_up=0.9e-9))["settled_up_ns"] == pytest.approx(0.9)
    assert clkd_timing.read_decision(decision_log(q_up=0.9e-9, qb_up=0.7e-9))["settled_up_ns"] == pytest.approx(0.9)


@pytest.mark.parametrize("text", [
    decision_log().replace("clkd_fall_s", "clkd_fall"),
    decision_log().replace("clkd_down_s          =  1.600000e-09", "clkd_down_s          =  failed"),
    decision_log(clkd_up=2.5e-9),
    decision_log(q_down=-0.1e-9, qb_down=-0.2e-9),
    decision_log() + decision_log(),
    "",
])
def test_decision_missing_or_garbled(text):
    with pytest.raises(ParameterError):
        clkd_timing.read_decision(text)


def test_margin_takes_each_edge_with_its_own_setup_in_either_order():
    decision = {"settled_up_ns": 0.7, "clkd_up_ns": 1.5, "settled_down_ns": 0.8, "clkd_down_ns": 1.4}
    found = clkd_timing.margins(decision, {"rise": 0.1e-9, "fall": 0.05e-9})
    assert found["margin_up_ns"] == pytest.approx(0.7)
    assert found["margin_down_ns"] == pytest.approx(0.55)
    assert found["margin_ns"] == pytest.approx(0.55)
    found = clkd_timing.margins(decision, {"rise": 0.3e-9, "fall": 0.05e-9})
    assert found["margin_ns"] == pytest.approx(0.5)


def test_setup_log_from_a_real_run():
    found = clkd_timing.read_setup((CASES / "setup_time.log").read_text(), VDD)
    assert found["rise"] == pytest.approx(96.59e-12, rel=1e-3)
    assert found["fall"] == pytest.approx(110.81e-12, rel=1e-3)


def setup_log(rise_end=1.2, fall_end=0.0, rise_before=0.0, fall_before=1.2):
    return (f"rise_clock_to_q_s = 1e-10\nfall_clock_to_q_s = 1.1e-10\nrise_q_end = {rise_end}\nfall_q_end = {fall_end}\n"
            f"rise_q_before = {rise_before}\nfall_q_before = {fall_before}\n")


def test_setup_miss_reads_none_and_an_unheld_output_fails():
    assert clkd_timing.read_setup(setup_log(rise_end=0.0), VDD) == {"rise": None, "fall": 1.1e-10}
    assert clkd_timing.read_setup(setup_log(fall_end=1.2), VDD) == {"rise": 1e-10, "fall": None}
    with pytest.raises(ParameterError):
        clkd_timing.read_setup(setup_log(rise_before=1.2), VDD)
    with pytest.raises(ParameterError):
        clkd_timing.read_setup(setup_log().replace("fall_q_end", "fall_end"), VDD)


def flip_flop(setup_rise, setup_fall):
    """A flip-flop whose output slows by half once the lead falls within 10 ps of its setup, and misses below it."""
    def respond(lead, setup):
        if lead < setup:
            return None
        return 1e-10 * (1.5 if lead < setup + 10e-12 else 1.0)

    def decide(lead_rise, lead_fall):
        return {"rise": respond(lead_rise, setup_rise), "fall": respond(lead_fall, setup_fall)}
    return decide


@pytest.mark.parametrize("rise, fall", [(70e-12, 90e-12), (90e-12, 70e-12), (-50e-12, 300e-12)])
def test_setup_found_for_each_copy(rise, fall):
    found = clkd_timing.setup_times(flip_flop(rise, fall), {"rise": 1e-10, "fall": 1e-10})
    assert found["rise"] == pytest.approx(rise + 10e-12, abs=2e-12)
    assert found["fall"] == pytest.approx(fall + 10e-12, abs=2e-12)


def test_setup_outside_the_search_fails():
    with pytest.raises(ParameterError, match="outside"):
        clkd_timing.setup_times(flip_flop(-0.5e-9, 0.1e-9), {"rise": 1e-10, "fall": 1e-10})
    with pytest.raises(ParameterError, match="misses"):
        clkd_timing.setup_times(flip_flop(0.1e-9, 1.5e-9), {"rise": 1e-10, "fall": 1e-10})
