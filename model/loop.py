"""The modulator's loop, one update a clock cycle, with each non-ideality as one term.

Timing of the circuit (cycle k spans (k-1) us to k us; phase 1 first, phase 2 second):

- start of cycle k: the comparator decides from the adder's frozen output,
      D[k] = sign(y1[k-1] + a_ratio * y2[k-1] + offset' + ns),
  offset' = comp_offset / a1 and ns ~ N(0, var_s) / a1 refer the comparator's offset and noise at
  the adder's output s to y1's scale;
- phase 1 of cycle k: INT2 integrates y1[k-1] (sampled by Cs2 in phase 2 of cycle k-1),
      y2[k] = y2[k-1] + c2 * (y1[k-1] + n2),                   n2 ~ N(0, var_in2);
- phase 2 of cycle k: INT1 integrates the input sampled in phase 1 of cycle k less the DAC,
      y1[k] = y1[k-1] + c1 * (u[k] + n1 - vref * D[k]),        n1 ~ N(0, var_in1 + var_ota1).

These are the README's ideal equations with v[n-1] = vref * D[n]: y1[n] = y1[n-1] + c1 (u[n] -
v[n-1]), y2[n] = y2[n-1] + c2 y1[n-1], v[n] = sign(a1 y1[n] + a2 y2[n]), a2/a1 = a_ratio.

Each integrator is pseudo-differential and is modelled one half at a time: a half's output is held
about vcm (y1p - vcm and y1n - vcm, +y1/2 and -y1/2 when balanced), takes +1/2 (p) or -1/2 (n) of
its differential input, has its own coefficient (c1p, c1n: capacitor mismatch) and its own gain at
its own output level, so that gain against output level makes distortion. y1 = y1p - y1n.

Units: volts, differential unless a name ends in p or n (one half, about vcm).
"""
import bisect
import math

import numpy as np

from model.params import LoopParams

# |s| under 1 uV (y1's scale) counts as s = 0, which decides +1. In exact arithmetic the ideal loop
# on a rational DC input lands on s = 0 (+0.3 FS: 5,050 of 101,000 cycles), where rounding leaves
# |s| of 1e-13 V at first, drifting to 1.4e-8 V by cycle 101,000 (2.8e-8 V at +0.1 FS), and would
# pick the sign. 1 uV on y1's scale is 0.28 uV at s, several hundred times under the adder's kT/C
# (about 0.1 mV at s for its 0.35 pF) and the comparator's offset (mV), so it moves no decision a
# circuit could make. With s = 0 deciding +1 the ideal loop at +0.3 FS swings y1 to 0.300 V and y2
# to 0.076 V (3,000 and 101,000 cycles), the design review's ideal-loop figures; the signs that
# rounding picked gave 0.280 V and 0.080 V (ideal loop, these runs).
TIE = 1e-6


def sine(n, amplitude_fs, f_hz, fs_hz=1e6, vref=0.8):
    """n samples of a differential sine input (volts), amplitude a share of full scale (vref)."""
    if n < 1 or not math.isfinite(amplitude_fs) or not math.isfinite(f_hz) or fs_hz <= 0:
        raise ValueError("sine: n >= 1, finite amplitude and frequency, fs > 0")
    k = np.arange(n)
    return amplitude_fs * vref * np.sin(2.0 * math.pi * f_hz * k / fs_hz)


def gain_lookup(levels, gains):
    """The OTA's DC gain (V/V) at an output level (V, one half, absolute): linear interpolation in
    the table (levels rising), clamped to the table's ends. An empty table is an infinite gain."""
    if len(levels) != len(gains):
        raise ValueError("gain table: levels and gains differ in length")
    if len(levels) == 0:
        return lambda level: math.inf
    lv = [float(x) for x in levels]
    gv = [float(x) for x in gains]
    if any(b <= a for a, b in zip(lv, lv[1:])) or not all(math.isfinite(g) and g > 0 for g in gv):
        raise ValueError("gain table: levels must rise and gains be finite and positive")

    def at(level):
        if level <= lv[0]:
            return gv[0]
        if level >= lv[-1]:
            return gv[-1]
        i = bisect.bisect_right(lv, level)  # lv[i-1] <= level < lv[i]
        t = (level - lv[i - 1]) / (lv[i] - lv[i - 1])
        return gv[i - 1] + t * (gv[i] - gv[i - 1])

    return at


