import math

import numpy as np
import pytest

from measure import MeasureError
from measure.sndr import POINTS, bit_volts, bitstream_sndr, read_bits, tone_sndr

FS = 1.024e6
TONE = 1000.0                   # bin 64
LEVEL = 20 * math.log10(0.5)    # 0.25 V peak
AMPLITUDE = 0.25
PHASE = 0.7
NOISE_BINS = 250                # bins 2 to 256 less 62 to 66
STF_DELAY = 2

n = np.arange(POINTS)


def sine(amplitude=AMPLITUDE, frequency=TONE, phase=PHASE):
    return amplitude * np.sin(2 * np.pi * frequency * n / FS + phase)


def second_order_bits(inputs):
    v1 = v2 = 0.0
    bits = np.empty(len(inputs), dtype=int)
    for index, x in enumerate(inputs):
        d = 0.5 if v2 > 0 else -0.5
        bits[index] = d > 0
        v1, v2 = v1 + 0.5 * (x - d), v2 + 0.5 * (v1 - d)
    return bits


@pytest.fixture(scope="module")
def loop_case():
    phase = np.random.default_rng(11).uniform(0, 2 * np.pi)
    return second_order_bits(sine(phase=phase)), phase


# KNOWN SINE WITH WHITE NOISE


@pytest.mark.parametrize("target", [60.0, 80.0])
def test_white_noise_gives_known_sndr(target):
    # One record reads within 0.38 dB rms of the target (255 correlated bins), so
    # eight seeds are averaged in power to hold the 0.5 dB check with margin.
    sigma = math.sqrt(AMPLITUDE ** 2 / 2 / 10 ** (target / 10) / (2 * NOISE_BINS / POINTS))
    results = [tone_sndr(sine() + np.random.default_rng(int(target) + seed).normal(0, sigma, POINTS),
                         FS, TONE, LEVEL, PHASE) for seed in range(8)]
    sndr = np.array([result.sndr_db for result in results])
    mean = -10 * math.log10(np.mean(10 ** (-sndr / 10)))
    print(f"target {target:.0f} dB: mean {mean:.3f} dB, records {sndr.min():.2f} to {sndr.max():.2f} dB, "
          f"level {min(result.level_dbfs for result in results):.4f} to "
          f"{max(result.level_dbfs for result in results):.4f} dBFS")
    assert mean == pytest.approx(target, abs=0.5)
    assert np.all(np.abs(sndr - target) < 1.5)
    for result in results:
        assert result.level_dbfs == pytest.approx(LEVEL, abs=0.01)
        assert result.gain == pytest.approx(1.0, abs=0.002)


def test_two_sample_delay_passes():
    delayed = sine(phase=PHASE - 2 * np.pi * TONE * STF_DELAY / FS)
    noise = np.random.default_rng(3).normal(0, 1e-4, POINTS)
    result = tone_sndr(delayed + noise, FS, TONE, LEVEL, PHASE)
    assert result.gain == pytest.approx(math.cos(2 * np.pi * TONE * STF_DELAY / FS), abs=1e-4)


# DISTORTION


@pytest.mark.parametrize("harmonic, expected", [(3, 59.996), (5, 90.0)])
def test_harmonic_counts_in_band_only(harmonic, expected):
    # a -60 dBc harmonic over a 90 dB noise floor, the 3rd at 3 kHz and the 5th at 5 kHz
    sigma = math.sqrt(AMPLITUDE ** 2 / 2 / 1e9 / (2 * NOISE_BINS / POINTS))
    noise = np.random.default_rng(harmonic).normal(0, sigma, POINTS)
    distorted = sine() + sine(AMPLITUDE * 1e-3, harmonic * TONE, 0.3) + noise
    result = tone_sndr(distorted, FS, TONE, LEVEL, PHASE)
    print(f"harmonic {harmonic}: SNDR {result.sndr_db:.3f} dB")
    assert result.sndr_db == pytest.approx(expected, abs=0.02 if harmonic == 3 else 0.5)


# IDEAL SECOND-ORDER LOOP


def test_ideal_loop_bitstream(loop_case):
    bits, phase = loop_case
    result = bitstream_sndr(bits, FS, TONE, LEVEL, phase)
    print(f"ideal loop: SNDR {result.sndr_db:.2f} dB, level {result.level_dbfs:.4f} dBFS, "
          f"gain {result.gain:.5f}")
    assert result.sndr_db > 82.0
    assert result.level_dbfs == pytest.approx(LEVEL, abs=0.02)
    assert result.gain == pytest.approx(1.0, abs=0.002)


def test_swapped_polarity_fails(loop_case):
    bits, phase = loop_case
    with pytest.raises(MeasureError, match="polarity"):
        bitstream_sndr(1 - bits, FS, TONE, LEVEL, phase)


