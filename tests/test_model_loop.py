"""Tests of model/loop.py: the ideal loop against its theory, each non-ideality against its formula.
"""
import math
import os
import sys

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.signal import lfilter

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import spectrum as sp  # noqa: E402
from model.loop import gain_lookup, integrate, loop_filter, ntf, simulate, sine  # noqa: E402
from model.params import LoopParams  # noqa: E402

VREF = 0.8
OSR = 256
K_BOLTZMANN = 1.380649e-23


def db(x):
    return 10.0 * math.log10(x)


def record(amplitude_fs, p=None, seed=1):
    """The specification's record: SETTLE + RECORD cycles of a tone on bin 49."""
    u = sine(sp.SETTLE + sp.RECORD, amplitude_fs, sp.F_TONE)
    return simulate(u, LoopParams() if p is None else p, seed=seed)


def test_ntf_is_second_order_at_the_readme_gain():
    # with s = y1 + a_ratio y2, the README's a1 c1 = 2, a2 c1 c2 = 1 is a quantizer gain of 8 here
    z = np.exp(1j * np.linspace(0.01, math.pi, 50))
    assert np.max(np.abs(ntf(z, 8.0) - (1 - 1 / z) ** 2)) < 1e-12
    assert np.max(np.abs(ntf(z, 4.0) - (1 - 1 / z) ** 2)) > 0.1    # half the gain is told apart


def test_linearised_loop_obeys_its_ntf():
    # the loop's own code with its comparator replaced by v = k s + e (e seeded): v must be
    # NTF_k(z) e + STF_k(z) u to rounding, NTF_k = 1/(1 + k L) from loop_filter's derivation,
    # L = c1 z^-1/(1 - z^-1) + a c1 c2 z^-2/(1 - z^-1)^2:
    #   (1 + (k c1 - 2) z^-1 + (1 - k c1 + k a c1 c2) z^-2) V
    #       = (1 - z^-1)^2 E + k c1 (1 - (1 - a c2) z^-1) U
    p = LoopParams()
    k = 5.9                                              # about the single-bit loop's own gain
    n = 400
    rng = np.random.default_rng(7)
    e = rng.standard_normal(n)
    e[0] = 0.0                                           # start at rest: the first decision is 0
    u = 0.1 * rng.standard_normal(n)
    r = simulate(u, p, quantizer=lambda s, i: (k * s + e[i]) / p.vref)
    # simulate's d[i] is made from the state after cycle i-1: the theory's q[j] is vref d[j+1]
    q = p.vref * r["d"][1:]
    c1, c2, a = 0.25, 0.2, p.a_ratio
    den = [1.0, k * c1 - 2.0, 1.0 - k * c1 + k * a * c1 * c2]
    want = (lfilter([1.0, -2.0, 1.0], den, e[1:])
            + lfilter([k * c1, -k * c1 * (1 - a * c2)], den, u[:-1]))
    assert np.max(np.abs(q - want)) < 1e-9
    # the same with the sign of y2 at the adder swapped (design review, finding R1) is far off
    bad = [1.0, k * c1 - 2.0, 1.0 - k * c1 - k * a * c1 * c2]
    off = (lfilter([1.0, -2.0, 1.0], bad, e[1:])
           + lfilter([k * c1, -k * c1 * (1 + a * c2)], bad, u[:-1]))
    assert np.max(np.abs(q - off)) > 1.0
    # and loop_filter agrees with the coefficients above
    zz = np.exp(1j * 0.3)
    theory = np.polyval([1, -2, 1], zz) / np.polyval(den, zz)
    assert abs(1 / (1 + k * loop_filter(zz, p)) - theory) < 1e-12


