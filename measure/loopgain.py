import math
import sys
from pathlib import Path

import numpy as np

SIGNALS = ("v(otap)", "v(otan)", "v(probep)", "v(proben)", "i(vinjp)", "i(vinjn)", "i(vmetp)", "i(vmetn)")


def read_run(path):
    """Frequency and complex columns of one wrdata file, by vector name."""
    path = Path(path)
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 3 or names[0] != "frequency" or len(names) % 2 != 1:
        raise ValueError(f"{path}: not a wrdata file of complex vectors")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: ragged or empty table")
    if not np.all(np.isfinite(data)) or not np.all(np.diff(data[:, 0]) > 0):
        raise ValueError(f"{path}: values not finite or frequencies not rising")
    columns = {names[1 + 2 * k]: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(names) // 2)}
    missing = [name for name in SIGNALS if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return data[:, 0], columns


def combine(tv, ti):
    """Return ratio from the voltage and current injection ratios (Middlebrook's double injection).

    Exact for any impedance on either side of the probe, so no DC break is needed.
    """
    return (tv * ti - 1) / (tv + ti + 2)


def mode_gain(voltage_run, current_run, sign):
    """Loop gain of one mode: sign +1 sums the two sides (common mode), -1 takes their difference."""
    frequency, v = voltage_run
    frequency_i, c = current_run
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i):
        raise ValueError("voltage and current runs have different frequencies")

    def side(run, p, n):
        return run[p] + sign * run[n]

    driver = side(v, "v(otap)", "v(otan)")
    load = side(v, "v(probep)", "v(proben)")
    tv = -driver / load

    # vinj runs from the driver to the probe node, so the driver's current is minus its branch current
    driver_current = -side(c, "i(vinjp)", "i(vinjn)")
    load_current = side(c, "i(vmetp)", "i(vmetn)")
    ti = -driver_current / load_current
    return frequency, combine(tv, ti)


def margins(frequency, gain):
    """Unity-gain frequency (the highest downward crossing) and the least phase margin over all crossings."""
    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = []
    for k in range(len(frequency) - 1):
        if magnitude[k] >= 0 > magnitude[k + 1]:
            share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
            log_f = math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
            angle = phase[k] + share * (phase[k + 1] - phase[k])
            # margin to -180 degrees, taken from -180 to 180 so that a lag past -180 reads negative
            crossings.append((10 ** log_f, (angle + 360) % 360 - 180))
    if not crossings:
        raise ValueError("the loop gain never falls through unity in the swept range")
    return crossings[-1][0], min(margin for _, margin in crossings)


STATES = ("clock_low", "clock_high")


def measure(folder, state):
    """Loop figures with the comparator load held in one clock state."""
    folder = Path(folder)
    runs = {name: read_run(folder / f"loop_{name}_{state}.txt") for name in ("dm_v", "dm_i", "cm_v", "cm_i")}
    ugf, pm = margins(*mode_gain(runs["dm_v"], runs["dm_i"], -1))
    cm_ugf, cm_pm = margins(*mode_gain(runs["cm_v"], runs["cm_i"], +1))
    return {"ugf_mhz": ugf / 1e6, "pm_deg": pm, "cm_ugf_mhz": cm_ugf / 1e6, "cm_pm_deg": cm_pm}


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m measure.loopgain RUN_FOLDER")
    figures = [measure(argv[1], state) for state in STATES]
    for state, found in zip(STATES, figures):
        for name, value in found.items():
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv)
