import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import read_table
from measure.noise import BAND, band_integral, white_level
from model.loop import Integrator, Parameters, step_error

ROOT = Path(__file__).resolve().parent.parent

# Subcircuits that the sign-off netlist supplies, drawn or schematic. The decks' own includes of
# these files are dropped, as signoff drops them from a plain deck.
SUPPLIED = ("amp", "bootswitch", "bias", "comparator", "phases", "dac_driver", "opamp", "cmfb")

# Drawn cells come extracted and flat, with their inner nets named by the path joined with
# underscores (xop/xp is xop_xp).
DRAWN = ("amp",)

# BLOCK DECKS
INT1_DECK = "benches/int1_p2.sp"
INT2_DECK = "benches/int2_p2.sp"
SLEW_DECK = "benches/model_slew.sp"
SETTLING_DECK = "benches/settling.sp"
COMPARATOR_DECK = "benches/comparator.sp"
PHASES_DECK = "benches/phases.sp"
CAPACITOR_DECK = "benches/model_caps.sp"

# Span of the settling step that the slow tail is fitted over, from the start of the window.
# The fast pole and the slewing are gone by its start, and the residual is still well above the
# solver's resolution at its end.
TAIL_SPAN = (300e-9, 3e-6)
TAIL_FLOOR = 1e-6               # V, residuals below this are left out of the fit
SETTLING_CHECK = 440e-9         # the settling row's instant after p2d rises

# The output range row, 0.35 to 1.15 V a side, as a differential peak. The slew bench's
# staircase reads wider ranges (0.08 to 1.40 V a side at tt).
SWING = 0.8

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class BlockError(RuntimeError):
    """A block run that failed or printed no usable figure."""


def flatten(path, seen=()):
    """Deck text with the project's includes written in place and supplied cells dropped."""
    path = Path(path)
    full = path if path.is_absolute() else ROOT / path
    if not full.is_file():
        raise BlockError(f"{path}: missing")
    if full in seen:
        raise BlockError(f"{path}: includes itself")
    lines = []
    for line in full.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = Path(match.group(1))
        if target.parent.name == "cells" and target.stem in SUPPLIED:
            continue
        body = flatten(target, seen + (full,)).splitlines()
        lines.extend(body_lines(body))
    return "\n".join(lines) + "\n"


def drawn_nets(text):
    """Deck text with inner nets of drawn instances under their extracted names."""
    joined = re.sub(r"\n\+", " ", text)
    instances = set()
    for line in joined.splitlines():
        tokens = [token for token in line.split() if "=" not in token]
        if len(tokens) > 1 and tokens[0].lower().startswith("x") and tokens[-1] in DRAWN:
            instances.add(tokens[0])
    for name in sorted(instances):
        text = re.sub(r"\b(" + re.escape(name) + r")\.([A-Za-z_][\w.]*\w)",
                      lambda match: match.group(1) + "." + match.group(2).replace(".", "_"), text)
    return text


