import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import linearity, loopgain  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def save(figure, target, run):
    figure.text(0.01, 0.005, f"run: {run}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target, dpi=90)
    plt.close(figure)


def transfer(folder, target):
    """Model transfer curve, INL and DNL, from the sweep.txt of each corner's model run."""
    figure, (curve, inl_axis, dnl_axis) = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=False)
    for corner in CORNERS:
        inputs, codes = linearity.read_sweep(Path(folder) / corner / "sweep.txt")
        inl, dnl = linearity.linearity(linearity.edges(inputs, codes))
        curve.step(inputs, codes, where="post", color=COLOURS[corner], label=corner, linewidth=0.8)
        inl_axis.plot(range(1, 256), inl, color=COLOURS[corner], label=corner, linewidth=0.8)
        dnl_axis.plot(range(1, 255), dnl, color=COLOURS[corner], label=corner, linewidth=0.8)
    curve.set(xlabel="VINP - VINN at the sensor (V)", ylabel="code", title="Transfer curve (model)")
    inl_axis.set(xlabel="code edge", ylabel="INL (LSB)", ylim=(-1, 1))
    dnl_axis.set(xlabel="code", ylabel="DNL (LSB)", ylim=(-0.5, 0.5))
    for axis in (curve, inl_axis, dnl_axis):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper left")
    save(figure, target, folder)


def loop(folder, target):
    """Differential loop gain of each corner's loop run, with the comparator clock high."""
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for corner in CORNERS:
        runs = {name: loopgain.read_run(Path(folder) / corner / f"loop_{name}_clock_high.txt") for name in ("dm_v", "dm_i")}
        frequency, gain = loopgain.mode_gain(runs["dm_v"], runs["dm_i"], -1)
        ugf, margin = loopgain.margins(frequency, gain)
        label = f"{corner}: {ugf / 1e6:.0f} MHz, {margin:.1f} deg"
        magnitude.semilogx(frequency, 20 * numpy.log10(numpy.abs(gain)), color=COLOURS[corner], label=label)
        phase.semilogx(frequency, numpy.degrees(numpy.unwrap(numpy.angle(gain))), color=COLOURS[corner])
    magnitude.axhline(0, color="0.5", linewidth=0.6)
    magnitude.set(ylabel="loop gain (dB)", title="Loop gain, extracted integrator and comparator, comparator clock high")
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    magnitude.legend(fontsize=7)
    save(figure, target, folder)


def decision(values, target):
    """Comparator decision time against overdrive, from the values.csv of a swept decision run."""
    points = {}
    with open(values) as table:
        for row in csv.DictReader(table):
            if row["row"] != "decision":
                continue
            corner, _, setting = row["where"].partition(" overdrive=")
            points.setdefault(corner, []).append((float(setting) * 1e3, float(row["value"])))
    if not points:
        raise SystemExit(f"{values} holds no decision row")
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        found = sorted(points[corner])
        axis.semilogx([p[0] for p in found], [p[1] for p in found], "o-", color=COLOURS[corner], label=corner)
    axis.axhline(2, color="0.5", linewidth=0.6)
    axis.set(xlabel="overdrive (mV)", ylabel="decision time (ns)", title="Comparator decision time (extracted comparator)", ylim=(0, 2.2))
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    save(figure, target, values)


def main(argv):
    plots = {"transfer": transfer, "loop": loop, "decision": decision}
    if len(argv) != 3 or argv[0] not in plots:
        raise SystemExit("usage: python doc/plot_curves.py transfer|loop|decision RUN OUT.png")
    plots[argv[0]](argv[1], argv[2])


if __name__ == "__main__":
    main(sys.argv[1:])
