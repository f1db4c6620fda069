import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import budget, kit

KT70 = 1.380649e-23 * 343.15

OPAMP = Path(__file__).resolve().parent.parent / "cells" / "opamp.sp"

# NOISE BENCH TERMS, uVrms
# signoff sim signoff/modulator.toml noise --corner tt,slow_cold,fast_hot -j 2, after make layout,
# with the noise split by generator: extracted amp, 3 x 17.5 um Miller units, at 70 C
BENCH = {
    "tt": {"ktc1": 12.168, "flicker1": 7.575, "white1": 9.4275, "switch1": 0.0144, "int2": 1.3097,
           "input": 17.206},
    "slow_cold": {"ktc1": 12.168, "flicker1": 7.4752, "white1": 8.8848, "switch1": 0.0037, "int2": 1.3019,
                  "input": 16.87},
    "fast_hot": {"ktc1": 12.168, "flicker1": 7.617, "white1": 9.9117, "switch1": 0.0551, "int2": 1.3164,
                 "input": 17.495},
}

# SINGLE DEVICES AT 70 C, tt
# One kit device, diode-connected on an ideal current source. Its drain current noise is the
# drain voltage noise of .noise times gm + gds from .op, read at 1 kHz for flicker and at 1 MHz,
# less that flicker carried on as f^-EF, for channel noise. signoff sim --corner tt --at temp=70
# --schematic on a deck of that circuit, commit aef011d, which gives the first three rows exactly as
# they were first typed in. W, L, Id, gm/Id, flicker at 1 kHz and channel noise, A^2/Hz
DEVICES = [
    (budget.NFET, 6.0, 6.0, 4e-6, 9.82, 44.45e-24, 1.712e-24),
    (budget.NFET, 8.0, 2.0, 4e-6, 16.02, 213.8e-24, 2.556e-24),
    (budget.PFET, 25.0, 1.0, 2e-6, 15.49, 9.15e-24, 0.390e-24),
    (budget.PFET, 25.0, 1.0, 3e-6, 15.06, 17.86e-24, 0.615e-24),     # pair finger on the 12-unit tail
]


# KNOWN ANSWERS


def test_ktc_of_1pf_at_70c():
    assert math.sqrt(budget.ktc_v2(1e-12, 70.0, 128)) == pytest.approx(12.168e-6, rel=1e-3)
    assert math.sqrt(budget.ktc_v2(1e-12, 27.0, 128)) == pytest.approx(11.381e-6, rel=1e-3)


def test_ktc_catches_factor_of_two():
    base = budget.ktc_v2(1e-12, 70.0, 128)
    assert budget.ktc_v2(2e-12, 70.0, 128) == pytest.approx(base / 2, rel=1e-12)
    assert budget.ktc_v2(1e-12, 70.0, 256) == pytest.approx(base / 2, rel=1e-12)


def test_folded_white_of_first_cut():
    # 13 nV/rtHz over fu = 9 MHz
    assert math.sqrt(budget.folded_white_v2(13e-9 ** 2, 9e6, 128)) == pytest.approx(4.320e-6, rel=1e-3)
    assert budget.folded_white_v2(1e-16, 18e6, 128) == pytest.approx(2 * budget.folded_white_v2(1e-16, 9e6, 128))


def test_total_of_known_terms():
    assert budget.rss([3.0, 4.0]) == pytest.approx(5.0)
    assert budget.rss([12.2, 4.4, 7.0, 5.0]) == pytest.approx(15.56, abs=0.01)


def test_band_power_integral():
    assert budget.band_power_integral(1.0) == pytest.approx(math.log(200))
    assert budget.band_power_integral(0.0) == pytest.approx(3980.0)
    assert budget.band_power_integral(0.84) == pytest.approx((4000 ** 0.16 - 20 ** 0.16) / 0.16)


def test_band_edge_gain_and_sndr():
    assert budget.in_band_gain(0.5, 4000.0, 1.024e6) == pytest.approx(20.372, rel=1e-4)
    assert budget.sndr_db(0.25 / math.sqrt(2), 18.87e-6) == pytest.approx(79.4, abs=0.05)
    with pytest.raises(ValueError):
        budget.sndr_db(0.1, 0.0)


