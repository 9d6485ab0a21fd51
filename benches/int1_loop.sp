first integrator: phase margin of each OTA's loop in a held integrating phase (phase 2)
* int1 instantiated whole in a held phase 2 with d = 1, the second integrator and the adder with
* its switches as load, the comparator on the adder (benches/int1_phase2.inc).
* - Tian's probe between each ota1 output (int1's pins otap, otan) and the switches it drives
*   (int1's pins outp, outn), which the top joins and this bench joins through the probe (design
*   review, finding R17), driven differentially and then in common mode;
*   T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2)), run 1 the voltage injection, run 2 the current
*   injection. pm_deg = 180 + phase of T where |T| = 1, printed for the differential and the
*   common-mode loop (both are judged).
* - boot_drive_min: the least gate drive v(g) - v(in) of the closed bootstrapped switches (held by
*   the bench-only keepers) as a share of VDD, judged by a row.
* - Printed for the operating point: out_p_v, out_n_v, x_p_mv and gn_p_v (against the auto-zero
*   state: out = gn and x = vcm at DC).
.include int1_phase2.inc
.control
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
let out_p_v = v(outp)
let out_n_v = v(outn)
let gn_p_v = v(xint1.gnp)
let x_p_mv = 1000*(v(xint1.xp)-v(vcm))
print boot_drive_min out_p_v out_n_v gn_p_v x_p_mv
.include tian_probe.inc
.endc
