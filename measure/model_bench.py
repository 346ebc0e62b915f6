"""Model bench: block parameters at the corner, then the model over every code."""

import os
import subprocess
import sys
from pathlib import Path

import numpy

from measure import linearity, model_run
from measure.conversion import ideal_code
from measure.linearity import LSB_V

FINE_STEP_LSB = 0.025
MARGIN_LSB = 2


def centre(code):
    return (code + 0.5) * LSB_V - 0.5


def extract_parameters(folder):
    """Runs the block simulations, prints their figures, and returns the parameter file."""
    params = folder / "params.txt"
    result = subprocess.run([sys.executable, "-m", "measure.model_params", str(params)], capture_output=True, text=True)
    (folder / "params.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise model_run.ModelError(f"block parameters failed: {(result.stdout + result.stderr).strip()[-500:]}")
    print(result.stdout.strip())
    return params


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    params = extract_parameters(folder)

    # one conversion a code, at the centres
    inputs = [centre(code) for code in range(256)]
    codes, cpu = model_run.run(params, inputs, folder, "centres")
    errors = [abs(code - ideal_code(value)) for value, code in zip(inputs, codes)]
    print(f"centre_code_error_lsb = {max(errors)}")
    print(f"sweep_256_cpu_s = {cpu:.3f}")

    # fine sweep for the code edges
    count = int(round((256 + 2 * MARGIN_LSB) / FINE_STEP_LSB)) + 1
    inputs = list(-0.5 - MARGIN_LSB * LSB_V + numpy.arange(count) * FINE_STEP_LSB * LSB_V)
    codes, cpu = model_run.run(params, inputs, folder, "fine", model_run.jobs())
    sweep = folder / "sweep.txt"
    sweep.write_text("".join(f"{value:.9f} {code}\n" for value, code in zip(inputs, codes)))
    print(f"fine_sweep_cpu_s = {cpu:.3f}")
    print("\n".join(linearity.figures(sweep)))


if __name__ == "__main__":
    try:
        main()
    except (model_run.ModelError, linearity.MeasurementError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
