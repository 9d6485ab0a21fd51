first integrator: noise of the integrating phase referred to the input, an estimate from .noise
* int1 held in phase 2 as in int1_loop (benches/int1_phase2.inc: every bench-only resistor is
* noiseless). ngspice has no periodic noise analysis and its devices are silent in transient, so
* this is an estimate from a linearised held phase, and says so:
* - S_x(f): the differential noise density at the summing nodes (xp - xn), every device of the
*   circuit contributing (both ota1 halves, the switches, the bias cell, the loads).
* - Auto-zero: the offset and noise stored at the end of phase 1 are taken off the sample at the
*   end of phase 2, Td = 0.5 us later: the sampled difference weights the density by
*   2 (1 - cos(2 pi f Td)), which removes flicker noise and doubles white noise. Both samples are
*   taken here with the integrating phase's spectrum (the auto-zero phase's differs: an estimate).
*   Above about 30 MHz, where the analysis's points are too far apart to follow the cosine, the
*   weight rolls off smoothly to its mean, 2.
* - The x-node gain: an error e_x at the summing node at the end of phase 2 moves y1 for good by
*   e_x (Cs1 + 2 Cm + Cpx)/Ci1 (the Ci1 part of the transient step returns when x is reset), so
*   its input-referred size is e_x gx with gx = (Cs1 + 2 Cm + Cpx)/Cs1. gx is measured: with a
*   voltage injected at the OTA outputs (the probe of int1_loop, at 100 kHz), the feedback network
*   gives r = (y1p - y1n)/(xp - xn) = (Ci1 + Cs1 + 2 Cm + Cpx)/Ci1, so gx = (r - 1) Ci1/Cs1, with
*   Ci1/Cs1 = 4 (the design's c1 = 1/4).
* - In band: each cycle's sample is white in discrete time, spread over 0 to fs/2, so the
*   in-band share is 1/OSR (OSR = 256): n_ota = gx^2 var_x / OSR. Cs1's kT/C, sampled in both
*   phases on both sides, is 4 kT/(Cs1 OSR) with Cs1 = 1.5 pF at the run's temperature. The
*   integrating phase's switch noise is in both terms (a double count of at most one kT/C).
* The keepers of the closed switches' boost capacitors hold the voltage that each keeps in the
* loop (design review, finding R21): the deck first runs the transient of the Cb probe
* (benches/cb_probe.inc, cb_hold.inc) and prints cb_hold_v, the least of them, as int1_loop
* does. The probe's devices stand apart from the summing nodes (joined only by the ideal vdd) and
* add nothing to their noise.
* Printed: gx, x_noise_uv (the weighted sampled noise at x, rms), n_ota_pv2 and n_ktc_pv2 (in-band,
* differential, input-referred, in 1e-12 V^2), and dr_est_db = 10 log10(0.32 / (n_ktc + n_ota)),
* the dynamic range that these two alone would allow (full-scale sine 0.32 V^2; quantization and
* the second integrator's noise are not in it).
.include int1_phase2.inc
* the run's temperature for kT (the B-source reads the simulator's temper)
Btk tk 0 V = temper + 273.15
* .noise needs an input source with an AC value; this one stands apart from the circuit (its
* input-referred output is not used: the referral to the input is the x-node gain above)
Vnref nref 0 DC 0 AC 1
Rnref nref 0 1 noisy=0
.control
* Cb's voltage in the loop (design review, finding R21): the Cb probe's transient, then the
* keepers set to its voltages (benches/cb_hold.inc)
.include cb_hold.inc
op
let tkel = v(tk)
set tk_v = $&tkel
* the feedback network's ratio from a differential voltage injected at the OTA outputs
alterparam vdm=1
reset
ac lin 1 100k 100k
let r = mag((v(y1p) - v(y1n))/(v(xint1.xp) - v(xint1.xn)))
let gxa = (r - 1)*4
set gx_v = $&gxa
alterparam vdm=0
reset
* the noise density at the summing nodes
noise v(xint1.xp, xint1.xn) Vnref dec 1000 1k 10G
setplot noise1
let f = frequency
let s = onoise_spectrum*onoise_spectrum
let w = 2 - 2*cos(2*pi*f*0.5e-6)/(1 + (f/30e6)^8)
let vw = integ(s*w)
let nv = length(vw)
let var_x = vw[nv - 1]
let x_noise_uv = 1e6*sqrt(var_x)
let gx = $gx_v
let n_ota = gx*gx*var_x/256
let n_ktc = 4*1.380649e-23*$tk_v/(1.5e-12*256)
let n_ota_pv2 = 1e12*n_ota
let n_ktc_pv2 = 1e12*n_ktc
let dr_est_db = 10*log10(0.32/(n_ktc + n_ota))
print gx x_noise_uv n_ota_pv2 n_ktc_pv2 dr_est_db
.endc
