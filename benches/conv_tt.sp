metermodulator: conversion of -0.5 full scale at the typical corner, with its power
* The whole modulator as transistors (benches/modulator_rig.inc) converts a DC input of -0.5 FS.
* mean_error: |bitstream mean + 0.5| over cycles 51 to 350, the mean taken as 2 avg(v(bs))/VDD - 1
*   over whole cycles (bs changes once a cycle at most, at the decision, so the average of the
*   waveform is the mean of the bits, less the difference of its rise and fall times).
* power_uw: average power over the same window from the supply (which also feeds the bias
*   source), the two references and vcm, each source's average counted by its magnitude (power
*   that vcm or a reference sinks is counted too); the input sources and the bench's two kit
*   inverters (on vddb, benches/modulator_rig.inc) are not counted. power_vdd_uw, power_refs_uw
*   and power_vcm_uw are the signed shares (positive: out of the source).
* y1_start_v, y2_start_v, u_in_v: the state and input that the agreement post starts the model
*   from (benches/agree_state.inc); the post prints model_diff.
* latch_upsets: cycles in which bs crosses VDD/2 after the decision (as in conv).
* The run also writes decisions.txt, the record of the window's decisions (the solver check,
* `make solver-check`, compares two such records).
.param x = -0.5
.include modulator_rig.inc
* ota1 as a cell of its own, for the agreement post's block runs (model/agree.py): the
* conversion's netlist holds ota1 only inside the flat extracted int1, and the post's ota1_dc run
* needs the extracted ota1 as the model bench has it. Every port is on ground (no supply, no
* current): it takes no part in the conversion.
Xota1_post 0 0 0 0 0 0 0 0 0 0 0 ota1
* clock: 2 ns edges, 1 MHz
Vck ckn 0 PULSE(0 {vdd} 0.5u 2n 2n 0.498u 1u)
.save v(bs) v(vdd) i(Vdd) v(vrp_s) i(Vrp) v(vrn_s) i(Vrn) v(vcm_s) i(Vcm) v(xdut.pc) v(xdut.sp) v(xdut.sn) v(xdut.xcomp.x) v(xdut.xcomp.y)
* the agreement post's start state and input (benches/agree_state.inc)
.save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vip_s) v(vin_s)
* KLU: the same solution as the default sparse solver, faster on this circuit (transient only)
.options klu
.tran 10n 351u 0 20n uic
.control
run
let win_from = 50e-6
let win_to = 350e-6
meas tran bs_avg  avg v(bs)  from=50u to=350u
meas tran vdd_avg avg v(vdd) from=50u to=350u
* each source's average power out (a source's current is positive into its + node, so power out
* is -v i); a source that sinks on average (vcm, a reference) is counted by its magnitude, the
* power that a real source would spend absorbing it
let p_dd = -v(vdd)*i(Vdd)
let p_rp = -v(vrp_s)*i(Vrp)
let p_rn = -v(vrn_s)*i(Vrn)
let p_cm = -v(vcm_s)*i(Vcm)
meas tran pw_dd avg p_dd from=50u to=350u
meas tran pw_rp avg p_rp from=50u to=350u
meas tran pw_rn avg p_rn from=50u to=350u
meas tran pw_cm avg p_cm from=50u to=350u
let p_w = abs(pw_dd) + abs(pw_rp) + abs(pw_rn) + abs(pw_cm)
let power_vdd_uw = 1e6*pw_dd
let power_refs_uw = 1e6*(pw_rp + pw_rn)
let power_vcm_uw = 1e6*pw_cm
print power_vdd_uw power_refs_uw power_vcm_uw
let bs_mean = 2*bs_avg/vdd_avg - 1
let mean_error = abs(bs_mean - (-0.5))
let power_uw = p_w*1e6
print bs_mean mean_error power_uw
.include decisions.inc
.include decision_record.inc
.include latch_upsets.inc
.include agree_state.inc
.endc
