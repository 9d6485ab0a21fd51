bootdrv_t: the shared bootstrap driver's device stress, gate drive and turn-off (design review,
* finding R15), on the two loads it carries in the modulator.
* Two drivers, clocked together as sw_ron's stress switch is (1 us period, on for 500 ns, 13
* periods; ck and ckb from kit inverters, ckb one inverter later, each final inverter loaded with
* 150 fF): Xd4 (nc = 4) with four bootpass devices (2 um) and Xd2 (nc = 3) with two, as int2
* and addnet place them. Their common input steps from 0.3 V to VDD - 0.3 V through 500 Ohm in
* five levels, three on-phases each (in the modulator it is vcm; the staircase covers more), and
* each pass device charges a 0.5 pF MIM.
* For every device of both drivers and the first pass device of each: the largest |Vds|, |Vgs|
* and |Vgd| in steady state (after 150 ns, except from 1 ns before to 50 ns after each clock edge
* of the bench source) and at any instant, edges included. Printed:
*   bootdrv_stress_steady_vdd  the largest steady one, as a share of VDD
*   bootdrv_stress_peak_v      the largest at any instant
*   bootdrv_drive_min_v        the least g - in over the steady part of the on-phases (both
*                              drivers; sw_ron's boot_drive_min_v is the single switch's)
*   bootdrv_toff_ns            the longest time from ck falling through VDD/2 to g below in
* Solver as in sw_ron: Gear at reltol 1e-5, steps of at most 0.1 ns.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vk3 k3 0 pulse(0 {vdd} 200n 2n 2n 498n 1000n)
Xk3i k3 vss vss vdd vdd a3 sky130_fd_sc_hd__inv_1
Xk3p a3 vss vss vdd vdd ck3 sky130_fd_sc_hd__inv_1
Xk3b a3 vss vss vdd vdd b3 sky130_fd_sc_hd__inv_1
Xk3q b3 vss vss vdd vdd ckb3 sky130_fd_sc_hd__inv_1
Cl3p ck3 0 150f
Cl3q ckb3 0 150f
.param l0=0.3 dl={(vdd-0.6)/4}
Vsl sl 0 pwl(0 {l0} 450n {l0} 550n {l0+dl} 3450n {l0+dl} 3550n {l0+2*dl} 6450n {l0+2*dl}
+ 6550n {l0+3*dl} 9450n {l0+3*dl} 9550n {l0+4*dl})
Rsl sl sin 500
* four pass devices on one driver (int2's x2 and cm2 resets, addnet's s and Ca1 resets)
Xd4 sin g4 ck3 ckb3 vdd vss bootdrv nc=4
Xp4a sin o4a g4 vss bootpass w=2
Xp4b sin o4b g4 vss bootpass w=2
Xp4c sin o4c g4 vss bootpass w=2
Xp4d sin o4d g4 vss bootpass w=2
XC4a o4a vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
XC4b o4b vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
XC4c o4c vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
XC4d o4d vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
* two pass devices on one driver (int2's Cs2 plates, addnet's Ca2 plates to vcm)
Xd2 sin g2 ck3 ckb3 vdd vss bootdrv nc=3
Xp2a sin o2a g2 vss bootpass w=2
Xp2b sin o2b g2 vss bootpass w=2
XC2a o2a vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1
XC2b o2b vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1

.save v(vdd) v(sin) v(ck3) v(ckb3) v(g4) v(xd4.bt) v(xd4.bb) v(xd4.n) v(o4a)
.save v(g2) v(xd2.bt) v(xd2.bb) v(xd2.n) v(o2a)
.options reltol=1e-5 method=gear
.tran 0.1n 13u 0 0.1n

.control
run
* steady mask: after 150 ns, less 1 ns before to 50 ns after each edge of the bench source
let lv = time gt 150e-9
let st = time gt 150e-9
let k = 0
while k lt 13
  let te = 200e-9 + k*1e-6
  let st = st * ((time lt (te - 1e-9)) + (time gt (te + 50e-9)))
  let tf = te + 500e-9
  let st = st * ((time lt (tf - 1e-9)) + (time gt (tf + 50e-9)))
  let k = k + 1
