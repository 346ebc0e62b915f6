import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["integrator", "comparator", "feedback_dac"]
ROUNDS = 4


def test_layouts_build_side_by_side(tmp_path):
    failures = []
    for round_index in range(ROUNDS):
        folder = tmp_path / f"round{round_index}"
        folder.mkdir()
        runs = {
            cell: subprocess.Popen(
                [sys.executable, f"layout/{cell}.py", str(folder / f"{cell}.gds")],
                cwd=ROOT,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                text=True,
            )
            for cell in CELLS
        }
        for cell, process in runs.items():
            output, _ = process.communicate(timeout=300)
            gds = folder / f"{cell}.gds"
            if process.returncode != 0 or not gds.is_file() or gds.stat().st_size == 0:
                failures.append(f"round {round_index}, {cell}: exit {process.returncode}\n{output[-2000:]}")
    assert not failures, "\n".join(failures)


def test_layout_leaves_no_temporary_folder(tmp_path):
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    result = subprocess.run(
        [sys.executable, "layout/comparator.py", str(tmp_path / "comparator.gds")],
        cwd=ROOT,
        env={**os.environ, "TMPDIR": str(scratch)},
        capture_output=True,
        text=True,
        timeout=300,
    )
    assert result.returncode == 0, result.stderr
    assert list(scratch.iterdir()) == []
