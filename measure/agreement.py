"""Agreement bench: one transistor conversion at the centre of a code against the model at the same corner."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure import conversion, model_run
from measure.model_bench import centre, extract_parameters
from measure.model_params import ParameterError, check_log

ROOT = model_run.ROOT
MID_SCALE = 128
CLOCK_PERIOD_NS = 25.0
FULL_SCALE_V = 1.0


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


def read_parameters(path):
    """The rc_ns and dac_ratio of a parameter file."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("rc_ns", "dac_ratio"):
            try:
                found[words[0]] = float(words[1])
            except ValueError:
                raise model_run.ModelError(f"{path} gives {line!r}") from None
    for name in ("rc_ns", "dac_ratio"):
        if not found.get(name, 0) > 0:
            raise model_run.ModelError(f"{path} gives no positive {name}")
    return found


def state_lsb(state_v, parameters):
    """The integrator's differential state in counts, one count being the step of a dac period."""
    step_v = FULL_SCALE_V * CLOCK_PERIOD_NS / (parameters["dac_ratio"] * parameters["rc_ns"])
    return state_v / step_v


def end_state(log_path):
    text = Path(log_path).read_text(errors="replace")
    found = re.findall(r"(?m)^end_state_v\s*=[ \t]*(\S+)", text)
    if len(found) != 1:
        raise model_run.ModelError(f"{log_path} prints end_state_v {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise model_run.ModelError(f"{log_path} gives end_state_v = {found[0]!r}") from None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    code = input_code(os.environ)
    transistor = folder / "transistor"
    transistor.mkdir(exist_ok=True)
    deck = transistor_deck(transistor, code)

    # the long transistor run and the block parameters side by side, with ngspice's notes kept out of its figures
    with open(transistor / "run.log", "w") as log, open(transistor / "run.err", "w") as notes:
        spice = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=log, stderr=notes, cwd=transistor)
        try:
            params = extract_parameters(folder)
        finally:
            status = spice.wait()
    if status != 0:
        raise model_run.ModelError(f"the transistor conversion failed, see {log.name}")
    for path in (transistor / "run.log", transistor / "run.err"):
        try:
            check_log("the transistor conversion", path.read_text(errors="replace"))
        except ParameterError as error:
            raise model_run.ModelError(f"{error}, see {path}") from None

    lines = dict(line.split(" = ") for line in conversion.figures(transistor))
    transistor_code = int(lines["code"])
    (model_code, model_state), = model_run.run_with_states(params, [centre(code)], folder, "agreement")[0]
    parameters = read_parameters(params)

    # the count plus the state left in the integrator, which an error below one code still moves
    transistor_total = transistor_code + state_lsb(end_state(transistor / "run.log"), parameters)
    model_total = model_code + state_lsb(model_state, parameters)
    print(f"transistor_code = {transistor_code}")
    print(f"model_code = {model_code}")
    print(f"code_difference_lsb = {abs(model_code - transistor_code)}")
    print(f"transistor_total_lsb = {transistor_total:.4f}")
    print(f"model_total_lsb = {model_total:.4f}")
    print(f"total_difference_lsb = {abs(model_total - transistor_total):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (model_run.ModelError, conversion.MeasurementError, KeyError) as error:
        print(f"agreement bench: {error}", file=sys.stderr)
        sys.exit(1)
