"""Runs of the real-number model in Icarus over a list of inputs."""

import os
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "build" / "model" / "sweep.vvp"


class ModelError(Exception):
    pass


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(params, inputs, folder, name, jobs=1):
    """Codes for the inputs, from jobs Icarus runs side by side, and the CPU seconds that they took."""
    found, cpu = run_with_states(params, inputs, folder, name, jobs)
    return [code for code, _ in found], cpu


def run_with_states(params, inputs, folder, name, jobs=1):
    """Code and integrator state at the end of the counted window for each input, and the CPU seconds."""
    if not SWEEP.is_file():
        raise ModelError(f"{SWEEP} is missing, run make model")
    params = Path(params).resolve()
    if not params.is_file():
        raise ModelError(f"{params} is missing")
    folder = Path(folder)
    chunks = [inputs[index::jobs] for index in range(jobs) if inputs[index::jobs]]
    started = child_cpu_s()
    runs = []
    for index, chunk in enumerate(chunks):
        inputs_path = folder / f"{name}_inputs_{index}.txt"
        codes_path = folder / f"{name}_codes_{index}.txt"
        inputs_path.write_text("".join(f"{value:.9f}\n" for value in chunk))
        log = open(folder / f"{name}_{index}.log", "w")
        command = ["vvp", "-n", str(SWEEP), f"+params={params}", f"+inputs={inputs_path}", f"+codes={codes_path}"]
        runs.append((subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, cwd=folder), log, codes_path, chunk))
    found = {}
    for process, log, codes_path, chunk in runs:
        status = process.wait()
        log.close()
        text = Path(log.name).read_text()
        if status != 0 or "FATAL" in text.upper() or "ERROR" in text.upper():
            raise ModelError(f"the model stopped in {log.name}: {text.strip()[-300:]}")
        found.update(read_codes(codes_path, chunk))
    return [found[value] for value in inputs], child_cpu_s() - started


def read_codes(path, chunk):
    """Code and state for each input of chunk, from a file of input, code and state lines in the same order."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) != len(chunk):
        raise ModelError(f"{path} holds {len(rows)} codes for {len(chunk)} inputs")
    found = {}
    for value, row in zip(chunk, rows):
        try:
            if len(row) != 3:
                raise ValueError
            sent, code, state = float(row[0]), int(row[1]), float(row[2])
        except ValueError:
            raise ModelError(f"{path} holds {' '.join(row)!r}, not an input, a code and a state") from None
        if abs(sent - value) > 1e-8:
            raise ModelError(f"{path} gives input {row[0]} where {value:.9f} was sent")
        found[value] = (code, state)
    return found


def jobs():
    return max(1, min(4, len(os.sched_getaffinity(0))))
