#!/usr/bin/env python3
import dataclasses
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from measure import MeasureError, read_table  # noqa: E402
from measure.bitstream import density, sample_bits  # noqa: E402
from model import loop  # noqa: E402
from model.blocks import (BlockError, block_parameters, describe, environment, figure,  # noqa: E402
                          run_deck, sampled_trajectory)

DECK = "benches/modulator.sp"
DELAY = 10e-6                   # first rising clock edge
START = 32                      # first counted cycle
COUNT = 256
DC_INPUT = 0.2


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        temp_c = float(environment("SIGNOFF_TEMP"))
        fclk = float(environment("SIGNOFF_FCLK"))
        vdd = float(environment("SIGNOFF_VDD"))
        params = block_parameters(folder, temp_c)

        # TRANSISTORS
        printed = run_deck(DECK, folder, "modulator")
        power_uw = figure(printed, "power_uw", DECK)
        time, volts = read_table(folder / "bit.txt")
        bits = sample_bits(time, volts, DELAY, fclk, START - 1, COUNT + 1, vdd)
        v1, v2 = sampled_trajectory(folder / "states.txt", DELAY, fclk, START, COUNT + 1)
        counted = bits[1:]

        # MODEL FROM THE SAME STATE
        state = (v1[0], v2[0], int(bits[0]))
        model_bits = loop.simulate(np.full(COUNT, DC_INPUT), loop.quiet(params), state=state).bits

        # MODEL ON THE TRANSISTORS' BITS
        trajectory = loop.trajectory(params, counted, v1, v2, DC_INPUT)
    except (BlockError, MeasureError, OSError, ValueError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1

    record = {"parameters": dataclasses.asdict(params), "bits": counted.tolist(),
              "v1": v1.tolist(), "v2": v2.tolist(), "dc_input": DC_INPUT}
    (folder / "trajectory.json").write_text(json.dumps(record) + "\n")

    for name, value in describe(params).items():
        print(f"{name} = {value:.6g}")
    print(f"density = {density(counted):.6f}")
    print(f"power_uw = {power_uw:.4f}")
    print(f"v1_start_v = {v1[0]:.6f}")
    print(f"v2_start_v = {v2[0]:.6f}")
    print(f"model_density = {density(model_bits):.6f}")
    print(f"same_bits = {float(np.mean(model_bits == counted)):.6f}")
    print(f"density_difference = {abs(density(model_bits) - density(counted)):.6f}")
    for name, value in trajectory.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