def test_ideal_loop_quantization_noise_against_ntf():
    # design review, finding R5: the ideal loop at -20 dBFS, its quantizer's gain k = E[v s]/E[s^2]
    # and error e = v - k s measured, predicted in-band noise var(e)/pi * int_0^(pi/OSR) |NTF_k|^2
    r = record(0.1)
    d, s = r["d"][sp.SETTLE:], r["s"][sp.SETTLE:]
    v = VREF * d
    k = np.mean(v * s) / np.mean(s * s)
    assert 5.0 < k < 7.0          # 0.63 to 0.75 of the README's 8 (R5): not 8, the gain-1 guess
    e = v - k * s
    integral = quad(lambda w: abs(ntf(np.exp(1j * w), k)) ** 2, 0.0, math.pi / OSR, limit=200)[0]
    predicted = np.var(e) * integral / math.pi
    _, measured = sp.tone_and_noise(r["d"], VREF, sp.F_TONE)
    # Run here (ideal loop, -20 dBFS, 101,000 cycles): measured 3.95e-12 V^2 against 6.09e-12,
    # -1.9 dB; from -18 to -22 dBFS and from three other start states -0.9 to -1.9 dB. The loop's
    # e is not white: its in-band density is 0.4 to 1.6 dB under its mean (the same runs).
    error_db = db(measured / predicted)
    assert -3.0 < error_db < 3.0
    # A factor of 2: with the measured noise 1.9 dB under the prediction, twice it (+1.1 dB) is
    # still inside +/-3 dB, so the band's upper side is held at +0.5 dB, where e's non-whiteness
    # (always under, in the runs above) leaves 2.4 dB of room; 2x and 0.5x then both fail
    low, high = -3.0, 0.5
    assert low < error_db < high
    assert not (low < error_db + db(2.0) < high) and not (low < error_db - db(2.0) < high)
    # Bin for bin: the same prediction with e's own in-band spectrum in place of var(e) (the
    # linearised loop is then exact but for the window): run here, 1e-4 dB
    pe = sp.periodogram(e)
    m = sp.tone_bin(sp.F_TONE, len(e))
    last = sp.band_bins(len(e))
    bins = np.r_[sp.DC_BINS:m - sp.TONE_BINS, m + sp.TONE_BINS + 1:last + 1]
    shaped = np.sum(np.abs(ntf(np.exp(2j * math.pi * bins / len(e)), k)) ** 2 * pe[bins])
    assert abs(db(measured / shaped)) < 0.2
    # and the quantization budget of R5 (2e-11 V^2) holds with room
    assert measured < 2e-11


@pytest.mark.parametrize("gain", [100.0, 10_000.0])
def test_integrator_step_against_equation_12(gain):
    # y[n] = (1 - 1/A) y[n-1] + c A/(A + 1 + c) x: a step x from rest gives
    # y[n] = c A/(A + 1 + c) x (1 - (1 - 1/A)^n) A
    c, x, n = 0.25, 0.01, 3000
    pole, g = 1 - 1 / gain, c * gain / (gain + 1 + c)
    flat = gain_lookup([0.3, 1.5], [gain, gain])        # a flat table: the lookup path
    y, got = 0.0, []
    for _ in range(n):
        y = integrate(y, x, c, flat, 0.9)
        got.append(y)
    i = np.arange(1, n + 1)
    want = g * x * (1 - pole ** i) * gain
    assert np.max(np.abs(np.array(got) - want)) < 1e-9
    # the other gain's formula is told apart
    other = 10_000.0 if gain == 100.0 else 100.0
    want_other = c * other / (other + 1 + c) * x * (1 - (1 - 1 / other) ** i) * other
    assert np.max(np.abs(np.array(got) - want_other)) > 1e-3


