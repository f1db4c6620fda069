#!/usr/bin/env python3
"""Writes a noise run folder in the layout of the first integrator's deck into the folder given.
The densities are known in closed form. The tests write it into a temporary folder; its
rawfiles are not committed."""
import math
import sys
from pathlib import Path

import numpy as np

WHITE = 13e-9 ** 2              # V^2/Hz, op-amp floor, read across Cs1
FLICKER = 9.25e-12              # V^2, times Hz
POLE = 20e6                     # Hz, single pole of the sampled op-amp and reference noise
REFERENCE = 0.5e-9 ** 2         # V^2/Hz
SWITCH = 4e-30                  # A^2/Hz, off switch current into one virtual ground
BENCH = 2e-9 ** 2               # V^2/Hz, beside the estimate
CI1 = 2e-12
GRID = np.logspace(1, 9, 161)
OUTPUT_GRID = np.logspace(1, 8, 141)
PARAMS = """fu1_hz 9e6
fu2_hz 6.5e6
cs1_f 1e-12
ci1_f 2e-12
cs2_f 0.25e-12
ci2_f 0.5e-12
fs_hz 1.024e6
"""
CLASSES = """opamp sampled xamp
switch vground xnet.xmtp1
reference sampled rrefp
bench sampled rfixyp
"""


def lowpass(frequency):
    return 1 / (1 + (frequency / POLE) ** 2)


def write(path, frequency, density):
    with open(path, "w") as handle:
        for f, v in zip(frequency, density):
            handle.write(f" {f:.15e}  {v:.15e}\n")


def write_raw(path, frequency, vectors):
    """ASCII rawfile as ngspice's write gives it, densities in V/rtHz."""
    names = ["frequency"] + list(vectors)
    lines = ["Title: known noise case", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {frequency.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point, f in enumerate(frequency):
        lines.append(f" {point}\t{f:.15e}")
        lines += [f"\t{values[point]:.15e}" for values in vectors.values()]
    path.write_text("\n".join(lines) + "\n")


def plot(frequency, generators):
    """Vectors of a plot with the given generators, their device totals and the output total."""
    vectors, devices = {}, {}
    total = np.zeros(frequency.size)
    for name, device, density_v2 in generators:
        vectors[name] = np.sqrt(density_v2)
        devices[device] = devices.get(device, 0.0) + density_v2
        total += density_v2
    for device, density_v2 in devices.items():
        vectors[device] = np.sqrt(density_v2)
    vectors["onoise_spectrum"] = np.sqrt(total)
    vectors["inoise_spectrum"] = np.sqrt(total)
    return vectors


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / "noise1.txt", GRID, np.sqrt(WHITE + FLICKER / GRID))
    write(folder / "noise2.txt", GRID, np.full(GRID.size, math.sqrt(WHITE)))
    (folder / "params.txt").write_text(PARAMS)
    (folder / "classes.txt").write_text(CLASSES)

    # the switch's current reads as v = i / (2 pi f Ci) at the outputs
    pair = "onoise.m.xamp.xmip1.msky130_fd_pr__pfet_01v8"
    switch = "onoise.m.xnet.xmtp1.msky130_fd_pr__nfet_01v8"
    sampled = [
        (pair + ".id", pair, WHITE * lowpass(GRID)),
        (pair + ".1overf", pair, FLICKER / GRID * lowpass(GRID)),
        (switch + ".id", switch, np.full(GRID.size, 1e-24)),
        ("onoise_rrefp_thermal", "onoise_rrefp", REFERENCE * lowpass(GRID)),
        ("onoise_rfixyp_thermal", "onoise_rfixyp", BENCH * lowpass(GRID)),
    ]
    output = [
        (pair + ".id", pair, np.full(OUTPUT_GRID.size, 4 * WHITE)),
        (switch + ".id", switch, SWITCH / (2 * math.pi * OUTPUT_GRID * CI1) ** 2),
        ("onoise_rrefp_thermal", "onoise_rrefp", np.full(OUTPUT_GRID.size, REFERENCE)),
    ]
    write_raw(folder / "sampled.raw", GRID, plot(GRID, sampled))
    write_raw(folder / "output.raw", OUTPUT_GRID, plot(OUTPUT_GRID, output))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_noise_known.py FOLDER")
    main(Path(sys.argv[1]))
