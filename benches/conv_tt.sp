metermodulator: conversion of -0.5 full scale at the typical corner, with its power
* The whole modulator as transistors (benches/modulator_rig.inc) converts a DC input of -0.5 FS.
* mean_error: |bitstream mean + 0.5| over cycles 51 to 350, the mean taken as 2 avg(v(bs))/VDD - 1
*   over whole cycles (bs changes once a cycle at most, at the decision, so the average of the
*   waveform is the mean of the bits, less the difference of its rise and fall times).
* power_uw: average power drawn over the same window from the supply (which also feeds the bias
*   source), the two references and vcm; the input sources are not counted.
* latch_upsets: cycles in which bs crosses VDD/2 after the decision (as in conv).
* The run also writes decisions.txt, the record of the window's decisions (the solver check,
* `make solver-check`, compares two such records).
.param x = -0.5
.include modulator_rig.inc
* clock: 2 ns edges, 1 MHz
Vck ckn 0 PULSE(0 {vdd} 0.5u 2n 2n 0.498u 1u)
.save v(bs) v(vdd) i(Vdd) v(vrp_s) i(Vrp) v(vrn_s) i(Vrn) v(vcm_s) i(Vcm) v(xdut.pc) v(xdut.sp) v(xdut.sn) v(xdut.xcomp.x) v(xdut.xcomp.y)
* KLU: the same solution as the default sparse solver, faster on this circuit (transient only)
.options klu
.tran 10n 351u 0 20n uic
.control
run
let win_from = 50e-6
let win_to = 350e-6
meas tran bs_avg  avg v(bs)  from=50u to=350u
meas tran vdd_avg avg v(vdd) from=50u to=350u
let p_inst = -(v(vdd)*i(Vdd) + v(vrp_s)*i(Vrp) + v(vrn_s)*i(Vrn) + v(vcm_s)*i(Vcm))
meas tran p_w avg p_inst from=50u to=350u
let bs_mean = 2*bs_avg/vdd_avg - 1
let mean_error = abs(bs_mean - (-0.5))
let power_uw = p_w*1e6
print bs_mean mean_error power_uw
.include decisions.inc
.include decision_record.inc
.include latch_upsets.inc
.endc
