import dataclasses
import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure.sndr import POINTS, bitstream_sndr
from model import loop
from model.blocks import BlockError, drawn_nets, flatten, opamp_noise, sampled_trajectory, slow_tail
from model.sweep import load, parameters

FS = loop.FS


def stage(**values):
    return loop.Integrator(cs=1e-12, ci=2e-12, **values)


# SETTLING
def test_linear_settling_leaves_exponential_error():
    tau = 1 / (2 * math.pi * 10e6)
    out = loop.settle(0.0, 0.01, stage(fu_hz=10e6, slew_pos=1e9, slew_neg=1e9, window_s=100e-9))
    assert out == pytest.approx(0.01 * (1 - math.exp(-100e-9 / tau)), rel=1e-12)


def test_slew_limited_step_stops_short():
    out = loop.settle(0.1, 0.4, stage(fu_hz=10e6, slew_pos=2e6, slew_neg=4e6, window_s=100e-9))
    assert out == pytest.approx(0.1 + 2e6 * 100e-9)
    out = loop.settle(0.1, -0.6, stage(fu_hz=10e6, slew_pos=2e6, slew_neg=4e6, window_s=100e-9))
    assert out == pytest.approx(0.1 - 4e6 * 100e-9)


def test_slewing_then_linear_tail():
    tau = 1 / (2 * math.pi * 10e6)
    slew = 4e6
    out = loop.settle(0.0, 0.3, stage(fu_hz=10e6, slew_pos=slew, slew_neg=slew, window_s=480e-9))
    slewing = 0.3 / slew - tau
    assert out == pytest.approx(0.3 - slew * tau * math.exp(-(480e-9 - slewing) / tau), abs=1e-15)
    assert 0.3 - out < 1e-6


def test_finite_gain_leak_of_known_case():
    pole, gain = loop.leak_and_gain(stage(gain_db=40.0), 0.5)
    assert pole == pytest.approx(1.01 / 1.015)
    assert gain == pytest.approx(0.5 / 1.015)
    assert loop.leak_and_gain(stage(), 0.5) == (1.0, 0.5)


def test_tail_leaves_its_share_at_the_window():
    tail = stage(fu_hz=10e6, slew_pos=8e6, slew_neg=8e6, window_s=440e-9, tail_share=2e-4, tail_tau_s=1e-6)
    assert loop.step_error(0.4, tail, 440e-9) == pytest.approx(0.4 * 2e-4 * math.exp(-0.44), rel=1e-3)
    assert loop.settle(0.0, -0.4, tail) == pytest.approx(-0.4 + 0.4 * 2e-4 * math.exp(-0.44), abs=1e-9)


# LOOP
def test_ideal_density_follows_input():
    for vin in (0.2, -0.2):
        bits = loop.simulate(np.full(20000, vin), loop.Parameters.ideal()).bits
        assert np.mean(bits[100:]) == pytest.approx((1 + vin / 0.5) / 2, abs=0.001)


def test_ideal_sndr_near_plan():
    vin = loop.tone(1024 + POINTS, 0.25)
    bits = loop.simulate(vin, loop.Parameters.ideal()).bits[1024:]
    result = bitstream_sndr(bits, FS, 1000.0, -6.0, 0.0)
    assert 82 < result.sndr_db < 90


def test_ktc_noise_lowers_sndr_by_its_share():
    vin = loop.tone(1024 + POINTS, 0.25)
    small = dataclasses.replace(loop.Parameters(), int1=loop.Integrator(cs=0.1e-12, ci=0.2e-12))
    bits = loop.simulate(vin, small).bits[1024:]
    result = bitstream_sndr(bits, FS, 1000.0, -6.0, 0.0)
    # 4 kT/Cs1 at 27 C over OSR 128 is 36.4 uVrms against 0.177 Vrms of signal
    expected = 20 * math.log10(0.25 / math.sqrt(2) / 36.4e-6)
    assert result.sndr_db == pytest.approx(expected, abs=1.5)


