second integrator: phase margin of each OTA's loop in a held integrating phase (phase 1)
* int2's parts (the instances of int2, listed again here so that a probe can stand at each ota2
* output; keep them equal to cells/int2.spice, shared bootstrap drivers included), the adder with
* its switches and the comparator as load, all in a held phase 1 after p1a (the adder's Ca2 on
* y2, crossed, and s on vcm).
* - Tian's probe at each ota2 output, differential and common mode, as in int1_loop;
*   pm_deg = 180 + phase of T where |T| = 1, both loops judged.
* - Bench-only DC paths, 10 MOhm: gn2 to out2, gp2 to vp2, x2 to vcm on each half (the auto-zero
*   state), and y1 (held by the first integrator in phase 1, not simulated here) to vcm.
* - The boost capacitors of the closed bootstrapped switches and of the shared drivers of closed
*   pass devices (xdv1, xadd.xdva) hold VDD through a bench-only VDD source and 10 MOhm each;
*   boot_drive_min as in int1_loop (a shared driver's gate line counts once).
* - The comparator sits in reset (pc low) as its load; in phase 1 it has decided and latched,
*   which changes its input capacitance by a few fF against the adder's 0.35 pF.
.param vdm=0 idm=0 vcmi=0 icmi=0
Vdd   vdd   0 {vdd}
Vcm   vcm_s 0 {vdd/2}
Rcm   vcm_s vcm 100
Ib    vdd ibias 1u
Rb    vdd ibias 100Meg
* held phase 1 after p1a
Vp1   p1   0 {vdd}
Vp1b  p1b  0 0
Vp1d  p1d  0 {vdd}
Vp1db p1db 0 0
Vp1a  p1a  0 {vdd}
Vp1ab p1ab 0 0
Vp2   p2   0 0
Vp2b  p2b  0 {vdd}
Vp2d  p2d  0 0
Vp2db p2db 0 {vdd}
Vp2h  p2h  0 0
Vp2hb p2hb 0 {vdd}
Vpc   pc   0 0
Xbias ibias vp1 vp2 vbn vbp vcn vcp vrn vrp vcn2 vcp2 vdd 0 bias
* ---- int2's instances, with the probes between each ota2 and its output net
Xsw vcm vp2 a2p a2n x2p x2n gn2p gn2n gp2p gp2n out2p out2n y2p y2n cm2p cm2n
+ p1 p1b p2 p2b vdd 0 int2sw
Xotap gn2p gp2p op_p vcn2 vcp2 vdd 0 ota2
Xotan gn2n gp2n op_n vcn2 vcp2 vdd 0 ota2
Xsyp y1p a2p p2d p2db vdd 0 bootsw
Xsyn y1n a2n p2d p2db vdd 0 bootsw
Xdv1 vcm gv1 p1d p1db vdd 0 bootdrv nc=3
Xsvp vcm a2p gv1 0 bootpass w=2
Xsvn vcm a2n gv1 0 bootpass w=2
Xdv2 vcm gv2 p2 p2b vdd 0 bootdrv nc=4
Xxrp vcm x2p gv2 0 bootpass w=2
Xxrn vcm x2n gv2 0 bootpass w=2
Xop out2p y2p p1 p1b vdd 0 bootsw
Xon out2n y2n p1 p1b vdd 0 bootsw
Xcrp vcm cm2p gv2 0 bootpass w=2
Xcrn vcm cm2n gv2 0 bootpass w=2
Xcsp out2p cm2p p1 p1b vdd 0 bootsw
Xcsn out2n cm2n p1 p1b vdd 0 bootsw
* ---- Tian's probes
Vtp op_p out2p DC 0 AC {vdm+vcmi}
Itp 0 op_p DC 0 AC {idm+icmi}
Vtn op_n out2n DC 0 AC {-vdm+vcmi}
Itn 0 op_n DC 0 AC {-idm+icmi}
* ---- load: the adder and its switches, the comparator
.include adder_load.inc
* ---- bench-only DC paths, 10 MOhm
Rzgp gn2p out2p 10Meg
Rzgn gn2n out2n 10Meg
Rzpp gp2p vp2 10Meg
Rzpn gp2n vp2 10Meg
Rzxp x2p vcm 10Meg
Rzxn x2n vcm 10Meg
Rzy1p y1p vcm 10Meg
Rzy1n y1n vcm 10Meg
* ---- bench-only keepers of the closed switches' boost capacitors: VDD through 10 MOhm
Vk1  k1  xdv1.bb {vdd}
Rk1  k1  xdv1.bt 10Meg
Vk3  k3  xop.bb {vdd}
Rk3  k3  xop.bt 10Meg
Vk4  k4  xon.bb {vdd}
Rk4  k4  xon.bt 10Meg
Vk5  k5  xcsp.bb {vdd}
Rk5  k5  xcsp.bt 10Meg
Vk6  k6  xcsn.bb {vdd}
Rk6  k6  xcsn.bt 10Meg
Vk7  k7  xadd.xdva.bb {vdd}
Rk7  k7  xadd.xdva.bt 10Meg
Vk11 k11 xadd.xl2yp.bb {vdd}
Rk11 k11 xadd.xl2yp.bt 10Meg
Vk12 k12 xadd.xl2yn.bb {vdd}
Rk12 k12 xadd.xl2yn.bt 10Meg
.control
op
let drive = unitvec(8)
let drive[0] = v(gv1)-v(vcm)
let drive[1] = v(xop.g)-v(out2p)
let drive[2] = v(xon.g)-v(out2n)
let drive[3] = v(xcsp.g)-v(out2p)
let drive[4] = v(xcsn.g)-v(out2n)
let drive[5] = v(xadd.gva)-v(vcm)
let drive[6] = v(xadd.xl2yp.g)-v(y2n)
let drive[7] = v(xadd.xl2yn.g)-v(y2p)
let boot_drive = vecmin(drive)
let boot_drive_min = boot_drive/v(vdd)
let out_p_v = v(out2p)
let out_n_v = v(out2n)
let gn_p_v = v(gn2p)
let x_p_mv = 1000*(v(x2p)-v(vcm))
print boot_drive_min out_p_v out_n_v gn_p_v x_p_mv
.include tian_probe.inc
.endc
