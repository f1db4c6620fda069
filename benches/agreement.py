#!/usr/bin/env python3
import dataclasses
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from measure import MeasureError, read_table  # noqa: E402
from measure.bitstream import density, sample_bits  # noqa: E402
from model import loop  # noqa: E402
from model.blocks import BlockError, block_parameters, describe, environment, run_deck, sampled_states  # noqa: E402

DECK = "benches/agreement.sp"
DELAY = 10e-6                   # first rising clock edge
START = 32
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
        run_deck(DECK, folder, "modulator")
        time, volts = read_table(folder / "bit.txt")
        transistor_bits = sample_bits(time, volts, DELAY, fclk, START - 1, COUNT + 1, vdd)
        v1, v2 = sampled_states(folder / "states.txt", DELAY, fclk, START)

        # MODEL FROM THE SAME STATE
        # The transistor transient has no device noise and its MIM capacitors no local mismatch,
        # so the model runs here without noise or capacitor mismatch.
        quiet = dataclasses.replace(params, kt_noise=False, white_v2_hz=0.0, flicker_v2=0.0,
                                    capacitor_sigma=0.0)
        state = (v1, v2, int(transistor_bits[0]))
        model_bits = loop.simulate(np.full(COUNT, DC_INPUT), quiet, state=state).bits

        transistor_density = density(transistor_bits[1:])
        model_density = density(model_bits)
    except (BlockError, MeasureError, OSError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    for name, value in describe(params).items():
        print(f"{name} = {value:.6g}")
    print(f"v1_start_v = {v1:.6f}")
    print(f"v2_start_v = {v2:.6f}")
    print(f"transistor_density = {transistor_density:.6f}")
    print(f"model_density = {model_density:.6f}")
    print(f"same_bits = {float(np.mean(model_bits == transistor_bits[1:])):.6f}")
    print(f"density_difference = {abs(model_density - transistor_density):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
