#!/usr/bin/env python3
"""Writes tests/cases/trajectory/CORNER.json from the trajectory.json that the modulator bench
leaves in its run folder: the model's parameters at the corner, the 256 counted bits and both
integrators' sampled outputs. The files in that folder are made by this script."""
import argparse
import json
from pathlib import Path

DIGITS = 7                      # 0.1 uV, far below the trajectory rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the modulator bench, e.g. build/X/spec/modulator/tt")
    parser.add_argument("--command", required=True, help="the signoff command that made the run")
    arguments = parser.parse_args()

    run = Path(arguments.run)
    record = json.loads((run / "trajectory.json").read_text())
    case = {
        "generated_by": "tests/cases/make_trajectory.py from a modulator bench run folder",
        "source": f"{arguments.command}, corner {run.name}, extracted amp and bootswitch",
        "dc_input": record["dc_input"],
        "parameters": record["parameters"],
        "bits": record["bits"],
        "v1": [round(value, DIGITS) for value in record["v1"]],
        "v2": [round(value, DIGITS) for value in record["v2"]],
    }
    folder = Path(__file__).resolve().parent / "trajectory"
    folder.mkdir(exist_ok=True)
    (folder / f"{run.name}.json").write_text(json.dumps(case, indent=1) + "\n")


if __name__ == "__main__":
    main()
