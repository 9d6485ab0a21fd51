first integrator: phase margin of each OTA's loop in a held integrating phase (phase 2)
* int1 instantiated whole in a held phase 2 with d = 1, the second integrator and the adder with
* its switches as load, the comparator on the adder (benches/int1_phase2.inc).
* - Tian's probe between each ota1 output (int1's pins otap, otan) and the switches it drives
*   (int1's pins outp, outn), which the top joins and this bench joins through the probe (design
*   review, finding R17), driven differentially and then in common mode;
*   T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2)), run 1 the voltage injection, run 2 the current
*   injection. pm_deg = 180 + phase of T where |T| = 1, printed for the differential and the
*   common-mode loop (both are judged).
* - cb_hold_v: the least voltage that a closed switch's boost capacitor keeps in the loop, from
*   the transient of the bench's Cb probe (benches/cb_probe.inc, cb_hold.inc) that this deck runs
*   first; the keepers hold each capacitor at its kind's measured voltage (design review, finding
*   R21), printed as cb_ref_v, cb_sw_v, cb_dv4_v and cb_dv3_v.
* - boot_drive_min: the least gate drive v(g) - v(in) of the closed bootstrapped switches (held by
*   the bench-only keepers at the loop's Cb voltages) as a share of VDD, judged by a row; it is
*   the gate drive that the switches have in the loop.
* - boot_drive_cb_min: the least gate drive of a closed switch as a share of its own keeper's
*   voltage (1 when the held capacitor's whole voltage reaches the gate): that every closed switch
*   is on as the loop turns it on.
* - Printed for the operating point: out_p_v, out_n_v, x_p_mv and gn_p_v (against the auto-zero
*   state: out = gn and x = vcm at DC).
.include int1_phase2.inc
.control
* Cb's voltage in the loop (design review, finding R21): the Cb probe's transient, then the
* keepers set to its voltages (benches/cb_hold.inc)
.include cb_hold.inc
op
let drive = unitvec(11)
let drive[0] = v(xint1.xrpp.g)-v(vrefp)
let drive[1] = v(xint1.xop.g)-v(outp)
let drive[2] = v(xint1.xon.g)-v(outn)
let drive[3] = v(xint1.xcsp.g)-v(outp)
let drive[4] = v(xint1.xcsn.g)-v(outn)
let drive[5] = v(xint2.xsyp.g)-v(y1p)
let drive[6] = v(xint2.xsyn.g)-v(y1n)
let drive[7] = v(xint2.gv2)-v(vcm)
let drive[8] = v(xadd.xl1yp.g)-v(y1p)
let drive[9] = v(xadd.xl1yn.g)-v(y1n)
let drive[10] = v(xadd.gvh)-v(vcm)
let boot_drive = vecmin(drive)
let boot_drive_min = boot_drive/v(vdd)
let held = unitvec(11)*$vk_sw
let held[0] = $vk_ref
let held[7] = $vk_dv4
let held[10] = $vk_dv3
let boot_drive_cb_min = vecmin(drive/held)
let out_p_v = v(outp)
let out_n_v = v(outn)
let gn_p_v = v(xint1.gnp)
let x_p_mv = 1000*(v(xint1.xp)-v(vcm))
print boot_drive_min boot_drive_cb_min out_p_v out_n_v gn_p_v x_p_mv
.include tian_probe.inc
.endc
