import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 25e-9
FIRST_EDGE = 12.5e-9


def run_smoke(folder):
    controller = ROOT / "build/rtl/adc_controller.vvp"
    if not controller.is_file() or not shutil.which("ngspice"):
        pytest.fail("the smoke test needs ngspice and build/rtl/adc_controller.vvp (run make first)")
    # ngspice lowers the case of a path in sim_args, so the controller is linked beside the deck
    (folder / "controller.vvp").symlink_to(controller)
    text = (ROOT / "rtl/cosim_smoke.sp").read_text()
    assert "$ROOT/build/rtl/adc_controller.vvp" in text, "the smoke deck no longer names the controller where the test expects"
    deck = folder / "smoke.sp"
    deck.write_text(text.replace("$ROOT/build/rtl/adc_controller.vvp", "./controller.vvp"))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-2000:]
    assert "Unable to open" not in output, output[-2000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", output)}


def test_two_conversions_in_cosimulation(tmp_path):
    found = run_smoke(tmp_path)
    assert found["code_before"] == 0
    assert found["code_first"] == 86
    assert found["code_second"] == 85
    assert found["rst_in_reset"] > 1.0 and found["force_in_reset"] > 1.0

    # reset lasts phases 0 and 1, the forced period phase 2, valid phase 259
    assert found["rst_fall"] == pytest.approx(FIRST_EDGE + 2 * PERIOD, abs=0.2e-9)
    assert found["force_fall"] == pytest.approx(FIRST_EDGE + 3 * PERIOD, abs=0.2e-9)
    assert found["valid_first_rise"] == pytest.approx(FIRST_EDGE + 259 * PERIOD, abs=0.2e-9)
    assert found["valid_first_fall"] - found["valid_first_rise"] == pytest.approx(PERIOD, abs=0.2e-9)
    assert found["valid_second_rise"] - found["valid_first_rise"] == pytest.approx(260 * PERIOD, abs=0.2e-9)
