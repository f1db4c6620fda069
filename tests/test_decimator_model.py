import numpy as np
import pytest

from model.decimator import decimate, word_edges


def test_three_quarter_density_gives_half_positive_scale():
    bits = np.tile([1, 1, 1, 0], 256)
    words, valid = decimate(bits)
    assert words.size == 16
    assert list(valid[:4]) == [False, False, False, True]
    assert np.all(words[3:] == 65536)


def test_all_ones_and_all_zeros_give_full_scale():
    words, valid = decimate(np.ones(640, dtype=np.uint8))
    assert np.all(words[3:] == 131072) and np.all(valid[3:])
    assert words[2] == 131071      # its window still reaches one bit before reset
    words, _ = decimate(np.zeros(640, dtype=np.uint8))
    assert np.all(words == -131072)


def test_stream_shorter_than_one_word_gives_nothing():
    words, valid = decimate(np.ones(63, dtype=np.uint8))
    assert words.size == 0 and not valid.any()
    assert decimate(np.ones(64, dtype=np.uint8))[0].size == 1


def test_first_word_closes_three_bits_before_its_edge():
    assert word_edges(2).tolist() == [63, 127]
    for position, expected in ((60, 1 - 131072), (61, -131072)):
        bits = np.zeros(128, dtype=np.uint8)
        bits[position] = 1
        assert decimate(bits)[0][0] == expected


def test_matches_sinc3_kernel():
    bits = np.random.default_rng(3).integers(0, 2, 2048)
    box = np.ones(64, dtype=np.int64)
    kernel = np.convolve(np.convolve(box, box), box)
    filtered = np.convolve(bits, kernel)
    expected = filtered[64 * np.arange(1, 33) - 4] - 131072
    assert np.array_equal(decimate(bits)[0], expected)


@pytest.mark.parametrize("bits", [np.array([0, 1, 2] * 64), np.ones((2, 64)), np.array([0.5] * 64)])
def test_garbled_stream_is_refused(bits):
    with pytest.raises(ValueError):
        decimate(bits)
