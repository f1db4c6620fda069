import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, read_params
from measure.noise import (band_integral, charge_band_power, class_of, estimate, folded_band_power,
                           generators, in_band_gain, ktc_v2, model_noise, read_classes, read_raw, split)

ROOT = Path(__file__).resolve().parent.parent
KT70 = 1.380649e-23 * 343.15
WHITE = 13e-9 ** 2              # V^2/Hz of the known case
FLICKER = 9.25e-12              # V^2 of the known case's 1/f part, times Hz
POLE = 20e6                     # Hz
GRID = np.logspace(1, 10, 361)
FS = 1.024e6
BAND_WIDTH = 3980.0

SIZES = dict(cs1=1e-12, ci1=2e-12, cs2=0.25e-12, ci2=0.5e-12, fs=FS)


@pytest.fixture(scope="session")
def case(tmp_path_factory):
    """The known noise run folder, written by tests/cases/make_noise_known.py."""
    folder = tmp_path_factory.mktemp("cases") / "noise_known"
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_noise_known.py"), str(folder)], check=True)
    return folder


def lowpass(level=WHITE):
    return level / (1 + (GRID / POLE) ** 2)


def flicker_in_band_with_aliases(level, top):
    """K/f over the band and over each alias of it below `top`."""
    power = level * math.log(4000 / 20)
    for k in range(1, int((top - 4000) // FS) + 1):
        power += level * (math.log((k * FS - 20) / (k * FS - 4000)) + math.log((k * FS + 4000) / (k * FS + 20)))
    return power


# KNOWN ANSWERS


def test_ktc_of_1pf_at_70c():
    assert math.sqrt(ktc_v2(1e-12, 70.0)) == pytest.approx(12.168e-6, rel=1e-3)
    assert ktc_v2(1e-12, 70.0, osr=128) == pytest.approx(4 * KT70 / 128e-12, rel=1e-12)


def test_ktc_catches_factor_of_two_in_cs1():
    assert ktc_v2(2e-12, 70.0) == pytest.approx(ktc_v2(1e-12, 70.0) / 2, rel=1e-12)


def test_band_edge_gain():
    assert in_band_gain(0.5, 4000.0, 1.024e6) == pytest.approx(20.372, rel=1e-4)


def test_power_law_integral_off_grid():
    # nfet_01v8 flicker slope, band edges between grid points
    grid = np.logspace(0.05, 7.05, 141)
    density = 1e-12 / grid ** 0.84
    expected = 1e-12 * (4000 ** 0.16 - 20 ** 0.16) / 0.16
    assert band_integral(grid, density) == pytest.approx(expected, rel=1e-9)


def test_single_pole_folds_to_its_noise_bandwidth():
    # W pi/2 fp over all frequencies, spread evenly over fs/2 by sampling
    folded = folded_band_power(GRID, lowpass(), FS)
    assert folded == pytest.approx(WHITE * math.pi / 2 * POLE / 128, rel=0.01)


def test_factor_of_two_in_bandwidth_is_caught():
    single = folded_band_power(GRID, lowpass(), FS)
    doubled = folded_band_power(GRID, WHITE / (1 + (GRID / (2 * POLE)) ** 2), FS)
    assert doubled == pytest.approx(2 * single, rel=0.01)


def test_density_rising_above_fu_counts():
    # a peak near fu adds power that a floor times a single pole would miss
    peaked = lowpass() * (1 + 3 * np.exp(-np.log(GRID / 5e6) ** 2))
    assert folded_band_power(GRID, peaked, FS) > 1.3 * folded_band_power(GRID, lowpass(), FS)


def test_flicker_stays_in_band():
    folded = folded_band_power(GRID, FLICKER / GRID, FS)
    assert folded == pytest.approx(flicker_in_band_with_aliases(FLICKER, GRID[-1]), rel=1e-3)
    assert folded == pytest.approx(FLICKER * math.log(200), rel=0.02)


def test_sweep_short_of_cutoff_fails():
    with pytest.raises(MeasureError, match="beyond the sweep"):
        folded_band_power(GRID[GRID <= 1e8], lowpass()[GRID <= 1e8], FS)


def test_sweep_short_of_aliases_fails():
    short = GRID <= 1e7
    with pytest.raises(MeasureError, match="multiples of fs"):
        folded_band_power(GRID[short], lowpass()[short], FS)


def test_current_on_a_virtual_ground_is_charge_per_cycle():
    # i integrates on Ci at the outputs; each cycle it moves i/fs against Cs
    current = 4e-30
    output = current / (2 * math.pi * GRID * 2e-12) ** 2
    power = charge_band_power(GRID, output, ci=2e-12, cs=1e-12, fs=FS)
    assert power == pytest.approx(current * BAND_WIDTH / (FS * 1e-12) ** 2, rel=1e-9)
    assert charge_band_power(GRID, output, ci=2e-12, cs=2e-12, fs=FS) == pytest.approx(power / 4, rel=1e-9)


# GENERATORS AND CLASSES


def test_generator_names():
    density = np.full(3, 1e-9)
    vectors = {
        "onoise.m.xamp.xmip1.msky130_fd_pr__pfet_01v8.id": density,
        "onoise.m.xamp.xmip1.msky130_fd_pr__pfet_01v8.1overf": density,
        "onoise.m.xamp.xmip1.msky130_fd_pr__pfet_01v8": density * math.sqrt(2),
        "onoise_r.xamp.x117.x0.rbody_thermal": density,
        "onoise_r.xamp.x117.x0.rbody": density,
        "onoise_rrefp_thermal": density,
        "onoise_rrefp_1overf": 0 * density,
        "onoise_rrefp": density,
        "onoise_spectrum": density * 2,
        "inoise_spectrum": density,
    }
    found = sorted((device, kind) for device, kind, _ in generators(vectors))
    assert found == [("rrefp", "flicker"), ("rrefp", "thermal"),
                     ("xamp.x117.x0.rbody", "thermal"),
                     ("xamp.xmip1.msky130_fd_pr__pfet_01v8", "flicker"),
                     ("xamp.xmip1.msky130_fd_pr__pfet_01v8", "thermal")]


def test_generators_that_miss_the_total_fail():
    density = np.full(3, 1e-9)
    vectors = {"onoise_rrefp_thermal": density, "onoise_spectrum": 2 * density,
               "onoise.d.xamp.xd1.shot": density}
    with pytest.raises(MeasureError, match="add up"):
        generators(vectors)


def test_plot_without_generators_fails():
    with pytest.raises(MeasureError, match="summary"):
        generators({"onoise_spectrum": np.ones(3), "inoise_spectrum": np.ones(3)})


def test_longest_class_path_wins(tmp_path):
    path = tmp_path / "classes.txt"
    path.write_text("switch vground xnet.xmtp1\nnetwork sampled xnet\nopamp sampled xamp\n")
    classes = read_classes(path)
    assert class_of("xnet.xmtp1.msky130_fd_pr__nfet_01v8", classes) == ("switch", "vground")
    assert class_of("xnet.xmtp2.msky130_fd_pr__nfet_01v8", classes) == ("network", "sampled")
    assert class_of("xamp.x10.msky130_fd_pr__pfet_01v8", classes) == ("opamp", "sampled")
    # a path component must match whole
    with pytest.raises(MeasureError, match="no class"):
        class_of("xampx.x10", classes)


@pytest.mark.parametrize("text", ["", "opamp xamp\n", "opamp held xamp\n", "opamp sampled xamp\nswitch vground xamp\n"])
def test_bad_class_file_fails(tmp_path, text):
    path = tmp_path / "classes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_classes(path)


# PLANTED CONDUCTANCES

PLANTED = """planted conductance on the virtual grounds of an ideal integrator
.temp 70
vref ref 0 dc 0 ac 1
rdacp ref bp 1k
rdacn ref bn 1k
csp tp bp 1p
csn tn bn 1p
rtopp tp vgn 5k
rtopn tn vgp 5k
cip vgn outp 2p
cin vgp outn 2p
eampp outp 0 0 vgn 1e6
eampn outn 0 0 vgp 1e6
rdcp vgn 0 1e15
rdcn vgp 0 1e15
rplant {nodes} 1e9
ecsp csp 0 tp bp 1
ecsn csn 0 tn bn 1
.control
set filetype=ascii
noise v(outp,outn) vref dec 20 10 100meg 1
setplot previous
write output.raw
noise v(csp,csn) vref dec 20 10 1g 1
setplot previous
write sampled.raw
.endc
.end
"""
PLANTED_CLASSES = "switch vground rplant\nnetwork sampled rdacp rdacn rtopp rtopn\nbench vground rdcp rdcn\n"


def planted_split(tmp_path, nodes):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "planted.sp").write_text(PLANTED.format(nodes=nodes))
    result = subprocess.run(["ngspice", "-b", "planted.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    (tmp_path / "classes.txt").write_text(PLANTED_CLASSES)
    return split(read_raw(tmp_path / "sampled.raw"), read_raw(tmp_path / "output.raw"),
                 read_classes(tmp_path / "classes.txt"), ci=2e-12, cs=1e-12, fs=FS)


@pytest.mark.parametrize("nodes, factor", [("vgn 0", 1), ("vgp vgn", 2)])
def test_planted_conductance_is_charge_per_cycle(tmp_path, nodes, factor):
    # 1 nS on one virtual ground moves its current's charge once; across both it moves it out of
    # one and into the other, twice the differential charge
    powers = planted_split(tmp_path, nodes)
    charge = 4 * KT70 * 1e-9 * BAND_WIDTH / (FS * 1e-12) ** 2
    assert math.sqrt(powers[("switch", "thermal")] / charge) == pytest.approx(factor, rel=0.01)


def test_planted_network_samples_its_ktc(tmp_path):
    # the p2 switches' own noise across Cs1, both sides, one phase, folded: 2 kT/(Cs OSR)
    powers = planted_split(tmp_path, "vgn 0")
    assert powers[("network", "thermal")] == pytest.approx(2 * KT70 / (1e-12 * 128), rel=0.01)


# ESTIMATE


def known_runs(folder):
    return dict(sampled=read_raw(folder / "sampled.raw"), output=read_raw(folder / "output.raw"),
                classes=read_classes(folder / "classes.txt"))


def test_estimate_of_known_case(case):
    terms = estimate(**known_runs(case), fu1=9e6, fu2=6.5e6, temp_c=70.0, **SIZES)
    white1 = WHITE * math.pi / 2 * POLE / 128
    flicker1 = FLICKER * math.log(200)
    gain = 0.5 / (2 * math.sin(math.pi * 4000 / FS))
    int2 = math.sqrt(4 * KT70 / (0.25e-12 * 128) + flicker1 + white1 * 6.5 / 9) / gain
    expected = dict(ktc1=12.168, flicker1=math.sqrt(flicker1) * 1e6, white1=math.sqrt(white1) * 1e6,
                    switch1=math.sqrt(4e-30 * BAND_WIDTH) / (FS * 1e-12) * 1e6,
                    reference=math.sqrt(0.5e-9 ** 2 * math.pi / 2 * POLE / 128) * 1e6, int2=int2 * 1e6)
    for name, value in expected.items():
        assert terms[name] == pytest.approx(value, rel=0.01), name
    total = math.sqrt(sum(value ** 2 for value in expected.values()))
    assert terms["input"] == pytest.approx(total, rel=0.01)
    assert terms["bench1"] == pytest.approx(math.sqrt(2e-9 ** 2 * math.pi / 2 * POLE / 128) * 1e6, rel=0.01)
    assert terms["network1"] == 0.0


def test_bench_generators_stay_out_of_the_total(case):
    terms = estimate(**known_runs(case), fu1=9e6, fu2=6.5e6, temp_c=70.0, **SIZES)
    counted = ("ktc1", "flicker1", "white1", "switch1", "reference", "int2")
    assert terms["input"] == pytest.approx(math.sqrt(sum(terms[name] ** 2 for name in counted)), rel=1e-12)


def test_factor_of_two_in_cs1_moves_estimate(case):
    base = estimate(**known_runs(case), fu1=9e6, fu2=6.5e6, temp_c=70.0, **SIZES)
    doubled = estimate(**known_runs(case), fu1=9e6, fu2=6.5e6, temp_c=70.0, **(SIZES | dict(cs1=2e-12)))
    assert doubled["ktc1"] == pytest.approx(base["ktc1"] / math.sqrt(2), rel=1e-9)
    # charge per cycle falls with Cs1, and Ci1 fixed keeps the current read at the outputs
    assert doubled["switch1"] == pytest.approx(base["switch1"] / 2, rel=1e-9)
    assert doubled["white1"] == pytest.approx(base["white1"], rel=1e-12)


def test_class_with_no_place_in_the_estimate_fails(case, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(case, folder)
    (folder / "classes.txt").write_text((case / "classes.txt").read_text().replace("bench", "board"))
    with pytest.raises(MeasureError, match="neither counted nor reported"):
        estimate(**known_runs(folder), fu1=9e6, fu2=6.5e6, temp_c=70.0, **SIZES)


@pytest.mark.parametrize("change", [
    dict(cs1=1.0),              # farads where picofarads were meant
    dict(ci1=0.0),
    dict(fu1=9.0),
    dict(fu2=float("nan")),
    dict(fs=-1.024e6),
    dict(temp_c=float("inf")),
])
def test_bad_parameters_fail(case, change):
    values = dict(**known_runs(case), fu1=9e6, fu2=6.5e6, temp_c=70.0, **SIZES) | change
    with pytest.raises(MeasureError):
        estimate(**values)


def test_model_parameters_reproduce_the_terms(case):
    white, flicker = model_noise(case, fu1=9e6, fs=FS)
    terms = estimate(**known_runs(case), fu1=9e6, fu2=6.5e6, temp_c=70.0, **SIZES)
    assert math.sqrt(white * math.pi / 2 * 9e6 / 128) * 1e6 == pytest.approx(terms["white1"], rel=1e-9)
    assert math.sqrt(flicker * math.log(200)) * 1e6 == pytest.approx(terms["flicker1"], rel=1e-9)


# RAW FILES


@pytest.mark.parametrize("damage", ["truncated", "nan", "complex", "no_values", "count"])
def test_damaged_raw_file_fails(case, tmp_path, damage):
    text = (case / "sampled.raw").read_text()
    if damage == "truncated":
        text = text[:len(text) // 2]
    elif damage == "nan":
        lines = text.splitlines()
        lines[-5] = "\tnan"
        text = "\n".join(lines)
    elif damage == "complex":
        text = text.replace("Flags: real", "Flags: complex")
    elif damage == "no_values":
        text = text.replace("Values:", "")
    else:
        text = text.replace("No. Variables: 12", "No. Variables: 11")
    path = tmp_path / "sampled.raw"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_raw(path)


def test_params_file(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("fu1_hz 9e6\n\nfs_hz 1.024e6\n")
    assert read_params(path, ["fu1_hz", "fs_hz"]) == {"fu1_hz": 9e6, "fs_hz": 1.024e6}


@pytest.mark.parametrize("text", ["fu1_hz 9e6\n", "fu1_hz 9e6\nfs_hz\n", "fu1_hz 9e6\nfs_hz 1 2\n",
                                  "fu1_hz 9e6\nfs_hz fast\n", "fu1_hz 9e6\nfs_hz nan\n",
                                  "fu1_hz 9e6\nfs_hz 1e6\nfs_hz 1e6\n"])
def test_bad_params_file_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_params(path, ["fu1_hz", "fs_hz"])


# POST SCRIPT


def run_post(folder, temp="70"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        environment["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, "benches/noise_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_post_prints_known_case(case):
    result = run_post(case)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["input_uvrms", "ktc1_uvrms", "flicker1_uvrms", "white1_uvrms", "switch1_uvrms",
                             "reference_uvrms", "int2_uvrms", "network1_uvrms", "bench1_uvrms"]
    terms = estimate(**known_runs(case), fu1=9e6, fu2=6.5e6, temp_c=70.0, **SIZES)
    assert printed["input_uvrms"] == pytest.approx(terms["input"], abs=1e-4)
    assert printed["ktc1_uvrms"] == pytest.approx(12.168, rel=1e-3)
    assert printed["flicker1_uvrms"] == pytest.approx(7.0007, rel=0.01)


def test_post_reads_temperature(case):
    cold = figures(run_post(case, temp="0").stdout)
    assert cold["ktc1_uvrms"] == pytest.approx(12.168 * math.sqrt(273.15 / 343.15), rel=1e-3)


@pytest.mark.parametrize("damage", ["no_sampled", "no_output", "no_classes", "no_params", "missing_name",
                                    "unclassed", "garbled", "few_points", "no_temp"])
def test_post_fails_on_bad_run_folder(case, tmp_path, damage):
    folder = tmp_path / "run"
    shutil.copytree(case, folder)
    temp = "70"
    if damage == "no_sampled":
        (folder / "sampled.raw").unlink()
    elif damage == "no_output":
        (folder / "output.raw").unlink()
    elif damage == "no_classes":
        (folder / "classes.txt").unlink()
    elif damage == "no_params":
        (folder / "params.txt").unlink()
    elif damage == "missing_name":
        lines = (folder / "params.txt").read_text().splitlines()
        (folder / "params.txt").write_text("\n".join(line for line in lines if not line.startswith("fu1_hz")))
    elif damage == "unclassed":
        lines = (folder / "classes.txt").read_text().splitlines()
        (folder / "classes.txt").write_text("\n".join(line for line in lines if not line.startswith("reference")))
    elif damage == "garbled":
        with open(folder / "output.raw", "a") as handle:
            handle.write("Error: vector onoise_spectrum not found\n")
    elif damage == "few_points":
        text = (folder / "output.raw").read_text().replace("No. Points: 141", "No. Points: 140")
        (folder / "output.raw").write_text(text)
    else:
        temp = None
    result = run_post(folder, temp)
    assert result.returncode != 0
    assert "noise_post:" in result.stderr
    assert "input_uvrms" not in result.stdout
