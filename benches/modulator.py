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


def quiet(params):
    """The model as the transistor transient sees it, without device noise or capacitor mismatch."""
    return dataclasses.replace(params, kt_noise=False, white_v2_hz=0.0, flicker_v2=0.0,
                               capacitor_sigma=0.0)


def trajectory_figures(params, bits, v1, v2, vin=DC_INPUT):
    """RMS and largest difference, in mV, between the model's and the transistors' outputs.

    `bits` holds the decisions of the counted cycles, and v1 and v2 the transistors' outputs at
    the start of those cycles and of the one after. Each cycle the model steps from the
    transistors' own outputs with their own bit.
    """
    count = len(bits)
    model1, model2 = loop.replay(np.full(count, vin), bits, v1[:count], v2[:count], quiet(params))
    miss1 = (model1 - v1[1:count + 1]) * 1e3
    miss2 = (model2 - v2[1:count + 1]) * 1e3
    return {
        "traj_v1_rms_mv": float(np.sqrt(np.mean(miss1 ** 2))),
        "traj_v1_max_mv": float(np.max(np.abs(miss1))),
        "traj_v2_rms_mv": float(np.sqrt(np.mean(miss2 ** 2))),
        "traj_v2_max_mv": float(np.max(np.abs(miss2))),
    }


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
        model_bits = loop.simulate(np.full(COUNT, DC_INPUT), quiet(params), state=state).bits

        # MODEL ON THE TRANSISTORS' BITS
        trajectory = trajectory_figures(params, counted, v1, v2)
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
