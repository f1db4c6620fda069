import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.sndr import POINTS  # noqa: E402
from model import loop  # noqa: E402
from model.sweep import SETTLE, parameters  # noqa: E402

DOC = Path(__file__).resolve().parent
SWEEPS = DOC / "sweeps"
SIZE = (6.0, 3.6)
CORNER_STYLE = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C3"}


def finish(figure, axis, out, xlabel, ylabel, title):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, linewidth=0.3)
    if axis.get_legend_handles_labels()[0]:
        axis.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def rows(path):
    with path.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return list(csv.DictReader(lines))


def sndr_against_level(out):
    figure, axis = plt.subplots(figsize=SIZE)
    data = rows(SWEEPS / "amplitude.csv")
    for corner in CORNER_STYLE:
        points = [(float(row["level_dbfs"]), float(row["sndr_db"])) for row in data
                  if row["corner"] == corner and row["sndr_db"]]
        if points:
            level, sndr = zip(*points)
            axis.plot(level, sndr, marker=".", color=CORNER_STYLE[corner], label=corner)
    axis.axhline(72, color="0.5", linestyle="--", linewidth=0.8)
    finish(figure, axis, out, "input level (dBFS)", "SNDR, 20 Hz to 4 kHz (dB)",
           "Model SNDR against input level, 1 kHz tone")


def model_spectrum(out, corner="tt"):
    record = json.loads((SWEEPS / "parameters.json").read_text())
    params = parameters(record["corners"][corner])
    vin = loop.tone(SETTLE + POINTS, loop.FULL_SCALE * 10 ** (-6 / 20), 1000.0, params.fs)
    bits = loop.simulate(vin, params, seed=1).bits[SETTLE:]
    samples = np.where(bits == 1, loop.FULL_SCALE, -loop.FULL_SCALE)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(POINTS) / POINTS)
    power = 2 * np.abs(np.fft.rfft(samples * window)) ** 2 / (POINTS * np.sum(window ** 2))
    freq = np.fft.rfftfreq(POINTS, 1 / params.fs)
    dbfs = 10 * np.log10(power / (loop.FULL_SCALE ** 2 / 2) + 1e-30)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(freq[1:], dbfs[1:], linewidth=0.5)
    axis.axvspan(20, 4000, color="0.9", zorder=0)
    axis.set_xlim(10, params.fs / 2)
    axis.set_ylim(-170, 5)
    finish(figure, axis, out, "frequency (Hz)", "power per bin (dBFS)",
           f"Model bitstream at -6 dBFS, {corner}, 65536 points, Hann")


def printed(folder, name):
    for line in (folder / "run.log").read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == name and fields[1] == "=":
            return float(fields[2])
    raise ValueError(f"{folder}: no {name} in run.log")


def loop_gain(out, folders):
    figure, axis = plt.subplots(figsize=SIZE)
    for folder in folders:
        corner = folder.name
        data = np.loadtxt(folder / "loop_gain.txt")
        label = (f"{corner}: fu {printed(folder, 'fu_mhz'):.2f} MHz, "
                 f"PM {printed(folder, 'phase_margin_deg'):.1f} deg")
        axis.semilogx(data[:, 0], data[:, 1], color=CORNER_STYLE.get(corner), label=label)
    axis.axhline(0, color="0.5", linewidth=0.8)
    finish(figure, axis, out, "frequency (Hz)", "|T| (dB)",
           "Differential loop gain, first integrator in p2, extracted amp")


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from recorded runs")
    parser.add_argument("--loop-runs", type=Path, nargs="*", default=[],
                        help="run folders of the loop bench, one a corner, each with loop_gain.txt")
    arguments = parser.parse_args()

    sndr_against_level(DOC / "sndr_vs_level.png")
    model_spectrum(DOC / "model_spectrum.png")
    if arguments.loop_runs:
        loop_gain(DOC / "loop_gain.png", arguments.loop_runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
