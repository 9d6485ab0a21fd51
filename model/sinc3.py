"""The reference sinc3 decimator: the filter's equation, computed directly.

    word = sum over k = 0..765 of h[k] x[m - k],   h the coefficients of ((1 - z^-256)/(1 - z^-1))^3

x is the modulator's bit as +1 (bs = 1) or -1 (bs = 0); m is the index of the newest sample in the
word. h is built as three boxcars of 256 ones convolved (766 integer coefficients, summing to
256^3 = 2^24), and every word is the dot product of h with the 766 newest samples, in exact
integer arithmetic (int64: |word| <= 2^24). This is the decimator's definition (the architecture,
Layout and logic), not the integrator and comb structure that rtl/sinc3.sv uses to compute it.

Alignment with rtl/sinc3.sv, from its reset's release (a segment is the bitstream fed from one
release of rst_n to the next assertion; the filter's state is zero at the segment's start, which
the equation takes as x = 0 before sample 0):
- SYNC_EDGES: the first two rising clk edges after rst_n rises pass through the reset
  synchroniser and take no sample; sample 0 of the segment is bs at the third rising edge.
- The phase counter starts with sample 0, so word j is taken on the edge of sample
  R - 1 + R j; the word taken at that edge holds samples up to three edges earlier (LATENCY).
  So word j's newest sample is FIRST_NEWEST + R j = 252 + 256 j.
- LATENCY: the word whose newest sample is taken at edge e enters dout, and dvalid rises, at
  edge e + 3; dvalid falls at edge e + 4, where a reader clocked by clk takes the word.
"""
import numpy as np

R = 256                          # decimation
ORDER = 3                        # sinc3
TAPS = ORDER * (R - 1) + 1       # 766 coefficients
FULL_SCALE = R ** ORDER          # 2^24: the word at +1 full scale (all ones)
SYNC_EDGES = 2                   # rising edges after rst_n rises that take no sample
LATENCY = 3                      # edges from the newest sample's edge to the word's edge
FIRST_NEWEST = R - 1 - LATENCY   # 252: newest sample of word 0; word j's is 252 + 256 j


def coefficients():
    """h[0..765], int64: the impulse response of ((1 - z^-R)/(1 - z^-1))^3, three boxcars of R
    ones convolved."""
    box = np.ones(R, dtype=np.int64)
    h = np.convolve(np.convolve(box, box), box)
    assert h.dtype == np.int64 and len(h) == TAPS
    return h


def signed_bits(bits):
    """The bitstream (0/1, or the loop's decisions -1/+1) as x = +1 / -1, int64."""
    b = np.asarray(bits)
    if b.ndim != 1 or len(b) == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if np.all(np.isin(b, (0, 1))):
        return np.where(b == 1, 1, -1).astype(np.int64)
    if np.all(np.isin(b, (-1, 1))):
        return b.astype(np.int64)
    raise ValueError("bits must be all 0/1 or all -1/+1")


def word_at(x, m, h=None):
    """The word whose newest sample is x[m]: sum over k of h[k] x[m - k], x = 0 before x[0]."""
    h = coefficients() if h is None else h
    if not 0 <= m < len(x):
        raise ValueError("m must index a sample of x")
    k = np.arange(TAPS)
    past = m - k                                     # the sample each coefficient multiplies
    xs = np.where(past >= 0, x[np.maximum(past, 0)], 0)
    return int(np.dot(h, xs))


def newest_samples(n):
    """Index of the newest sample of each word of a segment of n samples: 252 + 256 j for every
    j whose newest sample is in the segment."""
    return list(range(FIRST_NEWEST, n, R))


def words(bits):
    """The decimated words of one segment (bitstream from the reset's release, sample 0 first):
    one int per word whose newest sample is in the segment, word j's newest sample at
    FIRST_NEWEST + R j."""
    x = signed_bits(bits)
    h = coefficients()
    return [word_at(x, m, h) for m in newest_samples(len(x))]
