"""Agreement bench: one transistor conversion at the centre of a code against the model at the same corner."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure import conversion, model_run
from measure.model_bench import centre, extract_parameters

ROOT = model_run.ROOT
MID_SCALE = 128


def flatten(path):
    """The deck's text with every .include of the project read in, and $ROOT set."""
    lines = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"(?i)^\.include\s+(\S+)", line)
        if found:
            lines += flatten(Path(path).parent / found.group(1)).splitlines()
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def transistor_deck(folder, code):
    body = flatten(ROOT / "benches" / "conversion.sp").splitlines()
    deck = [
        f"transistor conversion at the centre of code {code}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *body[1:],
        f".param input_code={code}",
    ]
    # ngspice lowers the case of a model's strings, so the controller is copied beside the deck
    text = "\n".join(line for line in deck if line.strip().lower() != ".end") + "\n.end\n"
    found = re.search(r'sim_args=\["([^"]+)"\]', text)
    if not found:
        raise model_run.ModelError("the conversion deck holds no d_cosim controller")
    shutil.copy(found.group(1), folder / "controller.vvp")
    text = text.replace(found.group(0), 'sim_args=["./controller.vvp"]')
    path = folder / "conversion.sp"
    path.write_text(text)
    return path


def input_code(environment):
    """The code whose centre is converted: the row's input_code, else mid-scale."""
    text = environment.get("SIGNOFF_INPUT_CODE", str(MID_SCALE))
    try:
        value = float(text)
    except ValueError:
        raise model_run.ModelError(f"input_code {text!r} is not a number") from None
    if value != int(value) or not 0 <= value <= 255:
        raise model_run.ModelError(f"input_code {text!r} is not a code from 0 to 255")
    return int(value)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code = input_code(os.environ)
    transistor = folder / "transistor"
    transistor.mkdir(exist_ok=True)
    deck = transistor_deck(transistor, code)

    # the long transistor run and the block parameters side by side
    with open(transistor / "run.log", "w") as log:
        spice = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=log, stderr=subprocess.STDOUT, cwd=transistor)
        try:
            params = extract_parameters(folder)
        finally:
            status = spice.wait()
    if status != 0:
        raise model_run.ModelError(f"the transistor conversion failed, see {log.name}")

    lines = dict(line.split(" = ") for line in conversion.figures(transistor))
    transistor_code = int(lines["code"])
    codes, _ = model_run.run(params, [centre(code)], folder, "agreement")
    print(f"transistor_code = {transistor_code}")
    print(f"model_code = {codes[0]}")
    print(f"code_difference_lsb = {abs(codes[0] - transistor_code)}")


if __name__ == "__main__":
    try:
        main()
    except (model_run.ModelError, conversion.MeasurementError, KeyError) as error:
        print(f"agreement bench: {error}", file=sys.stderr)
        sys.exit(1)