def test_flicker_sequence_has_its_density():
    rng = np.random.default_rng(5)
    density = 1e-10
    record = loop.flicker_sequence(1 << 16, density, FS, rng)
    freq = np.fft.rfftfreq(record.size, 1 / FS)
    spectrum = 2 * np.abs(np.fft.rfft(record)) ** 2 / (FS * record.size)
    band = (freq > 100) & (freq < 10e3)
    assert np.mean(spectrum[band] * freq[band]) == pytest.approx(density, rel=0.1)


def test_comparator_offset_moves_the_trip_point():
    params = dataclasses.replace(loop.Parameters.ideal(), comparator_offset=0.3)
    run = loop.simulate(np.zeros(4), params, state=(0.0, 0.2, 1))
    assert run.bits[0] == 0
    params = dataclasses.replace(loop.Parameters.ideal(), comparator_offset=-0.3)
    run = loop.simulate(np.zeros(4), params, state=(0.0, -0.2, 0))
    assert run.bits[0] == 1


def test_hysteresis_holds_the_last_bit():
    params = dataclasses.replace(loop.Parameters.ideal(), comparator_hysteresis=0.02)
    assert loop.simulate(np.zeros(1), params, state=(0.0, 0.005, 0)).bits[0] == 0
    assert loop.simulate(np.zeros(1), params, state=(0.0, -0.005, 1)).bits[0] == 1


def test_state_sets_the_first_cycle():
    run = loop.simulate(np.full(3, 0.2), loop.Parameters.ideal(), state=(0.1, -0.3, 1))
    assert run.bits[0] == 0
    assert run.v1[1] == pytest.approx(0.1 + 0.5 * (0.2 + 0.5))
    assert run.v2[1] == pytest.approx(-0.3 + 0.5 * (0.1 + 0.5))


def test_swing_clips_the_integrator():
    wide = loop.Integrator(cs=1e-12, ci=2e-12, swing=0.05)
    params = dataclasses.replace(loop.Parameters.ideal(), int1=wide)
    run = loop.simulate(np.full(50, 0.45), params)
    assert np.max(np.abs(run.v1)) <= 0.05 + 1e-12


# BLOCK RUNS
def test_flatten_drops_supplied_cells_and_keeps_levels():
    text = flatten("benches/int1_p2.sp")
    assert ".subckt integrator" in text.lower() or ".subckt int_network" in text.lower()
    assert ".subckt amp " not in text
    assert ".include" not in text.lower()


def test_flatten_missing_deck_fails():
    with pytest.raises(BlockError):
        flatten("benches/no_such_deck.sp")


def test_drawn_nets_use_extracted_names():
    text = "xamp a b amp\nxint q integrator\n.save v(xamp.xop.yp) v(xint.xamp.xcm.xbrp.top) v(xnet.xsip.top)\n"
    mapped = drawn_nets(text)
    assert "v(xamp.xop_yp)" in mapped
    assert "v(xint.xamp.xcm_xbrp_top)" in mapped
    assert "v(xnet.xsip.top)" in mapped


def test_opamp_noise_splits_white_and_flicker(tmp_path):
    freq = np.logspace(1, 8, 141)
    white, flicker = 4e-16, 1e-11
    density = np.sqrt(white + flicker / freq)
    path = tmp_path / "noise.txt"
    np.savetxt(path, np.column_stack([freq, density]))
    found_white, found_flicker = opamp_noise(path, 9e6)
    assert found_white == pytest.approx(white, rel=0.01)
    assert found_flicker == pytest.approx(flicker, rel=0.05)


def test_opamp_noise_of_garbled_file_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e3 2e-8\n1e4 x\n")
    with pytest.raises(ValueError):
        opamp_noise(path, 9e6)