def test_thermal_current_of_known_point():
    # 4kT Vdseff/Id (gm + gmbs)^2 (0.94^2 - 0.26^2) with 0.19 V, 4 uA and 50 uS
    model = {"model": "test", "tnoimod": 1.0, "rnoia": 0.94, "rnoib": 0.26}
    point = budget.Point(current=4e-6, gm=40e-6, gmbs=10e-6, vgsteff=0.1, vdseff=0.19, abulk=1.2, ueff=0.03)
    expected = 4 * KT70 * 0.19 / 4e-6 * 50e-6 ** 2 * (0.94 ** 2 - 0.26 ** 2)
    assert budget.thermal_current(model, point, 70.0) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.836e-24, rel=1e-3)


def test_flicker_current_of_known_point():
    # NOIA only, weak and strong parts worked by hand for a 6/6 um nfet at 4 uA
    model = dict(kit.device_parameters(budget.NFET, "tt", 6.0, 6.0), noib=0.0, noic=0.0)
    point = budget.Point(current=4e-6, gm=38e-6, gmbs=9e-6, vgsteff=0.16, vdseff=0.19, abulk=1.26, ueff=0.0288)
    cox = 3.9 * 8.8541878128e-12 / 4.148e-9
    weff, leff = 6e-6 - 2 * model["wint"], 6e-6 - 2 * model["lint"]
    nstar = budget.trap_charge_density(model, 70.0)
    n0 = cox * 0.16 / 1.602176634e-19
    strong = (1.602176634e-19 ** 2 * KT70 * 4e-6 * 0.0288 * 2.5e42 * math.log(1 + n0 / nstar)
              / (1e10 * 1e3 ** 0.84 * 1.26 * cox * (leff + 2e-7) ** 2))
    weak = 2.5e42 * KT70 * 16e-12 / (1e10 * 1e3 ** 0.84 * weff * leff * nstar ** 2)
    assert budget.flicker_current(model, point, 6.0, 6.0, 1e3, 70.0) == pytest.approx(
        strong * weak / (strong + weak), rel=1e-9)
    assert budget.flicker_current(model, point, 6.0, 6.0, 2e3, 70.0) == pytest.approx(
        budget.flicker_current(model, point, 6.0, 6.0, 1e3, 70.0) / 2 ** 0.84, rel=1e-9)


def test_trap_charge_density_of_the_nfet():
    # vt (Cox + Cdep0) / q with NDEP 1.7e17 and TNOM 30 C: Cdep0 near 1.3 mF/m^2
    model = kit.device_parameters(budget.NFET, "tt", 6.0, 6.0)
    cox = budget.oxide_capacitance(model)
    ratio = budget.trap_charge_density(model, 70.0) * 1.602176634e-19 / (budget.thermal_voltage(70.0) * cox)
    assert ratio == pytest.approx(1.157, abs=0.005)


# KIT


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_kit_noise_parameters(process):
    nfet = kit.device_parameters(budget.NFET, process, 6.0, 6.0)
    pfet = kit.device_parameters(budget.PFET, process, 25.0, 1.0)
    assert (nfet["type"], pfet["type"]) == ("n", "p")
    assert (nfet["fnoimod"], nfet["tnoimod"], pfet["fnoimod"], pfet["tnoimod"]) == (1, 1, 1, 1)
    assert (nfet["noia"], nfet["noib"], nfet["noic"], nfet["ef"]) == (2.5e42, 0.0, 0.0, 0.84)
    assert (pfet["noia"], pfet["noib"], pfet["noic"], pfet["ef"]) == (1.5e42, 0.0, 0.0, 1.0)
    assert (nfet["rnoia"], nfet["rnoib"], pfet["rnoia"], pfet["rnoib"]) == (0.94, 0.26, 0.69, 0.34)
    assert (nfet["lintnoi"], pfet["lintnoi"]) == (-1e-7, -2e-7)
    assert nfet["toxe"] == pytest.approx(4.148e-9)


def test_kit_corner_moves_the_effective_length():
    # lint = 1.1932e-8 - sw_polycd, where the corners take 5.5 nm off or on the poly
    lint = {process: kit.device_parameters(budget.NFET, process, 6.0, 6.0)["lint"] for process in ("tt", "ss", "ff")}
    assert lint["tt"] == pytest.approx(1.1932e-8)
    assert lint["ff"] == pytest.approx(1.1932e-8 + 5.5e-9)
    assert lint["ss"] == pytest.approx(1.1932e-8 - 5.5e-9)


