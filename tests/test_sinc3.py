"""Tests of model/sinc3.py, the reference sinc3 decimator, alone (no RTL): its coefficients, its
full-scale words, hand-worked words, and its alignment constants."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import sinc3  # noqa: E402


def test_coefficients():
    h = sinc3.coefficients()
    assert h.dtype == np.int64
    assert len(h) == 766
    assert int(h.sum()) == 2 ** 24
    assert np.array_equal(h, h[::-1])
    assert np.all(h > 0)
    # by hand: (k+1)(k+2)/2 on the rising part; the two middle taps are
    # 383*384/2 - 3*127*128/2 = 73,536 - 24,384 = 49,152, the largest
    assert list(h[:4]) == [1, 3, 6, 10]
    assert h[382] == h[383] == 49152 == h.max()


def test_full_scale():
    # all ones and all zeros give exactly +/-2^24 once the 766 taps are filled (newest >= 765)
    ones = sinc3.words(np.ones(1024, dtype=int))
    zeros = sinc3.words(np.zeros(1024, dtype=int))
    assert sinc3.newest_samples(1024) == [252, 508, 764, 1020]
    assert ones[-1] == 2 ** 24 and zeros[-1] == -(2 ** 24)
    assert ones[:3] == [-z for z in zeros[:3]]
    assert all(0 < w < 2 ** 24 for w in ones[:3])     # partial words: zeros before sample 0


def test_hand_worked():
    # the first word of all ones holds h[0..252]: sum of (k+1)(k+2)/2 = C(255, 3) = 2,731,135
    assert sinc3.words([1] * 256) == [2731135]
    # two samples: x = +1, -1 (bits 1, 0) gives h[0] x[1] + h[1] x[0] = -1 + 3
    x = sinc3.signed_bits([1, 0])
    assert sinc3.word_at(x, 1) == 2
    assert sinc3.word_at(x, 0) == 1
    # alternating bits: H(-1) = ((1 - 1)/2)^3 = 0, so every filled word is 0
    alt = sinc3.words([1, 0] * 1024)
    assert alt[3:] == [0] * (len(alt) - 3)


def test_against_numpy_convolution():
    # the direct dot product, index by index, against numpy's full convolution (seeded bits)
    bits = np.random.default_rng(7).integers(0, 2, 3000)
    x = sinc3.signed_bits(bits)
    y = np.convolve(x, sinc3.coefficients())
    assert sinc3.words(bits) == [int(y[m]) for m in range(252, 3000, 256)]


def test_alignment_constants():
    assert sinc3.R == 256 and sinc3.TAPS == 766 and sinc3.FULL_SCALE == 2 ** 24
    assert sinc3.LATENCY == 3 and sinc3.SYNC_EDGES == 2
    assert sinc3.FIRST_NEWEST == 252
    assert sinc3.newest_samples(252) == []
    assert sinc3.newest_samples(253) == [252]


@pytest.mark.parametrize("bad", [[], [0, 2], [[0, 1]], [1, -1, 0]])
def test_bad_bits(bad):
    with pytest.raises(ValueError):
        sinc3.words(bad)
