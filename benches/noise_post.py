#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, environment_number, read_params  # noqa: E402
from measure.noise import estimate, read_classes, read_raw  # noqa: E402

PARAMS = ("fu1_hz", "fu2_hz", "cs1_f", "ci1_f", "cs2_f", "ci2_f", "fs_hz")
TERMS = ("ktc1", "flicker1", "white1", "switch1", "reference", "int2", "network1", "bench1")


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        temp_c = environment_number("SIGNOFF_TEMP")

        folder = Path(folder)
        params = read_params(folder / "params.txt", PARAMS)
        terms = estimate(
            sampled=read_raw(folder / "sampled.raw"), output=read_raw(folder / "output.raw"),
            classes=read_classes(folder / "classes.txt"),
            fu1=params["fu1_hz"], fu2=params["fu2_hz"],
            cs1=params["cs1_f"], ci1=params["ci1_f"], cs2=params["cs2_f"], ci2=params["ci2_f"],
            fs=params["fs_hz"], temp_c=temp_c)
    except MeasureError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    # an estimate from .noise plus sampled kT/C, not a transient noise run
    print(f"input_uvrms = {terms['input']:.4f}")
    for name in TERMS:
        print(f"{name}_uvrms = {terms[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