def test_kit_mim_corners():
    assert kit.mim_parameters("nom") == pytest.approx((2e-15, 1.5e-7))
    assert budget.mim_capacitance(17.5, "nom") == pytest.approx(0.623e-12, rel=1e-3)
    assert budget.mim_scale("low") < 1 < budget.mim_scale("high")


def test_kit_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.device_parameters(budget.NFET, "tt", 6.0, 6.0)


def fake_kit(root, model_lines):
    combined = root / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(
        ".lib tt\n.param MC_MM_SWITCH=0\n.include continuous/parameters_fet_tt.spice\n"
        ".include continuous/models_fet.spice\n.endl tt\n")
    (combined / "continuous" / "parameters_fet_tt.spice").write_text(".param sw_polycd = {0.0}\n")
    if model_lines is not None:
        (combined / "continuous" / "models_fet.spice").write_text(
            ".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1\n"
            "Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}\n"
            ".ends sky130_fd_pr__nfet_01v8\n"
            ".model nshort_model.1 nmos\n+ lmin = 1e-6 lmax = 2e-5 wmin = 1e-6 wmax = 1e-3\n" + model_lines)


def test_kit_missing_parameter_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, "+ fnoimod = 1 tnoimod = 1 noib = 0 noic = 0 em = 4.1e7 ef = 0.84\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="noia"):
        kit.device_parameters(budget.NFET, "tt", 6.0, 6.0)


def test_kit_missing_model_file_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, None)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="models_fet.spice"):
        kit.device_parameters(budget.NFET, "tt", 6.0, 6.0)


def test_kit_size_outside_every_bin_fails():
    with pytest.raises(kit.KitError, match="bin"):
        kit.device_parameters(budget.NFET, "tt", 6.0, 40.0)


# AGAINST THE SIMULATOR


@pytest.mark.parametrize("name, width, length, current, gm_over_id, flicker, thermal", DEVICES)
def test_devices_against_their_noise_runs(name, width, length, current, gm_over_id, flicker, thermal):
    model, point = budget.device(name, width, length, current, "tt", 70.0)
    assert point.gm / current == pytest.approx(gm_over_id, rel=0.05)
    assert budget.flicker_current(model, point, width, length, 1e3, 70.0) == pytest.approx(flicker, rel=0.2)
    assert budget.thermal_current(model, point, 70.0) == pytest.approx(thermal, rel=0.1)


@pytest.mark.parametrize("corner", list(BENCH))
def test_budget_predicts_the_noise_deck(corner):
    # the white term carries the bench's own excess over the first stage, so it agrees by
    # construction; flicker, the switches and int2 are the budget's own
    terms = budget.noise_terms(budget.Design(), corner)
    for name in ("ktc1", "flicker1", "int2", "input"):
        assert terms[name] == pytest.approx(BENCH[corner][name], rel=0.05), name
    assert terms["white1"] == pytest.approx(BENCH[corner]["white1"], rel=0.01)
    assert terms["switch1"] == pytest.approx(BENCH[corner]["switch1"], rel=0.05)


def test_load_headroom_against_slow_cold():
    # vds - vdsat of the loads in a copy of the loop deck that prints each device (signoff sim at
    # slow_cold, --schematic): 0.113 V for the lowest of the six 6/6 um loads with the 12-unit tail
    # (commit aef011d), 0.180 V for the earlier 8/2 um loads with the 8-unit tail, both near 4 uA a unit
    design = budget.Design()
    assert budget.load_headroom(design, 6.0, 6.0) == pytest.approx(0.113, abs=0.01)
    assert budget.load_headroom(design, 8.0, 2.0) == pytest.approx(0.180, abs=0.01)


def test_missing_corner_fails():
    with pytest.raises(ValueError):
        budget.noise_terms(budget.Design(), "slow_hot")


# SIZING


def test_ideal_loop_density():
    out = budget.ideal_loop(np.full(416, 0.2))[160:]
    assert np.mean(out > 0) == pytest.approx(0.700, abs=0.006)


