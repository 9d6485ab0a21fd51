first integrator: settling of one integrating phase, in the running modulator
* The whole modulator as transistors (benches/modulator_rig.inc) at +0.3 FS runs five cycles;
* the sixth cycle's phase 2 is then held for 4.5 us instead of 0.5 us. y1d = y1p - y1n.
* settle_ppm: |y1d at t0 + 460 ns - y1d at t0 + 4.4 us| / |y1d at t0 + 4.4 us - y1d at t0|, in
*   parts per million, with t0 the rise of p2 in that cycle (through 0.8 V): the share of the phase's step that is
*   still to come when a normal phase 2 would end (460 ns of it are usable). The finite-gain error
*   is in both values and cancels; what is left is the incomplete settling (design review R7)
*   and any drift of the held phase (hold_drift_ppm_us).
* hold_drift_ppm_us: y1d's drift over the last 2 us of the held phase (t0 + 2.4 us to
*   t0 + 4.4 us), in parts per million of the step per microsecond, positive in the step's
*   direction: a drift that a normal phase has no time to show, but which settle_ppm counts over
*   the 3.94 us from t0 + 460 ns to the end value.
.param x = 0.3
.include modulator_rig.inc
* clock: five 1 MHz cycles with 2 ns edges, then phase 2 of cycle 6 held from 5.5 us to 10 us
Vck ckn 0 PWL(0 0 0.5u 0 0.502u {vdd} 1u {vdd} 1.002u 0 1.5u 0 1.502u {vdd} 2u {vdd} 2.002u 0
+ 2.5u 0 2.502u {vdd} 3u {vdd} 3.002u 0 3.5u 0 3.502u {vdd} 4u {vdd} 4.002u 0 4.5u 0 4.502u {vdd}
+ 5u {vdd} 5.002u 0 5.5u 0 5.502u {vdd} 10u {vdd} 10.002u 0)
.save v(xdut.y1p) v(xdut.y1n) v(xdut.p2) v(vdd)
.tran 10n 10.2u 0 5n uic
.control
run
let y1d = v(xdut.y1p) - v(xdut.y1n)
meas tran t0 when v(xdut.p2)=0.8 rise=1 td=5.2u
let ta = t0 + 460n
let tb = t0 + 4.4u
let tz = t0 - 2n
meas tran ya find y1d at=$&ta
meas tran yb find y1d at=$&tb
meas tran yz find y1d at=$&tz
let settle_ppm = 1e6*abs(ya - yb)/abs(yb - yz)
let tc = t0 + 2.4u
meas tran yc find y1d at=$&tc
let hold_drift_ppm_us = 1e6*((yb - yc)/(yb - yz))/2
let step_mv = 1000*(yb - yz)
print settle_ppm step_mv hold_drift_ppm_us
.endc
