#!/usr/bin/env python3
import dataclasses
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from measure import MeasureError  # noqa: E402
from measure.sndr import POINTS, bitstream_sndr  # noqa: E402
from model import loop  # noqa: E402
from model.blocks import BlockError, block_parameters, describe, environment  # noqa: E402

SIGNAL_DBFS = -6.0
TONE_HZ = 1000.0
SETTLE = 1024                   # cycles ahead of the record, one whole period of the tone
SEEDS = (1, 2, 3, 4)            # noise and capacitor mismatch draws
DC_INPUT = 0.2
DC_START = 64
DC_COUNT = 256


def sndr(params, seed):
    amplitude = loop.FULL_SCALE * 10 ** (SIGNAL_DBFS / 20)
    vin = loop.tone(SETTLE + POINTS, amplitude, TONE_HZ, params.fs)
    run = loop.simulate(vin, params, seed=seed)
    return bitstream_sndr(run.bits[SETTLE:], params.fs, TONE_HZ, SIGNAL_DBFS, 0.0)


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        temp_c = float(environment("SIGNOFF_TEMP"))
        params = block_parameters(folder, temp_c)
        params = loop.with_mismatch(params)

        results = [sndr(params, seed) for seed in SEEDS]
        dc = loop.simulate(np.full(DC_START + DC_COUNT, DC_INPUT), params, seed=SEEDS[0])
        density = float(np.mean(dc.bits[DC_START:]))
    except (BlockError, MeasureError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    record = dataclasses.asdict(params)
    (folder / "parameters.json").write_text(json.dumps(record, indent=2) + "\n")

    for name, value in describe(params).items():
        print(f"{name} = {value:.6g}")
    for seed, result in zip(SEEDS, results):
        print(f"sndr_db = {result.sndr_db:.3f}")
        print(f"signal_dbfs_{seed} = {result.level_dbfs:.4f}")
    print(f"density = {density:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
