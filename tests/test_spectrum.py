"""Tests of model/spectrum.py on signals whose power is known (seeded), and on bad records."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import spectrum as sp  # noqa: E402

N = sp.RECORD


def db(x):
    return 10.0 * math.log10(x)


@pytest.mark.parametrize("f0", [490.0, 493.3, 1234.5])
def test_sine_power(f0):
    # a sine of amplitude a sums to a^2/2 over its bins, on bin 49 and off-bin, within 0.1 dB
    a = 0.3
    x = a * np.sin(2 * math.pi * f0 * np.arange(N) / sp.FS + 0.7)
    tone, _ = sp.tone_and_noise(x, 1.0, f0, skip=0)
    assert abs(db(tone / (a * a / 2))) < 0.1
    # an amplitude 2x off (6 dB) is far outside that
    assert abs(db(4 * tone / (a * a / 2))) > 5.0


def test_white_noise_in_band():
    # white noise of variance s^2 sums to s^2 * band/(fs/2) over the band's bins (seeded): 10^6
    # samples put 1,950 bins in the band, so the sum's spread is about 0.15 dB
    s = 0.01
    n = 1_000_000
    x = s * np.random.default_rng(11).standard_normal(n)
    p = sp.periodogram(x)
    last = sp.band_bins(n)
    got = np.sum(p[sp.DC_BINS:last + 1])
    expected = s * s * (last + 1 - sp.DC_BINS) / (n / 2)
    assert abs(db(got / expected)) < 0.5
    assert abs(db(2 * got / expected)) > 2.5  # a factor of 2 shows


def test_sndr_and_dr_of_a_known_record():
    # a tone of amplitude a on bin 49 plus white noise s^2: SNDR is (a^2/2) over the noise in the
    # band's bins outside DC's and the tone's; DR is vref^2/2 over the same noise
    a, s, vref = 0.4, 1e-3, 0.8
    rng = np.random.default_rng(3)
    n = sp.SETTLE + N
    x = a * np.sin(2 * math.pi * sp.F_TONE * np.arange(n) / sp.FS) + s * rng.standard_normal(n)
    d = x / vref                                       # the functions take d and scale by vref
    bins = sp.band_bins(N) + 1 - sp.DC_BINS - (2 * sp.TONE_BINS + 1)
    noise = s * s * bins / (N / 2)
    assert abs(sp.sndr_db(d, vref) - db((a * a / 2) / noise)) < 0.5
    assert abs(sp.dr_db(d, vref) - db((vref * vref / 2) / noise)) < 0.5


def test_skip_drops_the_settling_cycles():
    # a burst in the first SETTLE samples must not reach the figure
    rng = np.random.default_rng(4)
    d = 1e-3 * rng.standard_normal(sp.SETTLE + N)
    d[: sp.SETTLE] = 100.0
    assert sp.dr_db(d, 0.8) == pytest.approx(sp.dr_db(d[sp.SETTLE:], 0.8, skip=0), abs=1e-9)


def test_bad_records_raise():
    good = np.sign(np.sin(2 * math.pi * 490 * np.arange(sp.SETTLE + N) / sp.FS) + 1e-9)
    with pytest.raises(ValueError):
        sp.dr_db([], 0.8)
    bad = good.copy()
    bad[5000] = np.nan
    with pytest.raises(ValueError):
        sp.dr_db(bad, 0.8)
    with pytest.raises(ValueError):
        sp.sndr_db(bad, 0.8)
    with pytest.raises(ValueError):                     # too short: 5,000 samples, 9 bins in band
        sp.dr_db(good[: sp.SETTLE + 5000], 0.8)
    with pytest.raises(ValueError):                     # shorter than the settling cycles
        sp.dr_db(good[:500], 0.8)
    with pytest.raises(ValueError):                     # tone above the band
        sp.sndr_db(good, 0.8, f0=5000.0)
    with pytest.raises(ValueError):                     # tone on DC's bins
        sp.sndr_db(good, 0.8, f0=10.0)
    with pytest.raises(ValueError):                     # tone whose window crosses the band edge
        sp.dr_db(good, 0.8, f0=1940.0)
    with pytest.raises(ValueError):
        sp.sndr_db(good, 0.0)
    with pytest.raises(ValueError):
        sp.dr_db(good, 0.8, f0=float("nan"))
    # the good record itself reads
    assert math.isfinite(sp.sndr_db(good, 0.8))
