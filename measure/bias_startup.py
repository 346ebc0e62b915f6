"""Bias cell alone on a slow supply ramp, behind the sign-off header."""

import os
import sys
from pathlib import Path

from measure import model_params

BENCH = model_params.BENCHES / "bias_startup.sp"
FIGURES = ("bias_current_ua", "state_spread_pct", "settle_us")


def deck(header, netlist, vdd):
    """The bench behind the header and the sign-off netlist, with its includes made absolute."""
    return model_params.deck(BENCH.name, header, netlist, extra=model_params.vdd_lines(header, vdd))


def figures(log):
    return [f"{name} = {model_params.printed_once(log, name):.6g}" for name in FIGURES]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    log = model_params.simulate({"folder": folder}, "bias_startup", text)
    print("\n".join(figures(log)))


if __name__ == "__main__":
    try:
        main()
    except (model_params.ParameterError, KeyError) as error:
        print(f"bias start-up bench: {error}", file=sys.stderr)
        sys.exit(1)
