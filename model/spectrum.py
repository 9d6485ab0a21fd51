"""Spectra of the modulator's output v = vref * d (volts, differential), and the figures from them.

Hann-windowed periodogram, one-sided, scaled so that a sine of amplitude a has power a^2/2 summed
over its bins and white noise of variance s^2 has s^2 * (band / (fs/2)) summed over a band.

The specification's records: fs 1 MHz, SETTLE = 1,000 cycles dropped, then RECORD = 100,000
samples (10 Hz bins: 490 Hz on bin 49), band 1.95 kHz (bin 195, OSR 256). DR: full-scale sine
power vref^2/2 (0.32 V^2) over the in-band noise and distortion of a run with a -60 dBFS tone;
SNDR: a -6 dBFS tone's power over the in-band noise and distortion.
"""
import math

import numpy as np
from scipy.signal import get_window

FS = 1e6              # clock (Hz)
BAND = 1.95e3         # signal band (Hz): OSR 256
SETTLE = 1000         # cycles dropped before the record
RECORD = 100_000      # samples analysed: 10 Hz bins
F_TONE = 490.0        # the test tone (Hz): bin 49 of RECORD samples, coherent
DC_BINS = 3           # bins 0..2 excluded: Hann spreads DC over bins 0 and 1, one more for margin
TONE_BINS = 3         # the tone's bin +/-3 excluded from noise: Hann's main lobe is +/-2 bins wide
MIN_BAND_BINS = 32    # a record with fewer bins in the band is too short to read a noise floor


def _check(v):
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or len(v) == 0:
        raise ValueError("the record must be a non-empty 1-D array")
    if not np.all(np.isfinite(v)):
        raise ValueError("the record holds NaN or infinite samples")
    return v


def periodogram(v):
    """One-sided power per bin (V^2), bins 0 .. N/2, of the record v (volts), Hann window.

    P[m] = 2 |X[m]|^2 / (N * sum(w^2)), X the DFT of v*w (DC and Nyquist bins not doubled): a
    periodic Hann window puts a coherent sine of amplitude a on bins m-1, m, m+1 with powers
    summing to a^2/2, and white noise of variance s^2 averages 2 s^2 / N a bin.
    """
    v = _check(v)
    n = len(v)
    w = get_window("hann", n)                     # periodic (DFT-even) Hann
    x = np.fft.rfft(v * w)
    p = 2.0 * np.abs(x) ** 2 / (n * np.sum(w ** 2))
    p[0] /= 2.0
    if n % 2 == 0:
        p[-1] /= 2.0
    return p


def band_bins(n, fs=FS, band=BAND):
    """Index of the last bin in the band (inclusive) for an n-sample record; ValueError if the band
    holds fewer than MIN_BAND_BINS bins (a record too short) or passes Nyquist."""
    if not (0 < band < fs / 2):
        raise ValueError(f"band {band} Hz must lie between 0 and fs/2")
    last = int(math.floor(band * n / fs + 1e-9))
    if last < MIN_BAND_BINS:
        raise ValueError(f"record of {n} samples too short: {last} bins in the band, "
                         f"at least {MIN_BAND_BINS} needed")
    return last


def tone_bin(f0, n, fs=FS, band=BAND):
    """The bin of a tone at f0 Hz; ValueError unless it lies inside the band, clear of DC's bins."""
    if not math.isfinite(f0):
        raise ValueError("tone frequency must be finite")
    last = band_bins(n, fs, band)
    m = int(round(f0 * n / fs))
    if m - TONE_BINS < DC_BINS or m + TONE_BINS > last:
        raise ValueError(f"tone at {f0} Hz (bin {m}) is outside the band (bins "
                         f"{DC_BINS + TONE_BINS} to {last - TONE_BINS} hold a tone and its window)")
    return m


def _record(d, vref, skip):
    d = _check(d)
    if not (math.isfinite(vref) and vref > 0):
        raise ValueError("vref must be finite and positive")
    if skip < 0 or skip >= len(d):
        raise ValueError(f"record of {len(d)} samples too short to drop {skip} settling cycles")
    return vref * d[skip:]


def tone_and_noise(d, vref, f0, fs=FS, band=BAND, skip=SETTLE):
    """(tone power, in-band noise and distortion power), V^2, of v = vref * d after skip cycles:
    the tone is the sum of its bin +/- TONE_BINS; the noise the sum of the band's other bins from
    DC_BINS up to the band's edge."""
    v = _record(d, vref, skip)
    p = periodogram(v)
    m = tone_bin(f0, len(v), fs, band)
    last = band_bins(len(v), fs, band)
    tone = np.sum(p[m - TONE_BINS:m + TONE_BINS + 1])
    noise = np.sum(p[DC_BINS:m - TONE_BINS]) + np.sum(p[m + TONE_BINS + 1:last + 1])
    if not noise > 0:
        raise ValueError("no in-band noise: the figure would be infinite")
    return tone, noise


def dr_db(d, vref, f0=F_TONE, fs=FS, band=BAND, skip=SETTLE):
    """Dynamic range (dB): full-scale sine power vref^2/2 over the in-band noise and distortion of
    a run with a -60 dBFS tone at f0 (its bins excluded). d: the decisions (+1/-1), settling
    cycles included (skip of them are dropped)."""
    _, noise = tone_and_noise(d, vref, f0, fs, band, skip)
    return 10.0 * math.log10((vref ** 2 / 2.0) / noise)


def sndr_db(d, vref, f0=F_TONE, fs=FS, band=BAND, skip=SETTLE):
    """SNDR (dB) of a run with a -6 dBFS tone at f0: the tone's power over the in-band noise and
    distortion. d: the decisions (+1/-1), settling cycles included (skip of them are dropped)."""
    tone, noise = tone_and_noise(d, vref, f0, fs, band, skip)
    return 10.0 * math.log10(tone / noise)