def test_loop_with_finite_gains_follows_equation_12():
    # in the loop: INT1 at a flat 100 (both halves), INT2 at 1,000; each half against equation 12
    # driven by the model's own decisions
    a1, a2 = 100.0, 1000.0
    p = LoopParams(gain1_v=[0.3, 1.5], gain1=[a1, a1], gain2=a2)
    u = sine(500, 0.5, 2000.0)
    r = simulate(u, p)
    y1p = y1n = y2p = y2n = 0.0
    for k in range(len(u)):
        x1 = u[k] - VREF * r["d"][k]
        y2p, y2n = ((1 - 1 / a2) * y2p + 0.2 * a2 / (a2 + 1.2) * y1p,
                    (1 - 1 / a2) * y2n + 0.2 * a2 / (a2 + 1.2) * y1n)
        y1p, y1n = ((1 - 1 / a1) * y1p + 0.25 * a1 / (a1 + 1.25) * x1 / 2,
                    (1 - 1 / a1) * y1n - 0.25 * a1 / (a1 + 1.25) * x1 / 2)
        assert abs(r["y1"][k] - (y1p - y1n)) < 1e-9 and abs(r["y2"][k] - (y2p - y2n)) < 1e-9
        assert abs(r["y1p"][k] - (0.9 + y1p)) < 1e-9


def test_gain_table_interpolates_and_clamps():
    at = gain_lookup([0.3, 0.9, 1.5], [100.0, 1000.0, 10.0])
    assert at(0.6) == pytest.approx(550.0)
    assert at(1.2) == pytest.approx(505.0)
    assert at(0.0) == 100.0 and at(1.8) == 10.0
    assert gain_lookup([], [])(0.9) == math.inf
    with pytest.raises(ValueError):
        gain_lookup([0.9, 0.3], [1.0, 2.0])


def test_gain_against_level_makes_distortion():
    # a gain that falls toward the rails (each half at its own level) raises the 3rd harmonic of
    # a -6 dBFS tone; a flat table at the same peak gain does not
    def third(p):
        r = record(0.5, p)
        pw = sp.periodogram(VREF * r["d"][sp.SETTLE:])
        return np.sum(pw[147 - 3:147 + 4])
    flat = third(LoopParams(gain1_v=[0.3, 1.5], gain1=[300.0, 300.0]))
    bent = third(LoopParams(gain1_v=[0.6, 0.9, 1.2], gain1=[20.0, 300.0, 20.0]))
    assert bent > 10 * flat


def test_leak_settling_and_mismatch_terms():
    inf = gain_lookup([], [])
    assert integrate(0.1, 0.0, 0.25, inf, 0.9, leak=0.01) == pytest.approx(0.099, abs=1e-15)
    assert integrate(0.0, 0.1, 0.25, inf, 0.9, settle=0.1) == pytest.approx(0.0225, abs=1e-15)
    # c1p != c1n: y1's first step is (c1p + c1n)/2 times the differential input
    p = LoopParams(c1p=0.26, c1n=0.24)
    r = simulate([0.2], p, first_decision=1)
    assert r["y1"][0] == pytest.approx(0.25 * (0.2 - VREF), abs=1e-12)
    assert r["y1p"][0] - 0.9 == pytest.approx(0.26 * (0.2 - VREF) / 2, abs=1e-12)
    # c2p != c2n: each half of y2 takes its own coefficient times its own half of y1
    r = simulate([0.0], LoopParams(c2p=0.21, c2n=0.19), state=(0.1, 0.0))
    assert r["y2p"][0] - 0.9 == pytest.approx(0.21 * 0.05, abs=1e-12)
    assert r["y2n"][0] - 0.9 == pytest.approx(-0.19 * 0.05, abs=1e-12)
    # leak2 in the loop: y2 alone, y1 = 0 held, keeps (1 - leak2) each cycle
    r = simulate([0.0], LoopParams(leak2=0.05), state=(0.0, 0.1))
    assert r["y2"][0] == pytest.approx(0.095, abs=1e-12)


@pytest.mark.parametrize("y2, want", [(0.1, 1), (-0.1, -1), (0.05, 1), (-0.05, -1)])
def test_y2_step_raises_s(y2, want):
    # design review, finding R1: with y1 = 0 a positive y2 makes the comparator decide +1
    r = simulate([0.0], LoopParams(), state=(0.0, y2))
    assert r["d"][0] == want
    assert r["s"][0] == pytest.approx(2.5 * y2, abs=1e-15)


