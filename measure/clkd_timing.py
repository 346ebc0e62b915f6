"""Timing bench: CLKD against the settled comparator output at 1 mV of overdrive, less the flip-flop's setup time."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from measure import model_params
from measure.model_params import ParameterError, printed_once

SETUP_LOW_S = -0.2e-9
SETUP_HIGH_S = 1.0e-9
SETUP_STEPS = 10
REFERENCE_LEAD_S = 2e-9
SLOWER = 1.1
CLEAN_LEVEL = 0.2
OVERDRIVE_V = 1e-3


def read_decision(log):
    """Times from CLKC of the settled outputs, CLKD and the dac for a one and for a zero, and of CLKD's fall from
    CLKC's."""
    found = {}
    for side in ("up", "down"):
        settled = max(printed_once(log, f"q_{side}_s"), printed_once(log, f"qb_{side}_s"))
        clkd = printed_once(log, f"clkd_{side}_s")
        dac = printed_once(log, f"dac_{side}_s")
        if not (0 < settled and 0 < clkd < dac):
            raise ParameterError(f"the {side} decision's edges are out of order: settled {settled:.4g} s, "
                                 f"CLKD {clkd:.4g} s, dac {dac:.4g} s")
        found[f"settled_{side}_ns"] = 1e9 * settled
        found[f"clkd_{side}_ns"] = 1e9 * clkd
        found[f"dac_{side}_ns"] = 1e9 * dac
    found["clkd_fall_ns"] = 1e9 * printed_once(log, "clkd_fall_s")
    return found


def read_setup(log, vdd):
    """Clock to output of the rising and the falling copy, None where the output missed its new level."""
    low, high = CLEAN_LEVEL * vdd, (1 - CLEAN_LEVEL) * vdd
    found = {}
    for side, before_ok, end_ok in (("rise", lambda v: v < low, lambda v: v > high),
                                    ("fall", lambda v: v > high, lambda v: v < low)):
        before, end = printed_once(log, f"{side}_q_before"), printed_once(log, f"{side}_q_end")
        if not before_ok(before):
            raise ParameterError(f"the {side} copy did not hold its old output before the clock ({before:.3g} V)")
        found[side] = printed_once(log, f"{side}_clock_to_q_s") if end_ok(end) else None
    return found


def setup_times(decide, reference):
    """Least data lead of each copy at which it takes the new value within SLOWER of its clock to output at a long lead.

    decide(lead_rise, lead_fall) gives the two clock-to-output times, None for a miss, as read_setup does.
    """
    low, high = [SETUP_LOW_S, SETUP_LOW_S], [SETUP_HIGH_S, SETUP_HIGH_S]

    def good(delay, side):
        return delay is not None and delay <= SLOWER * reference[side]

    ends = (decide(low[0], low[1]), decide(high[0], high[1]))
    for side, name in enumerate(("rise", "fall")):
        if good(ends[0][name], name):
            raise ParameterError(f"the {name} copy takes its data at a lead of {SETUP_LOW_S * 1e9:g} ns, "
                                 "outside the search")
        if not good(ends[1][name], name):
            raise ParameterError(f"the {name} copy misses its data at a lead of {SETUP_HIGH_S * 1e9:g} ns")
    for _ in range(SETUP_STEPS):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        found = decide(*middle)
        for side, name in enumerate(("rise", "fall")):
            if good(found[name], name):
                high[side] = middle[side]
            else:
                low[side] = middle[side]
    return {"rise": high[0], "fall": high[1]}


def margins(decision, setup):
    """CLKD after the settled output, less the setup time of the data edge that each decision sends."""
    found = {
        "margin_up_ns": decision["clkd_up_ns"] - decision["settled_up_ns"] - 1e9 * setup["rise"],
        "margin_down_ns": decision["clkd_down_ns"] - decision["settled_down_ns"] - 1e9 * setup["fall"],
    }
    found["margin_ns"] = min(found.values())
    return found


def find_setup(setting):
    runs = iter(range(SETUP_STEPS + 3))

    def decide(lead_rise, lead_fall):
        name = f"setup_{next(runs)}"
        settings = {"lead_rise": f"{lead_rise:.6e}", "lead_fall": f"{lead_fall:.6e}"}
        return read_setup(model_params.run_bench(setting, "setup_time.sp", name, settings), setting["vdd"])

    reference = decide(REFERENCE_LEAD_S, REFERENCE_LEAD_S)
    if None in reference.values():
        raise ParameterError(f"a copy misses its data at a lead of {REFERENCE_LEAD_S * 1e9:g} ns")
    return setup_times(decide, reference)


def find_decision(setting):
    """The decision path at 1 mV beyond the comparator's own trip points, each taken after the opposite decision."""
    after_one, after_zero = model_params.comparator_trips(setting, "trip")
    settings = {"up_input": f"{after_zero + OVERDRIVE_V:.9e}", "down_input": f"{after_one - OVERDRIVE_V:.9e}"}
    log = model_params.run_bench(setting, "clkd_timing.sp", "clkd_timing", settings)
    return {**read_decision(log), "trip_after_one_mv": 1e3 * after_one, "trip_after_zero_mv": 1e3 * after_zero}


def main(environment=os.environ):
    setting = model_params.read_setting(environment)
    with ThreadPoolExecutor(2) as pool:
        setup_future, decision_future = pool.submit(find_setup, setting), pool.submit(find_decision, setting)
        setup, decision = setup_future.result(), decision_future.result()

    print(f"setup_rise_ns = {1e9 * setup['rise']:.4f}")
    print(f"setup_fall_ns = {1e9 * setup['fall']:.4f}")
    for name, value in {**decision, **margins(decision, setup)}.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, OSError) as error:
        print(f"timing bench: {error}", file=sys.stderr)
        sys.exit(1)