def integrate(y_held, x, c, gain_at, vcm, leak=0.0, settle=0.0):
    """One integrating step of one half (y_held, the result: volts about vcm; x: the half's input).

    The reference design's equation 12 (Electronics 2024, "A 1.2 V, 92 dB Dynamic-Range
    Delta-Sigma Modulator Based on an Output Swing-Enhanced Gain-Boost Inverter", section 3):
        V_O(z)/V_IN(z) = (Cs/Ci) * A/(A + 1 + Cs/Ci) * z^-1 / (1 - z^-1 (1 - 1/A)),
    that is y[n] = (1 - 1/A) y[n-1] + c * A/(A + 1 + c) * x[n]. Its pole shift (1 - 1/A) belongs to
    the held output and its gain error to the output the step ends at, so A is looked up at each of
    those two levels (the end level from a first pass at the held level's gain).
    leak: the share of the held output lost each cycle (design review, finding R19).
    settle: the share of the step still to come when the phase ends (an int1 step run).
    """
    a_held = gain_at(vcm + y_held)
    kept = (1.0 - leak) * (1.0 - 1.0 / a_held) * y_held          # leak and pole shift
    step = c * x / (1.0 + (1.0 + c) / a_held)                     # A/(A+1+c) = 1/(1+(1+c)/A)
    a_end = gain_at(vcm + kept + (1.0 - settle) * step)           # gain at the level reached
    step = c * x / (1.0 + (1.0 + c) / a_end)
    return kept + (1.0 - settle) * step                           # incomplete settling


def _normal(seq, n, var):
    """n seeded samples of N(0, var); zeros, and no draw, when var is 0."""
    if var < 0 or not math.isfinite(var):
        raise ValueError("noise variance must be finite and at least 0")
    if var == 0:
        return [0.0] * n
    return (math.sqrt(var) * np.random.default_rng(seq).standard_normal(n)).tolist()