def test_adder_weight_and_offset():
    # y2 weighs 2.5 times y1: y1 = -0.2 with y2 = +0.1 is s = +0.05, so +1 (a weight of 1 gives -1)
    assert simulate([0.0], LoopParams(), state=(-0.2, 0.1))["d"][0] == 1
    # the comparator's offset at s is referred to y1's scale by a1: 10 mV at s is 36 mV on y1
    p = LoopParams(comp_offset=0.01)
    assert simulate([0.0], p, state=(-0.035, 0.0))["d"][0] == 1
    assert simulate([0.0], p, state=(-0.037, 0.0))["d"][0] == -1
    # first_decision replaces the comparator's first decision only
    r = simulate([0.0, 0.0], LoopParams(), state=(0.1, 0.0), first_decision=-1)
    assert r["d"][0] == -1 and r["y1"][0] == pytest.approx(0.1 + 0.25 * VREF)


def test_ideal_swing_at_plus_0p3_fs():
    # design review, findings R4 and R9; README: the ideal loop's 0.30 V (y1) and 0.08 V (y2)
    # differential at +0.3 FS DC. Run here (ideal loop, cycles 500 to 3,000): 0.300 V and 0.076 V.
    # Any noise moves the loop off this limit cycle: with var_in1 = 1e-12 V^2, 0.320 V and 0.096 V
    # peaks over 20,000 cycles (99th percentiles 0.300 V and 0.080 V)
    r = simulate(np.full(3000, 0.3 * VREF), LoopParams())
    y1 = np.max(np.abs(r["y1"][500:]))
    y2 = np.max(np.abs(r["y2"][500:]))
    assert 0.8 * 0.30 < y1 < 1.2 * 0.30
    assert 0.8 * 0.08 < y2 < 1.2 * 0.08
    # and the mean of the decisions is the input
    assert np.mean(r["d"][500:]) == pytest.approx(0.3, abs=0.01)


def test_noise_is_seeded_and_off_at_zero():
    u = sine(3000, 0.5, 490.0)
    ideal = simulate(u, LoopParams())
    assert np.array_equal(simulate(u, LoopParams(), seed=9)["d"], ideal["d"])
    noisy = LoopParams(var_in1=1e-6, var_in2=1e-6, var_s=1e-6)
    a, b = simulate(u, noisy, seed=3), simulate(u, noisy, seed=3)
    assert np.array_equal(a["y1"], b["y1"])
    assert not np.array_equal(a["d"], simulate(u, noisy, seed=4)["d"])
    with pytest.raises(ValueError):
        simulate(u, LoopParams(var_in1=-1.0))
    with pytest.raises(ValueError):
        simulate([0.0, float("nan")], LoopParams())


def test_ideal_dr_sndr_and_the_ktc_budget():
    # quantization alone, an ideal second-order loop at OSR 256: far above the 86 dB and 78 dB
    # rows. Run here (ideal, 101,000 cycles): DR 104.0 dB, SNDR 98.1 dB
    assert sp.dr_db(record(1e-3)["d"], VREF) > 86 + 10
    assert sp.sndr_db(record(0.5)["d"], VREF) > 78 + 10
    # var_in1 = 4 kT/C (C = 1.5 pF, 398 K): DR within 1.5 dB of 10 log10(0.32 / (4kT/(C OSR)))
    # Run here: 97.18 dB against 97.47 dB
    var = 4 * K_BOLTZMANN * 398.0 / 1.5e-12
    budget = db(0.32 / (var / OSR))
    got = sp.dr_db(record(1e-3, LoopParams(var_in1=var))["d"], VREF)
    assert abs(got - budget) < 1.5
    # the same noise at 4x the variance (6 dB) is told apart
    assert abs(sp.dr_db(record(1e-3, LoopParams(var_in1=4 * var))["d"], VREF) - budget) > 3.0