def test_sampled_trajectory_reads_before_each_edge(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    v1p, v1n = 0.75 + time * 1e4, 0.75 - time * 1e4
    v2p, v2n = 0.8 + 0 * time, 0.7 + 0 * time
    path = tmp_path / "states.txt"
    np.savetxt(path, np.column_stack([time, v1p, v1n, v2p, v2n]))
    v1, v2 = sampled_trajectory(path, 10e-6, 1e6, 2, 3)
    assert v1 == pytest.approx(2 * 1e4 * (np.array([12e-6, 13e-6, 14e-6]) - 5e-9))
    assert v2 == pytest.approx([0.1] * 3)
    with pytest.raises(BlockError):
        sampled_trajectory(path, 10e-6, 1e6, 9, 3)


def test_slow_tail_fit_of_known_step(tmp_path):
    start, step, share, tau = 5e-6, 0.4, 2e-4, 1.1e-6
    time = np.linspace(0, start + 5e-6, 20001)
    after = np.clip(time - start, 0, None)
    out = np.where(time < start, 0.0,
                   step * (1 - 0.9995 * np.exp(-after / 18e-9)) - step * share * np.exp(-after / tau))
    out[-1] = step
    path = tmp_path / "step.txt"
    np.savetxt(path, np.column_stack([time, out]))
    found_share, found_tau = slow_tail(path, start, step)
    assert found_share == pytest.approx(share, rel=0.05)
    assert found_tau == pytest.approx(tau, rel=0.05)


def test_slow_tail_of_flat_step_fails(tmp_path):
    time = np.linspace(0, 10e-6, 1001)
    path = tmp_path / "step.txt"
    np.savetxt(path, np.column_stack([time, np.full(time.size, 0.4)]))
    with pytest.raises(BlockError):
        slow_tail(path, 5e-6, 0.4)


def test_sweep_reads_what_the_bench_writes(tmp_path):
    params = loop.Parameters()
    folder = tmp_path / "fast_hot"
    folder.mkdir()
    (folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(params)))
    corner, loaded = load(folder / "parameters.json")
    assert corner == "fast_hot"
    assert loaded == params


# TRAJECTORY
CASE = Path(__file__).resolve().parent / "cases" / "trajectory" / "tt.json"
CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "modulator.toml"


def trajectory_rows():
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    found = {row["figure"].split(".", 1)[1]: row["max"] for row in rows
             if row["figure"].startswith("modulator.traj_")}
    assert set(found) == {"traj_v1_rms_mv", "traj_v1_max_mv", "traj_v2_rms_mv", "traj_v2_max_mv"}
    return found


def replayed(change):
    case = json.loads(CASE.read_text())
    params = change(parameters(case["parameters"]))
    return loop.trajectory(params, case["bits"], case["v1"], case["v2"], case["dc_input"])


def missed_rows(change):
    figures = replayed(change)
    return sorted(name for name, bound in trajectory_rows().items() if not figures[name] <= bound)


def both(params, **values):
    return dataclasses.replace(params, int1=dataclasses.replace(params.int1, **values),
                               int2=dataclasses.replace(params.int2, **values))


def test_recorded_transistor_run_meets_the_rows():
    assert missed_rows(lambda params: params) == []


BROKEN = {
    "gain_30_db": lambda params: both(params, gain_db=30.0),
    "fu_0p5_mhz": lambda params: both(params, fu_hz=0.5e6),
    "int2_coefficient_0p3": lambda params: dataclasses.replace(
        params, int2=dataclasses.replace(params.int2, cs=0.3 * params.int2.cs)),
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_model_misses_a_row(name):
    assert missed_rows(BROKEN[name])


@pytest.mark.xfail(strict=True, reason="the model replays the transistors' own bits, so its "
                   "comparator never decides and its offset cannot move the trajectory")
def test_comparator_offset_misses_a_row():
    assert missed_rows(lambda params: dataclasses.replace(params, comparator_offset=0.15))


def test_trajectory_needs_one_output_more_than_bits():
    with pytest.raises(ValueError):
        loop.trajectory(loop.Parameters.ideal(), [1, 0], [0.0, 0.1], [0.0, 0.1], 0.2)


def test_ideal_replay_follows_the_ideal_loop():
    run = loop.simulate(np.full(65, 0.2), loop.Parameters.ideal(), state=(0.05, -0.1, 0))
    figures = loop.trajectory(loop.Parameters.ideal(), run.bits[:64], run.v1, run.v2, 0.2)
    assert max(figures.values()) < 1e-9