end
let stv = unitvec(56)
let pkv = unitvec(56)
* ---- driver xd4 (sw: its first pass device)
let a = abs(v(o4a)-v(sin))
let stress_d4_sw_vds_st_v = vecmax(a*st)
let stress_d4_sw_vds_pk_v = vecmax(a*lv)
let stv[0] = stress_d4_sw_vds_st_v
let pkv[0] = stress_d4_sw_vds_pk_v
let a = abs(v(g4)-v(sin))
let stress_d4_sw_vgs_st_v = vecmax(a*st)
let stress_d4_sw_vgs_pk_v = vecmax(a*lv)
let stv[1] = stress_d4_sw_vgs_st_v
let pkv[1] = stress_d4_sw_vgs_pk_v
let a = abs(v(g4)-v(o4a))
let stress_d4_sw_vgd_st_v = vecmax(a*st)
let stress_d4_sw_vgd_pk_v = vecmax(a*lv)
let stv[2] = stress_d4_sw_vgd_st_v
let pkv[2] = stress_d4_sw_vgd_pk_v
let a = abs(v(xd4.bb))
let stress_d4_cb_vds_st_v = vecmax(a*st)
let stress_d4_cb_vds_pk_v = vecmax(a*lv)
let stv[3] = stress_d4_cb_vds_st_v
let pkv[3] = stress_d4_cb_vds_pk_v
let a = abs(v(ckb3))
let stress_d4_cb_vgs_st_v = vecmax(a*st)
let stress_d4_cb_vgs_pk_v = vecmax(a*lv)
let stv[4] = stress_d4_cb_vgs_st_v
let pkv[4] = stress_d4_cb_vgs_pk_v
let a = abs(v(ckb3)-v(xd4.bb))
let stress_d4_cb_vgd_st_v = vecmax(a*st)
let stress_d4_cb_vgd_pk_v = vecmax(a*lv)
let stv[5] = stress_d4_cb_vgd_st_v
let pkv[5] = stress_d4_cb_vgd_pk_v
let a = abs(v(xd4.bt)-v(vdd))
let stress_d4_ct_vds_st_v = vecmax(a*st)
let stress_d4_ct_vds_pk_v = vecmax(a*lv)
let stv[6] = stress_d4_ct_vds_st_v
let pkv[6] = stress_d4_ct_vds_pk_v
let a = abs(v(g4)-v(vdd))
let stress_d4_ct_vgs_st_v = vecmax(a*st)
let stress_d4_ct_vgs_pk_v = vecmax(a*lv)
let stv[7] = stress_d4_ct_vgs_st_v
let pkv[7] = stress_d4_ct_vgs_pk_v
let a = abs(v(g4)-v(xd4.bt))
let stress_d4_ct_vgd_st_v = vecmax(a*st)
let stress_d4_ct_vgd_pk_v = vecmax(a*lv)
let stv[8] = stress_d4_ct_vgd_st_v
let pkv[8] = stress_d4_ct_vgd_pk_v
let a = abs(v(xd4.bb)-v(sin))
let stress_d4_ib_vds_st_v = vecmax(a*st)
let stress_d4_ib_vds_pk_v = vecmax(a*lv)
let stv[9] = stress_d4_ib_vds_st_v
let pkv[9] = stress_d4_ib_vds_pk_v
let a = abs(v(g4)-v(sin))
let stress_d4_ib_vgs_st_v = vecmax(a*st)
let stress_d4_ib_vgs_pk_v = vecmax(a*lv)
let stv[10] = stress_d4_ib_vgs_st_v
let pkv[10] = stress_d4_ib_vgs_pk_v
let a = abs(v(g4)-v(xd4.bb))
let stress_d4_ib_vgd_st_v = vecmax(a*st)
let stress_d4_ib_vgd_pk_v = vecmax(a*lv)
let stv[11] = stress_d4_ib_vgd_st_v
let pkv[11] = stress_d4_ib_vgd_pk_v
let a = abs(v(g4)-v(xd4.bt))
let stress_d4_gt_vds_st_v = vecmax(a*st)
let stress_d4_gt_vds_pk_v = vecmax(a*lv)
let stv[12] = stress_d4_gt_vds_st_v
let pkv[12] = stress_d4_gt_vds_pk_v
let a = abs(v(xd4.n)-v(xd4.bt))
let stress_d4_gt_vgs_st_v = vecmax(a*st)
let stress_d4_gt_vgs_pk_v = vecmax(a*lv)
let stv[13] = stress_d4_gt_vgs_st_v
let pkv[13] = stress_d4_gt_vgs_pk_v
let a = abs(v(xd4.n)-v(g4))
let stress_d4_gt_vgd_st_v = vecmax(a*st)
let stress_d4_gt_vgd_pk_v = vecmax(a*lv)
let stv[14] = stress_d4_gt_vgd_st_v
let pkv[14] = stress_d4_gt_vgd_pk_v
let a = abs(v(g4)-v(xd4.bb))
let stress_d4_gx_vds_st_v = vecmax(a*st)
let stress_d4_gx_vds_pk_v = vecmax(a*lv)
let stv[15] = stress_d4_gx_vds_st_v
let pkv[15] = stress_d4_gx_vds_pk_v
let a = abs(v(xd4.n)-v(xd4.bb))
let stress_d4_gx_vgs_st_v = vecmax(a*st)
let stress_d4_gx_vgs_pk_v = vecmax(a*lv)
let stv[16] = stress_d4_gx_vgs_st_v
let pkv[16] = stress_d4_gx_vgs_pk_v
let a = abs(v(xd4.n)-v(g4))
let stress_d4_gx_vgd_st_v = vecmax(a*st)
let stress_d4_gx_vgd_pk_v = vecmax(a*lv)
let stv[17] = stress_d4_gx_vgd_st_v
let pkv[17] = stress_d4_gx_vgd_pk_v
let a = abs(v(xd4.n)-v(xd4.bb))
let stress_d4_ck_vds_st_v = vecmax(a*st)
let stress_d4_ck_vds_pk_v = vecmax(a*lv)
let stv[18] = stress_d4_ck_vds_st_v
let pkv[18] = stress_d4_ck_vds_pk_v
let a = abs(v(ck3)-v(xd4.bb))
let stress_d4_ck_vgs_st_v = vecmax(a*st)
let stress_d4_ck_vgs_pk_v = vecmax(a*lv)
let stv[19] = stress_d4_ck_vgs_st_v
let pkv[19] = stress_d4_ck_vgs_pk_v
let a = abs(v(ck3)-v(xd4.n))
let stress_d4_ck_vgd_st_v = vecmax(a*st)
let stress_d4_ck_vgd_pk_v = vecmax(a*lv)
let stv[20] = stress_d4_ck_vgd_st_v
let pkv[20] = stress_d4_ck_vgd_pk_v
let a = abs(v(xd4.n)-v(xd4.bb))
let stress_d4_nt_vds_st_v = vecmax(a*st)
let stress_d4_nt_vds_pk_v = vecmax(a*lv)
let stv[21] = stress_d4_nt_vds_st_v
let pkv[21] = stress_d4_nt_vds_pk_v
let a = abs(v(g4)-v(xd4.bb))
let stress_d4_nt_vgs_st_v = vecmax(a*st)
let stress_d4_nt_vgs_pk_v = vecmax(a*lv)
let stv[22] = stress_d4_nt_vgs_st_v
let pkv[22] = stress_d4_nt_vgs_pk_v
let a = abs(v(g4)-v(xd4.n))
let stress_d4_nt_vgd_st_v = vecmax(a*st)
let stress_d4_nt_vgd_pk_v = vecmax(a*lv)
let stv[23] = stress_d4_nt_vgd_st_v
let pkv[23] = stress_d4_nt_vgd_pk_v
let a = abs(v(xd4.n)-v(vdd))
let stress_d4_pn_vds_st_v = vecmax(a*st)
let stress_d4_pn_vds_pk_v = vecmax(a*lv)
let stv[24] = stress_d4_pn_vds_st_v
let pkv[24] = stress_d4_pn_vds_pk_v
let a = abs(v(ck3)-v(vdd))
let stress_d4_pn_vgs_st_v = vecmax(a*st)
let stress_d4_pn_vgs_pk_v = vecmax(a*lv)
let stv[25] = stress_d4_pn_vgs_st_v
let pkv[25] = stress_d4_pn_vgs_pk_v
let a = abs(v(ck3)-v(xd4.n))
let stress_d4_pn_vgd_st_v = vecmax(a*st)
let stress_d4_pn_vgd_pk_v = vecmax(a*lv)
let stv[26] = stress_d4_pn_vgd_st_v
let pkv[26] = stress_d4_pn_vgd_pk_v
print stress_d4_sw_vds_st_v stress_d4_sw_vds_pk_v stress_d4_sw_vgs_st_v stress_d4_sw_vgs_pk_v stress_d4_sw_vgd_st_v stress_d4_sw_vgd_pk_v
print stress_d4_cb_vds_st_v stress_d4_cb_vds_pk_v stress_d4_cb_vgs_st_v stress_d4_cb_vgs_pk_v stress_d4_cb_vgd_st_v stress_d4_cb_vgd_pk_v
print stress_d4_ct_vds_st_v stress_d4_ct_vds_pk_v stress_d4_ct_vgs_st_v stress_d4_ct_vgs_pk_v stress_d4_ct_vgd_st_v stress_d4_ct_vgd_pk_v
print stress_d4_ib_vds_st_v stress_d4_ib_vds_pk_v stress_d4_ib_vgs_st_v stress_d4_ib_vgs_pk_v stress_d4_ib_vgd_st_v stress_d4_ib_vgd_pk_v
print stress_d4_gt_vds_st_v stress_d4_gt_vds_pk_v stress_d4_gt_vgs_st_v stress_d4_gt_vgs_pk_v stress_d4_gt_vgd_st_v stress_d4_gt_vgd_pk_v
print stress_d4_gx_vds_st_v stress_d4_gx_vds_pk_v stress_d4_gx_vgs_st_v stress_d4_gx_vgs_pk_v stress_d4_gx_vgd_st_v stress_d4_gx_vgd_pk_v
print stress_d4_ck_vds_st_v stress_d4_ck_vds_pk_v stress_d4_ck_vgs_st_v stress_d4_ck_vgs_pk_v stress_d4_ck_vgd_st_v stress_d4_ck_vgd_pk_v
print stress_d4_nt_vds_st_v stress_d4_nt_vds_pk_v stress_d4_nt_vgs_st_v stress_d4_nt_vgs_pk_v stress_d4_nt_vgd_st_v stress_d4_nt_vgd_pk_v
print stress_d4_pn_vds_st_v stress_d4_pn_vds_pk_v stress_d4_pn_vgs_st_v stress_d4_pn_vgs_pk_v stress_d4_pn_vgd_st_v stress_d4_pn_vgd_pk_v
* the dummy Mdn: source and drain both on n (Vds 0, Vgd = Vgs), gate ckb
let a = abs(v(ckb3)-v(xd4.n))
let stress_d4_dn_vgs_st_v = vecmax(a*st)
let stress_d4_dn_vgs_pk_v = vecmax(a*lv)
let stv[54] = stress_d4_dn_vgs_st_v
let pkv[54] = stress_d4_dn_vgs_pk_v
print stress_d4_dn_vgs_st_v stress_d4_dn_vgs_pk_v
* ---- driver xd2 (sw: its first pass device)
let a = abs(v(o2a)-v(sin))
let stress_d2_sw_vds_st_v = vecmax(a*st)
let stress_d2_sw_vds_pk_v = vecmax(a*lv)
let stv[27] = stress_d2_sw_vds_st_v
let pkv[27] = stress_d2_sw_vds_pk_v
let a = abs(v(g2)-v(sin))
let stress_d2_sw_vgs_st_v = vecmax(a*st)
let stress_d2_sw_vgs_pk_v = vecmax(a*lv)
let stv[28] = stress_d2_sw_vgs_st_v
let pkv[28] = stress_d2_sw_vgs_pk_v
let a = abs(v(g2)-v(o2a))
let stress_d2_sw_vgd_st_v = vecmax(a*st)
let stress_d2_sw_vgd_pk_v = vecmax(a*lv)
let stv[29] = stress_d2_sw_vgd_st_v
let pkv[29] = stress_d2_sw_vgd_pk_v
let a = abs(v(xd2.bb))
let stress_d2_cb_vds_st_v = vecmax(a*st)
let stress_d2_cb_vds_pk_v = vecmax(a*lv)
let stv[30] = stress_d2_cb_vds_st_v
let pkv[30] = stress_d2_cb_vds_pk_v
let a = abs(v(ckb3))
let stress_d2_cb_vgs_st_v = vecmax(a*st)
let stress_d2_cb_vgs_pk_v = vecmax(a*lv)
let stv[31] = stress_d2_cb_vgs_st_v
let pkv[31] = stress_d2_cb_vgs_pk_v
let a = abs(v(ckb3)-v(xd2.bb))
let stress_d2_cb_vgd_st_v = vecmax(a*st)
let stress_d2_cb_vgd_pk_v = vecmax(a*lv)
let stv[32] = stress_d2_cb_vgd_st_v
let pkv[32] = stress_d2_cb_vgd_pk_v
let a = abs(v(xd2.bt)-v(vdd))
let stress_d2_ct_vds_st_v = vecmax(a*st)
let stress_d2_ct_vds_pk_v = vecmax(a*lv)
let stv[33] = stress_d2_ct_vds_st_v
let pkv[33] = stress_d2_ct_vds_pk_v
let a = abs(v(g2)-v(vdd))
let stress_d2_ct_vgs_st_v = vecmax(a*st)
let stress_d2_ct_vgs_pk_v = vecmax(a*lv)
let stv[34] = stress_d2_ct_vgs_st_v
let pkv[34] = stress_d2_ct_vgs_pk_v
let a = abs(v(g2)-v(xd2.bt))
let stress_d2_ct_vgd_st_v = vecmax(a*st)
let stress_d2_ct_vgd_pk_v = vecmax(a*lv)
let stv[35] = stress_d2_ct_vgd_st_v
let pkv[35] = stress_d2_ct_vgd_pk_v
let a = abs(v(xd2.bb)-v(sin))
let stress_d2_ib_vds_st_v = vecmax(a*st)
let stress_d2_ib_vds_pk_v = vecmax(a*lv)
let stv[36] = stress_d2_ib_vds_st_v
let pkv[36] = stress_d2_ib_vds_pk_v
let a = abs(v(g2)-v(sin))
let stress_d2_ib_vgs_st_v = vecmax(a*st)
let stress_d2_ib_vgs_pk_v = vecmax(a*lv)
let stv[37] = stress_d2_ib_vgs_st_v
let pkv[37] = stress_d2_ib_vgs_pk_v
let a = abs(v(g2)-v(xd2.bb))
let stress_d2_ib_vgd_st_v = vecmax(a*st)
let stress_d2_ib_vgd_pk_v = vecmax(a*lv)
let stv[38] = stress_d2_ib_vgd_st_v
let pkv[38] = stress_d2_ib_vgd_pk_v
let a = abs(v(g2)-v(xd2.bt))
let stress_d2_gt_vds_st_v = vecmax(a*st)
let stress_d2_gt_vds_pk_v = vecmax(a*lv)
let stv[39] = stress_d2_gt_vds_st_v
let pkv[39] = stress_d2_gt_vds_pk_v
let a = abs(v(xd2.n)-v(xd2.bt))
let stress_d2_gt_vgs_st_v = vecmax(a*st)
let stress_d2_gt_vgs_pk_v = vecmax(a*lv)
let stv[40] = stress_d2_gt_vgs_st_v
let pkv[40] = stress_d2_gt_vgs_pk_v
let a = abs(v(xd2.n)-v(g2))
let stress_d2_gt_vgd_st_v = vecmax(a*st)
let stress_d2_gt_vgd_pk_v = vecmax(a*lv)
let stv[41] = stress_d2_gt_vgd_st_v
let pkv[41] = stress_d2_gt_vgd_pk_v
let a = abs(v(g2)-v(xd2.bb))
let stress_d2_gx_vds_st_v = vecmax(a*st)
let stress_d2_gx_vds_pk_v = vecmax(a*lv)
let stv[42] = stress_d2_gx_vds_st_v
let pkv[42] = stress_d2_gx_vds_pk_v
let a = abs(v(xd2.n)-v(xd2.bb))
let stress_d2_gx_vgs_st_v = vecmax(a*st)
let stress_d2_gx_vgs_pk_v = vecmax(a*lv)
let stv[43] = stress_d2_gx_vgs_st_v
let pkv[43] = stress_d2_gx_vgs_pk_v
let a = abs(v(xd2.n)-v(g2))
let stress_d2_gx_vgd_st_v = vecmax(a*st)
let stress_d2_gx_vgd_pk_v = vecmax(a*lv)
let stv[44] = stress_d2_gx_vgd_st_v
let pkv[44] = stress_d2_gx_vgd_pk_v
let a = abs(v(xd2.n)-v(xd2.bb))
let stress_d2_ck_vds_st_v = vecmax(a*st)
let stress_d2_ck_vds_pk_v = vecmax(a*lv)
let stv[45] = stress_d2_ck_vds_st_v
let pkv[45] = stress_d2_ck_vds_pk_v
let a = abs(v(ck3)-v(xd2.bb))
let stress_d2_ck_vgs_st_v = vecmax(a*st)
let stress_d2_ck_vgs_pk_v = vecmax(a*lv)
let stv[46] = stress_d2_ck_vgs_st_v
let pkv[46] = stress_d2_ck_vgs_pk_v
let a = abs(v(ck3)-v(xd2.n))
let stress_d2_ck_vgd_st_v = vecmax(a*st)
let stress_d2_ck_vgd_pk_v = vecmax(a*lv)
let stv[47] = stress_d2_ck_vgd_st_v
let pkv[47] = stress_d2_ck_vgd_pk_v
let a = abs(v(xd2.n)-v(xd2.bb))
let stress_d2_nt_vds_st_v = vecmax(a*st)
let stress_d2_nt_vds_pk_v = vecmax(a*lv)
let stv[48] = stress_d2_nt_vds_st_v
let pkv[48] = stress_d2_nt_vds_pk_v
let a = abs(v(g2)-v(xd2.bb))
let stress_d2_nt_vgs_st_v = vecmax(a*st)
let stress_d2_nt_vgs_pk_v = vecmax(a*lv)
let stv[49] = stress_d2_nt_vgs_st_v
let pkv[49] = stress_d2_nt_vgs_pk_v
let a = abs(v(g2)-v(xd2.n))
let stress_d2_nt_vgd_st_v = vecmax(a*st)
let stress_d2_nt_vgd_pk_v = vecmax(a*lv)
let stv[50] = stress_d2_nt_vgd_st_v
let pkv[50] = stress_d2_nt_vgd_pk_v
let a = abs(v(xd2.n)-v(vdd))
let stress_d2_pn_vds_st_v = vecmax(a*st)
let stress_d2_pn_vds_pk_v = vecmax(a*lv)
let stv[51] = stress_d2_pn_vds_st_v
let pkv[51] = stress_d2_pn_vds_pk_v
let a = abs(v(ck3)-v(vdd))
let stress_d2_pn_vgs_st_v = vecmax(a*st)
let stress_d2_pn_vgs_pk_v = vecmax(a*lv)
let stv[52] = stress_d2_pn_vgs_st_v
let pkv[52] = stress_d2_pn_vgs_pk_v
let a = abs(v(ck3)-v(xd2.n))
let stress_d2_pn_vgd_st_v = vecmax(a*st)
let stress_d2_pn_vgd_pk_v = vecmax(a*lv)
let stv[53] = stress_d2_pn_vgd_st_v
let pkv[53] = stress_d2_pn_vgd_pk_v
print stress_d2_sw_vds_st_v stress_d2_sw_vds_pk_v stress_d2_sw_vgs_st_v stress_d2_sw_vgs_pk_v stress_d2_sw_vgd_st_v stress_d2_sw_vgd_pk_v
print stress_d2_cb_vds_st_v stress_d2_cb_vds_pk_v stress_d2_cb_vgs_st_v stress_d2_cb_vgs_pk_v stress_d2_cb_vgd_st_v stress_d2_cb_vgd_pk_v
print stress_d2_ct_vds_st_v stress_d2_ct_vds_pk_v stress_d2_ct_vgs_st_v stress_d2_ct_vgs_pk_v stress_d2_ct_vgd_st_v stress_d2_ct_vgd_pk_v
print stress_d2_ib_vds_st_v stress_d2_ib_vds_pk_v stress_d2_ib_vgs_st_v stress_d2_ib_vgs_pk_v stress_d2_ib_vgd_st_v stress_d2_ib_vgd_pk_v
print stress_d2_gt_vds_st_v stress_d2_gt_vds_pk_v stress_d2_gt_vgs_st_v stress_d2_gt_vgs_pk_v stress_d2_gt_vgd_st_v stress_d2_gt_vgd_pk_v
print stress_d2_gx_vds_st_v stress_d2_gx_vds_pk_v stress_d2_gx_vgs_st_v stress_d2_gx_vgs_pk_v stress_d2_gx_vgd_st_v stress_d2_gx_vgd_pk_v
print stress_d2_ck_vds_st_v stress_d2_ck_vds_pk_v stress_d2_ck_vgs_st_v stress_d2_ck_vgs_pk_v stress_d2_ck_vgd_st_v stress_d2_ck_vgd_pk_v
print stress_d2_nt_vds_st_v stress_d2_nt_vds_pk_v stress_d2_nt_vgs_st_v stress_d2_nt_vgs_pk_v stress_d2_nt_vgd_st_v stress_d2_nt_vgd_pk_v
print stress_d2_pn_vds_st_v stress_d2_pn_vds_pk_v stress_d2_pn_vgs_st_v stress_d2_pn_vgs_pk_v stress_d2_pn_vgd_st_v stress_d2_pn_vgd_pk_v
* the dummy Mdn: source and drain both on n (Vds 0, Vgd = Vgs), gate ckb
let a = abs(v(ckb3)-v(xd2.n))
let stress_d2_dn_vgs_st_v = vecmax(a*st)
let stress_d2_dn_vgs_pk_v = vecmax(a*lv)
let stv[55] = stress_d2_dn_vgs_st_v
let pkv[55] = stress_d2_dn_vgs_pk_v
print stress_d2_dn_vgs_st_v stress_d2_dn_vgs_pk_v
let bootdrv_stress_steady_vdd = vecmax(stv)/v(vdd)[0]
let bootdrv_stress_peak_v = vecmax(pkv)
print bootdrv_stress_steady_vdd bootdrv_stress_peak_v
* turn-off: ck falling through VDD/2 to g falling below in, each of the 13 turn-offs, both drivers
let half = v(vdd)[0]/2
let vg4 = v(g4) - v(sin)
let vg2 = v(g2) - v(sin)
let toff = unitvec(26)
let dv_ok = 1
let k = 1
while k le 13
  let tck = -1
  let tg4 = -2
  let tg2 = -2
  meas tran tck when v(ck3)=half fall=$&k
  meas tran tg4 when vg4=0 fall=$&k
  meas tran tg2 when vg2=0 fall=$&k
  if tck <= 0
    let dv_ok = 0
  end
  if tg4 <= tck
    let dv_ok = 0
  end
  if tg2 <= tck
    let dv_ok = 0
  end
  let toff[2*k-2] = tg4 - tck
  let toff[2*k-1] = tg2 - tck
  let k = k + 1
end
let bootdrv_toff_ns = vecmax(toff)*1e9
* gate drive: least g - in where the switches are on and steady
let on = st * (v(ck3) gt half)
let dr4 = vecmin(vg4*on + 10*(1 - on))
let dr2 = vecmin(vg2*on + 10*(1 - on))
let bootdrv_drive4_v = dr4
let bootdrv_drive2_v = dr2
let bootdrv_drive_min_v = min(dr4, dr2)
if dv_ok > 0
  print bootdrv_toff_ns
else
  echo "bootdrv_toff_ns: not measured (a turn-off edge is missing)"
end
print bootdrv_drive4_v bootdrv_drive2_v bootdrv_drive_min_v
.endc
.end
