metermodulator: conversion of +0.3 full scale, with the integrators' headroom
* The whole modulator as transistors (benches/modulator_rig.inc) converts a DC input of +0.3 FS.
* mean_error: |bitstream mean - 0.3| over cycles 51 to 250 (mean as in conv_tt).
* headroom_v: the least distance from either rail of y1p, y1n, y2p and y2n at any instant of the
*   same window, switching kicks included (the run's own time steps, at most 20 ns apart, and
*   finer at every edge).
* y1_swing_v, y2_swing_v: the largest differential output |yp - yn| of each integrator in the
*   window where it is valid (y1 at the end of phase 2, y2 at the end of phase 1, 10 ns before the
*   phase ends); the ideal loop at +0.3 FS keeps y1 within 0.30 V and y2 within 0.08 V.
* y1_start_v, y2_start_v, u_in_v: the state and input that the agreement post starts the model
*   from (benches/agree_state.inc); the post prints model_diff.
* latch_upsets: cycles in which the latched decision bs crosses VDD/2 after it has been taken
*   (from 200 ns into the cycle to 20 ns before its end; benches/latch_upsets.inc).
.param x = 0.3
.include modulator_rig.inc
* ota1 as a cell of its own, for the agreement post's block runs (model/agree.py): the
* conversion's netlist holds ota1 only inside the flat extracted int1, and the post's ota1_dc run
* needs the extracted ota1 as the model bench has it. Every port is on ground (no supply, no
* current): it takes no part in the conversion.
Xota1_post 0 0 0 0 0 0 0 0 0 0 0 ota1
* clock: 2 ns edges, 1 MHz
Vck ckn 0 PULSE(0 {vdd} 0.5u 2n 2n 0.498u 1u)
.save v(xdut.p1) v(xdut.p2) v(vcm)
.save v(bs) v(vdd) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.pc) v(xdut.sp) v(xdut.sn) v(xdut.xcomp.x) v(xdut.xcomp.y)
* the agreement post's start state and input (benches/agree_state.inc)
.save v(vip_s) v(vin_s)
* KLU: the same solution as the default sparse solver, faster on this circuit (transient only)
.options klu
.tran 10n 251u 0 20n uic
.control
run
let win_from = 50e-6
let win_to = 250e-6
meas tran bs_avg  avg v(bs)  from=50u to=250u
meas tran vdd_avg avg v(vdd) from=50u to=250u
meas tran y1p_lo min v(xdut.y1p) from=50u to=250u
meas tran y1p_hi max v(xdut.y1p) from=50u to=250u
meas tran y1n_lo min v(xdut.y1n) from=50u to=250u
meas tran y1n_hi max v(xdut.y1n) from=50u to=250u
meas tran y2p_lo min v(xdut.y2p) from=50u to=250u
meas tran y2p_hi max v(xdut.y2p) from=50u to=250u
meas tran y2n_lo min v(xdut.y2n) from=50u to=250u
meas tran y2n_hi max v(xdut.y2n) from=50u to=250u
* the integrators' differential outputs where each is valid: y1 at the end of phase 2 (10 ns
* before cycle k ends at k us), y2 at the end of phase 1 (10 ns before k - 0.5 us)
let sw_k = 51
let sw_y1 = 0
let sw_y2 = 0
while sw_k <= 250
  let sw_t1 = sw_k*1e-6 - 10e-9
  let sw_t2 = sw_k*1e-6 - 0.5e-6 - 10e-9
  meas tran sw_a find v(xdut.y1p) at=$&sw_t1 > /dev/null
  meas tran sw_b find v(xdut.y1n) at=$&sw_t1 > /dev/null
  meas tran sw_c find v(xdut.y2p) at=$&sw_t2 > /dev/null
  meas tran sw_d find v(xdut.y2n) at=$&sw_t2 > /dev/null
  let sw_y1 = max(sw_y1, abs(sw_a - sw_b))
  let sw_y2 = max(sw_y2, abs(sw_c - sw_d))
  let sw_k = sw_k + 1
end
let y1_swing_v = sw_y1
let y2_swing_v = sw_y2
let bs_mean = 2*bs_avg/vdd_avg - 1
let mean_error = abs(bs_mean - 0.3)
let headroom_v = min(min(min(y1p_lo, vdd_avg-y1p_hi), min(y1n_lo, vdd_avg-y1n_hi)), min(min(y2p_lo, vdd_avg-y2p_hi), min(y2n_lo, vdd_avg-y2n_hi)))
print bs_mean mean_error headroom_v y1_swing_v y2_swing_v
.include decisions.inc
.include cm_check.inc
.include decision_record.inc
.include latch_upsets.inc
.include agree_state.inc
.endc