def simulate(u, p=None, seed=1, state=None, first_decision=None, quantizer=None):
    """Run the loop over the differential input u (volts, one sample a cycle).

    p: LoopParams (LoopParams() is the ideal loop). seed: every noise source draws from its own
    stream of this seed, so that turning one source off leaves the others' samples unchanged.
    state: (y1, y2) at the start (differential volts, split equally between the halves about vcm).
    first_decision: +1 or -1 in place of the comparator's first decision.
    quantizer: for tests of the linearised loop only, a function (s, k) -> D used in place of the
    comparator's sign (s: the comparator input on y1's scale, k: the cycle's index).

    Returns a dict of arrays, one entry a cycle: d (the decision D[k]), s (the comparator input
    on y1's scale, offset and noise included, that made d[k]), y1, y2 (differential, after the
    cycle), y1p, y1n, y2p, y2n (each half's absolute level after the cycle, volts).
    """
    p = LoopParams() if p is None else p
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or len(u) == 0 or not np.all(np.isfinite(u)):
        raise ValueError("u must be a non-empty 1-D array of finite volts")
    if first_decision not in (None, 1, -1):
        raise ValueError("first_decision must be +1, -1 or None")
    n = len(u)
    gain1_at = gain_lookup(p.gain1_v, p.gain1)
    if not (math.isfinite(p.gain2) and p.gain2 >= 0):
        raise ValueError("gain2 must be finite and at least 0 (0: infinite)")
    gain2_at = (lambda level: math.inf) if p.gain2 == 0 else (lambda level: float(p.gain2))

    # one seeded stream a noise source (n1: INT1's input, n2: INT2's, ns: the comparator's)
    s_n1, s_n2, s_ns = np.random.SeedSequence(seed).spawn(3)
    n1 = _normal(s_n1, n, p.var_in1 + p.var_ota1)
    n2 = _normal(s_n2, n, p.var_in2)
    ns = _normal(s_ns, n, p.var_s)

    y1_0, y2_0 = (0.0, 0.0) if state is None else (float(state[0]), float(state[1]))
    y1p, y1n = +y1_0 / 2, -y1_0 / 2        # each half about vcm
    y2p, y2n = +y2_0 / 2, -y2_0 / 2
    offset = p.comp_offset / p.a1          # the comparator's offset referred to y1's scale
    vcm, vref = p.vcm, p.vref
    uu = u.tolist()

    out = {key: np.empty(n) for key in ("d", "s", "y1", "y2", "y1p", "y1n", "y2p", "y2n")}
    for k in range(n):
        # start of cycle k: the decision on the adder's frozen output (y2 enters crossed, R1)
        y1, y2 = y1p - y1n, y2p - y2n
        s = y1 + p.a_ratio * y2 + offset + ns[k] / p.a1
        if quantizer is not None:
            d = quantizer(s, k)
        elif k == 0 and first_decision is not None:
            d = first_decision
        else:
            d = 1 if s >= -TIE else -1     # s = 0 decides +1 (bs = 1)
        # phase 1: INT2 integrates y1[k-1] (each half its own half of y1, and of n2)
        y2p = integrate(y2p, +y1p + n2[k] / 2, p.c2p, gain2_at, vcm, leak=p.leak2)
        y2n = integrate(y2n, +y1n - n2[k] / 2, p.c2n, gain2_at, vcm, leak=p.leak2)
        # phase 2: INT1 integrates u[k] + n1 less the DAC's vref * D[k]
        x1 = uu[k] + n1[k] - vref * d
        y1p = integrate(y1p, +x1 / 2, p.c1p, gain1_at, vcm, leak=p.leak1, settle=p.settle1)
        y1n = integrate(y1n, -x1 / 2, p.c1n, gain1_at, vcm, leak=p.leak1, settle=p.settle1)

        out["d"][k], out["s"][k] = d, s
        out["y1"][k], out["y2"][k] = y1p - y1n, y2p - y2n
        out["y1p"][k], out["y1n"][k] = vcm + y1p, vcm + y1n
        out["y2p"][k], out["y2n"][k] = vcm + y2p, vcm + y2n
    return out


def loop_filter(z, p=None):
    """L(z) from the DAC's level v = vref * D to minus the comparator input s (y1's scale), ideal
    integrators, the decision one cycle behind s (v[k+1] = vref * sign(s[k])):
        Y1 = c1 (U - z^-1 V') / (1 - z^-1),  Y2 = c2 z^-1 Y1 / (1 - z^-1),  S = Y1 + a_ratio Y2,
    with V' the quantizer's output vref * sign(s[k]) in the cycle of s[k], so S = (...) U - L V',
        L(z) = c1 z^-1/(1 - z^-1) + a_ratio c1 c2 z^-2/(1 - z^-1)^2.
    The README's comparator input is a1 y1 + a2 y2 with a1 c1 = 2 and a2 c1 c2 = 1, that is 8 times
    s at c1 = 1/4, c2 = 1/5, a_ratio = 2.5; so its quantizer gain 1 is k = 8 here, and
    1/(1 + 8 L(z)) = (1 - z^-1)^2 (checked numerically in tests/test_model_loop.py).
    """
    p = LoopParams() if p is None else p
    c1 = (p.c1p + p.c1n) / 2
    c2 = (p.c2p + p.c2n) / 2
    zi = 1.0 / np.asarray(z, dtype=complex)
    return c1 * zi / (1 - zi) + p.a_ratio * c1 * c2 * zi ** 2 / (1 - zi) ** 2


def ntf(z, k, p=None):
    """The noise transfer function 1/(1 + k L(z)) for a quantizer gain k (v over s, V/V)."""
    return 1.0 / (1.0 + k * loop_filter(z, p))