def test_bitstream_through_file(tmp_path, loop_case):
    bits, phase = loop_case
    path = tmp_path / "bits.txt"
    path.write_text("\n".join("".join(map(str, row)) for row in bits.reshape(-1, 64)) + "\n")
    assert bitstream_sndr(read_bits(path), FS, TONE, LEVEL, phase) == bitstream_sndr(bits, FS, TONE, LEVEL, phase)


# SCALE AND PHASE ERRORS


@pytest.mark.parametrize("amplitude", [2 * AMPLITUDE, AMPLITUDE / 2])
def test_factor_of_two_in_level_fails(amplitude):
    with pytest.raises(MeasureError, match="dBFS expected"):
        tone_sndr(sine(amplitude) + 1e-4, FS, TONE, LEVEL, PHASE)


@pytest.mark.parametrize("offset", [np.pi, 0.6 * np.pi, -0.6 * np.pi])
def test_phase_error_fails(offset):
    with pytest.raises(MeasureError, match="expected phase"):
        tone_sndr(sine(), FS, TONE, LEVEL, PHASE + offset)


def test_negated_samples_fail():
    with pytest.raises(MeasureError, match="polarity"):
        tone_sndr(-sine(), FS, TONE, LEVEL, PHASE)


# RECORD LENGTH AND VALUES


def test_truncated_bitstream_fails(loop_case):
    bits, phase = loop_case
    with pytest.raises(MeasureError, match="65535 samples, exactly 65536"):
        bitstream_sndr(bits[:-1], FS, TONE, LEVEL, phase)


def test_longer_record_fails(loop_case):
    bits, phase = loop_case
    with pytest.raises(MeasureError, match="65537 samples, exactly 65536"):
        bitstream_sndr(np.append(bits, 1), FS, TONE, LEVEL, phase)


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_non_finite_sample_fails(value):
    samples = sine()
    samples[1234] = value
    with pytest.raises(MeasureError, match="sample 1234 is not finite"):
        tone_sndr(samples, FS, TONE, LEVEL, PHASE)


def test_bit_mapping():
    assert list(bit_volts([1, 0, 1])) == [0.5, -0.5, 0.5]
    assert list(bit_volts(np.array([False, True]))) == [-0.5, 0.5]


@pytest.mark.parametrize("bits", [[0, 1, 2], [0, -1], [0.5, 1], [], ["0", "1"], [[0, 1]]])
def test_bad_bits_fail(bits):
    with pytest.raises(MeasureError):
        bit_volts(bits)


# BITSTREAM FILE


def test_file_ignores_whitespace(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text(" 01 1\n\t0\r\n\n1")
    assert list(read_bits(path)) == [0, 1, 1, 0, 1]


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_bits(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", " \n\n"])
def test_empty_file_fails(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="no bits"):
        read_bits(path)


@pytest.mark.parametrize("text, where", [("0110\n0201\n", ":2:2: '2'"), ("01x1", ":1:3: 'x'"),
                                         ("0 1 O", ":1:5: 'O'")])
def test_garbled_file_fails(tmp_path, text, where):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=where):
        read_bits(path)


def test_binary_file_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_bytes(b"0101\xff01")
    with pytest.raises(MeasureError, match="not text"):
        read_bits(path)


# TONE PLACEMENT AND ARGUMENTS


@pytest.mark.parametrize("frequency", [1000.5, 1007.8125])
def test_tone_off_bin_fails(frequency):
    with pytest.raises(MeasureError, match="not on a bin"):
        tone_sndr(sine(frequency=frequency), FS, frequency, LEVEL, PHASE)


@pytest.mark.parametrize("frequency", [15.625, 3984.375, 5000.0])
def test_tone_outside_band_fails(frequency):
    with pytest.raises(MeasureError, match="must lie in bins 2 to 256"):
        tone_sndr(sine(frequency=frequency), FS, frequency, LEVEL, PHASE)


@pytest.mark.parametrize("change", [dict(fs=0.0), dict(fs=float("nan")), dict(level_dbfs=float("inf")),
                                    dict(phase=None), dict(full_scale=-0.5)])
def test_bad_arguments_fail(change):
    values = dict(fs=FS, f_tone=TONE, level_dbfs=LEVEL, phase=PHASE) | change
    with pytest.raises(MeasureError):
        tone_sndr(sine(), **values)


@pytest.mark.parametrize("fs", [2 * FS, FS / 2])
def test_wrong_fs_fails(fs):
    with pytest.raises(MeasureError, match="dBFS expected"):
        tone_sndr(sine() + 1e-4, fs, TONE, LEVEL, PHASE)
