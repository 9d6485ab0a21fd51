first integrator: phase margin of each OTA's loop in a held integrating phase (phase 2)
* int1's parts (the instances of int1, listed again here so that a probe can stand at each ota1
* output; keep them equal to cells/int1.spice), the second integrator and the adder with its
* switches as load, the comparator on the adder, all in a held phase 2 with d = 1.
* - Tian's probe at each ota1 output (Vt in series, It into the OTA side), driven differentially
*   and then in common mode; T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2)), run 1 the voltage
*   injection, run 2 the current injection. pm_deg = 180 + phase of T where |T| = 1, printed for
*   the differential and the common-mode loop (both are judged).
* - Bench-only DC paths (design review R2), 10 MOhm: gn to out, gp to vp1, x to vcm on each half
*   (the auto-zero state), and the floating nodes of the load (y2, the adder's s) to vcm.
* - The boost capacitors of the closed bootstrapped switches hold VDD through a bench-only VDD
*   source and 10 MOhm each (no transient charges them in an operating point): boot_drive_min is
*   the least gate drive v(g) - v(in) of those switches as a share of VDD, judged by a row.
* - Printed for the operating point: out_p_v, out_n_v, x_p_mv and gn_p_v (against the auto-zero
*   state: out = gn and x = vcm at DC).
.include ../cells/int2.spice
.param vdm=0 idm=0 vcmi=0 icmi=0
Vdd   vdd   0 {vdd}
Vcm   vcm_s 0 {vdd/2}
Rcm   vcm_s vcm 100
Vrp   vrp_s 0 {vdd/2+0.4}
Rrp   vrp_s vrefp 100
Vrn   vrn_s 0 {vdd/2-0.4}
Rrn   vrn_s vrefn 100
Vip   vip_s 0 {vdd/2}
Rip   vip_s vinp 500
Vin   vin_s 0 {vdd/2}
Rin   vin_s vinn 500
Ib    vdd ibias 1u
Rb    vdd ibias 100Meg
* held phase 2, d = 1 (phase lines from the supply, as clkgen holds them)
Vp1   p1   0 0
Vp1b  p1b  0 {vdd}
Vp1d  p1d  0 0
Vp1db p1db 0 {vdd}
Vp1a  p1a  0 0
Vp1ab p1ab 0 {vdd}
Vp2   p2   0 {vdd}
Vp2b  p2b  0 0
Vp2d  p2d  0 {vdd}
Vp2db p2db 0 0
Vp2h  p2h  0 {vdd}
Vp2hb p2hb 0 0
Vpc   pc   0 0
Vd    d    0 {vdd}
Vdb   db   0 0
Xbias ibias vp1 vp2 vbn vbp vcn vcp vrn vrp vcn2 vcp2 vdd 0 bias
* ---- int1's instances, with the probes between each ota1 and its output net
Xsw vinp vinn vrefp vrefn vcm vp1 d db ap an xp xn gnp gnn gpp gpn outp outn y1p y1n cmp cmn
+ ckdp ckdpb ckdn ckdnb p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1sw
Xotap gnp gpp op_p vbn vbp vcn vcp vrn vrp vdd 0 ota1
Xotan gnn gpn op_n vbn vbp vcn vcp vrn vrp vdd 0 ota1
Xsip vinp ap p1d p1db vdd 0 bootsw
Xsin vinn an p1d p1db vdd 0 bootsw
Xrpp vrefp ap ckdp ckdpb vdd 0 bootsw
Xrpn vrefp an ckdn ckdnb vdd 0 bootsw
Xxrp vcm xp p1 p1b vdd 0 bootsw
Xxrn vcm xn p1 p1b vdd 0 bootsw
Xop outp y1p p2 p2b vdd 0 bootsw
Xon outn y1n p2 p2b vdd 0 bootsw
Xcrp vcm cmp p1 p1b vdd 0 bootsw
Xcrn vcm cmn p1 p1b vdd 0 bootsw
Xcsp outp cmp p2 p2b vdd 0 bootsw
Xcsn outn cmn p2 p2b vdd 0 bootsw
* ---- Tian's probes
Vtp op_p outp DC 0 AC {vdm+vcmi}
Itp 0 op_p DC 0 AC {idm+icmi}
Vtn op_n outn DC 0 AC {-vdm+vcmi}
Itn 0 op_n DC 0 AC {-idm+icmi}
* ---- load: the second integrator (sampling y1 in phase 2), the adder and its switches, the comparator
Xint2 y1p y1n vcm y2p y2n vp2 vcn2 vcp2 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2
.include adder_load.inc
* ---- bench-only DC paths, 10 MOhm
Rzgp gnp outp 10Meg
Rzgn gnn outn 10Meg
Rzpp gpp vp1 10Meg
Rzpn gpn vp1 10Meg
Rzxp xp vcm 10Meg
Rzxn xn vcm 10Meg
Rzy2p y2p vcm 10Meg
Rzy2n y2n vcm 10Meg
Rzsp sp vcm 10Meg
Rzsn sn vcm 10Meg
* ---- bench-only keepers of the closed switches' boost capacitors: VDD through 10 MOhm
Vk1  k1  xrpp.bb {vdd}
Rk1  k1  xrpp.bt 10Meg
Vk2  k2  xop.bb {vdd}
Rk2  k2  xop.bt 10Meg
Vk3  k3  xon.bb {vdd}
Rk3  k3  xon.bt 10Meg
Vk4  k4  xcsp.bb {vdd}
Rk4  k4  xcsp.bt 10Meg
Vk5  k5  xcsn.bb {vdd}
Rk5  k5  xcsn.bt 10Meg
Vk6  k6  xint2.xsyp.bb {vdd}
Rk6  k6  xint2.xsyp.bt 10Meg
Vk7  k7  xint2.xsyn.bb {vdd}
Rk7  k7  xint2.xsyn.bt 10Meg
Vk8  k8  xint2.xxrp.bb {vdd}
Rk8  k8  xint2.xxrp.bt 10Meg
Vk9  k9  xint2.xxrn.bb {vdd}
Rk9  k9  xint2.xxrn.bt 10Meg
Vk10 k10 xint2.xcrp.bb {vdd}
Rk10 k10 xint2.xcrp.bt 10Meg
Vk11 k11 xint2.xcrn.bb {vdd}
Rk11 k11 xint2.xcrn.bt 10Meg
Vk12 k12 xadd.xl1yp.bb {vdd}
Rk12 k12 xadd.xl1yp.bt 10Meg
Vk13 k13 xadd.xl1yn.bb {vdd}
Rk13 k13 xadd.xl1yn.bt 10Meg
Vk14 k14 xadd.xl2cp.bb {vdd}
Rk14 k14 xadd.xl2cp.bt 10Meg
Vk15 k15 xadd.xl2cn.bb {vdd}
Rk15 k15 xadd.xl2cn.bt 10Meg
.control
op
let drive = unitvec(15)
let drive[0] = v(xrpp.g)-v(vrefp)
let drive[1] = v(xop.g)-v(outp)
let drive[2] = v(xon.g)-v(outn)
let drive[3] = v(xcsp.g)-v(outp)
let drive[4] = v(xcsn.g)-v(outn)
let drive[5] = v(xint2.xsyp.g)-v(y1p)
let drive[6] = v(xint2.xsyn.g)-v(y1n)
let drive[7] = v(xint2.xxrp.g)-v(vcm)
let drive[8] = v(xint2.xxrn.g)-v(vcm)
let drive[9] = v(xint2.xcrp.g)-v(vcm)
let drive[10] = v(xint2.xcrn.g)-v(vcm)
let drive[11] = v(xadd.xl1yp.g)-v(y1p)
let drive[12] = v(xadd.xl1yn.g)-v(y1n)
let drive[13] = v(xadd.xl2cp.g)-v(vcm)
let drive[14] = v(xadd.xl2cn.g)-v(vcm)
let boot_drive = vecmin(drive)
let boot_drive_min = boot_drive/v(vdd)
let out_p_v = v(outp)
let out_n_v = v(outn)
let gn_p_v = v(gnp)
let x_p_mv = 1000*(v(xp)-v(vcm))
print boot_drive_min out_p_v out_n_v gn_p_v x_p_mv
.include tian_probe.inc
.endc