def body_lines(lines):
    """An included file's lines without a closing .end."""
    return [line for line in lines if line.strip().lower() != ".end"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set; run this through signoff")
    return value


def run_deck(deck, folder, name, timeout=3600, netlist=None):
    """Run one deck at the sign-off corner, on the sign-off netlist unless another is given,
    and return its printed figures."""
    header = environment("SIGNOFF_HEADER")
    netlist = netlist or environment("SIGNOFF_NETLIST")
    body = drawn_nets(flatten(deck)).splitlines()
    title = body[0]
    text = "\n".join([title, f".include {header}", f".include {netlist}"] + body[1:]) + "\n"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)

    log = folder / f"{name}.log"
    with log.open("w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BlockError(f"{deck}: ngspice ran over {timeout} s") from None
        except FileNotFoundError:
            raise BlockError("ngspice is not on PATH") from None

    figures = {}
    errors = []
    for line in log.read_text(errors="replace").splitlines():
        stripped = line.strip()
        if stripped.startswith("Error") or stripped.startswith("ERROR"):
            errors.append(stripped)
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if result.returncode != 0:
        raise BlockError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    if errors:
        raise BlockError(f"{deck}: {errors[0]} (see {log})")
    return figures


def figure(figures, name, deck):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise BlockError(f"{deck}: no figure {name}")
    return value


def opamp_noise(path, fu):
    """White density (V^2/Hz) and flicker coefficient (V^2, S = K/f) of an op-amp noise file.

    The white part is the density's floor below fu. The rest of the band's power is taken as
    flicker spread as 1/f over the band.
    """
    freq, density = read_table(path)
    density_v2 = density ** 2
    white = white_level(freq, density_v2, fu)
    total = band_integral(freq, density_v2)
    flicker = max(total - white * (BAND[1] - BAND[0]), 0.0)
    return white, flicker / math.log(BAND[1] / BAND[0])


def slow_tail(path, start, step):
    """Share of the step and time constant of the slow tail of a step response file.

    The file holds time and the differential output. The final value is the last sample, and
    log |residual| is fitted with a straight line over TAIL_SPAN from `start`.
    """
    time, out = read_table(path)
    final = out[-1]
    residual = (final - out) * math.copysign(1.0, step)
    chosen = (time >= start + TAIL_SPAN[0]) & (time <= start + TAIL_SPAN[1]) & (residual > TAIL_FLOOR)
    if np.count_nonzero(chosen) < 10:
        raise BlockError(f"{path}: too few points of the slow tail to fit")
    slope, intercept = np.polyfit(time[chosen] - start, np.log(residual[chosen]), 1)
    if slope >= 0:
        raise BlockError(f"{path}: the slow tail does not decay")
    return math.exp(intercept) / abs(step), -1.0 / slope


def capacitors(figures):
    """Cs1, Ci1, Cs2 and Ci2 in F from the capacitor deck."""
    return tuple(figure(figures, name, CAPACITOR_DECK) * 1e-15
                 for name in ("cs1_ff", "ci1_ff", "cs2_ff", "ci2_ff"))


def block_parameters(folder, temp_c):
    """Parameters of the model from the block decks, simulated at the sign-off corner."""
    folder = Path(folder)
    int1 = run_deck(INT1_DECK, folder, "int1")
    int2 = run_deck(INT2_DECK, folder, "int2")
    slew_steps = run_deck(SLEW_DECK, folder, "slew")
    settling = run_deck(SETTLING_DECK, folder, "settling")
    comparator = run_deck(COMPARATOR_DECK, folder, "comparator")
    phases = run_deck(PHASES_DECK, folder, "phases")
    cs1, ci1, cs2, ci2 = capacitors(run_deck(CAPACITOR_DECK, folder, "capacitors"))

    # The slew figures are single-ended, worst of rise and fall. A differential step moves both
    # outputs the opposite way, so its rate is their sum in either direction. The second
    # integrator's op-amp is the same cell with a lighter load, so it takes the first's rates.
    slew = (figure(slew_steps, "slew_pos_v_per_us", SLEW_DECK)
            + figure(slew_steps, "slew_neg_v_per_us", SLEW_DECK)) * 1e6
    window = figure(phases, "window_ns", PHASES_DECK) * 1e-9
    fu1 = figure(int1, "fu_mhz", INT1_DECK) * 1e6
    white, flicker = opamp_noise(folder / "noise1.txt", fu1)

    # The second integrator takes the first one's tail, because it has no step bench of its own.
    share, tail_tau = slow_tail(folder / "step.txt", figure(settling, "t_window", SETTLING_DECK),
                                figure(settling, "step_v", SETTLING_DECK))

    params = Parameters(
        int1=Integrator(cs=cs1, ci=ci1, gain_db=figure(int1, "gain_db", INT1_DECK), fu_hz=fu1,
                        slew_pos=slew, slew_neg=slew, window_s=window, swing=SWING,
                        tail_share=share, tail_tau_s=tail_tau),
        int2=Integrator(cs=cs2, ci=ci2, gain_db=figure(int2, "gain_db", INT2_DECK),
                        fu_hz=figure(int2, "fu_mhz", INT2_DECK) * 1e6,
                        slew_pos=slew, slew_neg=slew, window_s=window, swing=SWING,
                        tail_share=share, tail_tau_s=tail_tau),
        temp_c=temp_c,
        white_v2_hz=white,
        flicker_v2=flicker,
        comparator_offset=figure(comparator, "offset_mv", COMPARATOR_DECK) * 1e-3,
        comparator_hysteresis=figure(comparator, "hysteresis_mv", COMPARATOR_DECK) * 1e-3,
    )
    return params


def describe(params):
    """Figures of a parameter set, in the units the benches print."""
    return {
        "cs1_ff": params.int1.cs * 1e15,
        "cs2_ff": params.int2.cs * 1e15,
        "gain1_db": params.int1.gain_db,
        "fu1_mhz": params.int1.fu_hz / 1e6,
        "gain2_db": params.int2.gain_db,
        "fu2_mhz": params.int2.fu_hz / 1e6,
        "slew_diff_v_per_us": params.int1.slew_pos / 1e6,
        "window_ns": params.int1.window_s * 1e9,
        "tail_share_ppm": params.int1.tail_share * 1e6,
        "tail_tau_ns": params.int1.tail_tau_s * 1e9,
        "model_settling_mv": abs(step_error(0.4, params.int1, SETTLING_CHECK)) * 1e3,
        "white_nv_rthz": math.sqrt(params.white_v2_hz) * 1e9,
        "flicker_uv_at_1hz": math.sqrt(params.flicker_v2) * 1e6,
        "comparator_offset_mv": params.comparator_offset * 1e3,
        "comparator_hysteresis_mv": params.comparator_hysteresis * 1e3,
    }


def sampled_trajectory(path, delay, fclk, start, count, before=5e-9):
    """Both integrators' differential outputs ahead of the edges that start cycles start .. start+count-1."""
    columns = read_table(path, columns=5)
    time = columns[0]
    at = delay + np.arange(start, start + count) / fclk - before
    if at[0] < time[0] or at[-1] > time[-1]:
        raise BlockError(f"{path}: no samples from {at[0]:.4g} s to {at[-1]:.4g} s")
    v1 = np.interp(at, time, columns[1]) - np.interp(at, time, columns[2])
    v2 = np.interp(at, time, columns[3]) - np.interp(at, time, columns[4])
    return v1, v2