def test_quantization_near_first_cut():
    assert 8.0 < budget.quantization_noise_rms() * 1e6 < 14.0


def drawn_devices(prefix):
    """W and L of every opamp.sp device whose name starts with prefix."""
    pattern = rf"^{prefix}\w*\s.*?\bw=([\d.]+) l=([\d.]+)"
    return [(float(w), float(l)) for w, l in re.findall(pattern, OPAMP.read_text(), re.M)]


def test_design_is_the_drawn_op_amp():
    drawn = budget.Design()
    assert drawn_devices("xmt") == [(4.0, 2.0)] * round(budget.TAIL / 2e-6)
    assert drawn_devices("xmip") == [(drawn.pair_width, drawn.pair_length)] * budget.PAIR_FINGERS
    assert drawn_devices("xmlp") == [(drawn.load_width, drawn.load_length)] * budget.LOAD_UNITS
    assert drawn_devices("xccp") == [(drawn.miller_side, drawn.miller_side)] * budget.MILLER_UNITS


@pytest.mark.xfail(strict=True, reason="the split by generator leaves room within the 20 uV aim, and the load "
                                       "rule takes 3 x 3.5/3.5 um where 3 x 6/6 um is drawn")
def test_sizes_are_the_drawn_ones():
    sizes = budget.size()
    design = sizes["design"]
    assert sizes["cs1"] == pytest.approx(1e-12)
    assert sizes["ci1"] == pytest.approx(2e-12)
    assert sizes["cs2"] == pytest.approx(0.25e-12)
    assert sizes["ci2"] == pytest.approx(0.5e-12)
    assert (design.pair_width, design.pair_length) == (25.0, 1.0)
    assert (design.load_width, design.load_length) == (6.0, 6.0)
    assert sizes["slew"] >= 4e6
    assert sizes["load_headroom"] >= budget.HEADROOM
    assert budget.loop_fu_at(design, "slow_cold", 0.0) >= budget.FU_FLOOR


@pytest.mark.xfail(strict=True, reason="the white share and the drawn 15 uA of Iq allow 3 x 15.5 um (1.47 pF); "
                                       "3 x 17.5 um (1.87 pF) stays drawn, because the slew bench's chord "
                                       "reads under 0.05 V/us at tt and fast_hot with 3 x 16 um")
def test_miller_unit_is_the_drawn_one():
    sizes = budget.size()
    assert sizes["design"].miller_side == 17.5
    assert sizes["cc"] == pytest.approx(1.87e-12, rel=0.01)


def test_sizing_does_not_depend_on_its_start():
    start = budget.Design(pair_width=10.0, load_width=2.0, load_length=2.0, miller_side=12.0)
    assert budget.size(start)["design"] == budget.size()["design"]


def test_sized_design_meets_the_aim_everywhere():
    sizes = budget.size()
    assert sizes["worst"] == pytest.approx(budget.worst_noise(sizes["design"]))
    assert sizes["worst"] <= budget.NOISE_AIM_UV


def test_drawn_design_meets_the_target_everywhere():
    assert budget.worst_noise(budget.Design()) <= budget.NOISE_TARGET_UV


@pytest.mark.xfail(strict=True, reason="read across Cs1 the pair's gate capacitance no longer divides the "
                                       "input, so the worst total falls with every wider finger")
def test_pair_has_a_noise_minimum():
    # gate capacitance on the virtual ground outgrows the pair's gm in weak inversion
    design = budget.size()["design"]
    best = budget.worst_noise(design)
    for width in (design.pair_width - budget.PAIR_STEP, design.pair_width + budget.PAIR_STEP, 50.0):
        assert budget.worst_noise(replace(design, pair_width=width)) > best


def test_longer_loads_lower_the_flicker():
    design = budget.Design()
    short = budget.noise_terms(replace(design, load_width=2.0, load_length=2.0), "tt")["flicker_load"]
    assert short > 2 * budget.noise_terms(design, "tt")["flicker_load"]


def test_main_prints_table(capsys):
    budget.main()
    output = capsys.readouterr().out
    for label in ("Cs1", "Cs2", "input pair", "NMOS loads", "Cc", "tail current", "Iq", "SNDR", "fast_hot", "drawn"):
        assert label in output
