#!/usr/bin/env python3
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import BlockError, environment, run_deck  # noqa: E402

DECK = "benches/cm_held.sp"
FIGURES = ("cm_held_pos_mv", "cm_held_neg_mv", "cm_error_pos_mv", "cm_error_neg_mv",
           "held_diff_pos_v", "held_diff_neg_v")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def expand(path, seen=()):
    """Netlist text with its includes written in place."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: missing")
    if path in seen:
        raise BlockError(f"{path}: includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1).strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            lines.extend(expand(target, seen + (path,)).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def subcircuits(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def without_subcircuit(text, name):
    """Netlist text with one subcircuit's definition taken out."""
    kept, inside, found = [], False, False
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() == name:
            inside, found = True, True
            continue
        if inside:
            if ENDS.match(line):
                inside = False
            continue
        kept.append(line)
    if not found or inside:
        raise BlockError(f"sign-off netlist: no complete subcircuit {name}")
    return "\n".join(kept) + "\n"


def schematic_netlist(extracted):
    """The sign-off netlist with the drawn amp replaced by its schematic."""
    text = without_subcircuit(expand(extracted), "amp")
    present = subcircuits(text)
    for cell in ("opamp", "cmfb", "amp"):
        if cell not in present:
            text += (ROOT / "cells" / f"{cell}.sp").read_text()
    return text


def run(folder, name, netlist):
    figures = run_deck(DECK, folder, name, netlist=netlist)
    output = (folder / f"{name}.log").read_text(errors="replace")
    for figure in FIGURES:
        count = len(re.findall(rf"^\s*{figure}\s*=", output, re.MULTILINE))
        if count != 1 or figure not in figures:
            raise BlockError(f"{name}: {count} values of {figure} (see {folder / f'{name}.log'})")
    return {figure: figures[figure] for figure in FIGURES}


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        extracted = Path(environment("SIGNOFF_NETLIST"))
        schematic = folder / "schematic_amp.spice"
        schematic.write_text(schematic_netlist(extracted))

        # SAME DECK, DRAWN AND SCHEMATIC AMP
        drawn = run(folder, "drawn", extracted)
        reference = run(folder, "schematic", schematic)
    except (BlockError, OSError) as error:
        print(f"cm_held: {error}", file=sys.stderr)
        return 1

    for name, value in drawn.items():
        print(f"{name} = {value:.6g}")
    for name in ("cm_held_pos_mv", "cm_held_neg_mv"):
        print(f"schematic_{name} = {reference[name]:.6g}")
    for side in ("pos", "neg"):
        difference = abs(drawn[f"cm_error_{side}_mv"] - reference[f"cm_error_{side}_mv"])
        print(f"layout_difference_{side}_mv = {difference:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
