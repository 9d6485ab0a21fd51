* The first integrator held in its integrating phase (phase 2, d = 1), shared by the benches that
* linearise it (int1_loop, int1_noise, ota1_boost): int1 instantiated whole, each ota1 output
* joined to the switches it drives through Tian's probe (Vt in series, It into the OTA side;
* every AC amplitude is a parameter at 0 unless the including deck sets it, so the probe is then a
* plain joint), the second integrator sampling y1 and the adder with its switches and the
* comparator as load.
* - Bench-only DC paths (design review, finding R2), 10 MOhm, noiseless (noisy=0: they stand for
*   the auto-zero state at DC and are not part of the IP): gn to out, gp to vp1, x to vcm on each
*   half, and the floating nodes of the load (y2, the adder's s) to vcm.
* - The boost capacitors of the closed bootstrapped switches, and of the shared drivers of closed
*   pass devices (xint2.xdv2, xadd.xdvh), are held through a bench-only source and 1 MOhm each
*   (no transient charges them in an operating point) at the voltage that the capacitor keeps
*   while its switch is on in the loop, not at VDD (design review, finding R21): parameters
*   vkeep_ref (the reference switch, in at vrefp), vkeep_sw (the other bootsw, in at or near
*   vcm), vkeep_dv4 (xint2.xdv2, a bootdrv with nc = 4) and vkeep_dv3 (xadd.xdvh, nc = 3), VDD
*   until the including deck sets them. They come with the Cb probe (benches/cb_probe.inc), whose
*   own switches each including deck runs in a transient first, reading benches/cb_hold.inc into
*   its control section before its operating point: benches share no results. 1 MOhm, not the
*   earlier 10 MOhm: the leakage from Cb (about 9 nA at ff_hot, extracted bootsw) dropped 94 mV
*   across 10 MOhm, three times the droop that the probe's Cb shows over a whole phase (31 mV,
*   which the probe's figure already holds); across 1 MOhm it drops 9 mV. The keeper's corner
*   with Cb (about 1 MHz) stays below the loops' crossings (5 MHz and up).
* The including deck sets nothing else; every source is ideal only outside the IP.
.include ../cells/int1.spice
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
* ---- the first integrator; its ota1 outputs op_p, op_n, the switches' side outp, outn
Xint1 vinp vinn vrefp vrefn vcm d db y1p y1n op_p op_n outp outn vp1 vbn vbp vcn vcp vrn vrp
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1
* ---- Tian's probes
Vtp op_p outp DC 0 AC {vdm+vcmi}
Itp 0 op_p DC 0 AC {idm+icmi}
Vtn op_n outn DC 0 AC {-vdm+vcmi}
Itn 0 op_n DC 0 AC {-idm+icmi}
* ---- load: the second integrator (sampling y1 in phase 2), the adder, its switches, the comparator
Xint2 y1p y1n vcm y2p y2n vp2 vcn2 vcp2 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2
.include adder_load.inc
* ---- bench-only DC paths, 10 MOhm, noiseless
Rzgp xint1.gnp outp 10Meg noisy=0
Rzgn xint1.gnn outn 10Meg noisy=0
Rzpp xint1.gpp vp1 10Meg noisy=0
Rzpn xint1.gpn vp1 10Meg noisy=0
Rzxp xint1.xp vcm 10Meg noisy=0
Rzxn xint1.xn vcm 10Meg noisy=0
Rzy2p y2p vcm 10Meg noisy=0
Rzy2n y2n vcm 10Meg noisy=0
Rzsp sp vcm 10Meg noisy=0
Rzsn sn vcm 10Meg noisy=0
* ---- the Cb probe (bench-only): the four switch kinds clocked as in the loop, and vkeep_*
.include cb_probe.inc
* ---- bench-only keepers of the closed switches' boost capacitors: vkeep_* through 1 MOhm
Vk1  k1  xint1.xrpp.bb {vkeep_ref}
Rk1  k1  xint1.xrpp.bt 1Meg noisy=0
Vk2  k2  xint1.xop.bb {vkeep_sw}
Rk2  k2  xint1.xop.bt 1Meg noisy=0
Vk3  k3  xint1.xon.bb {vkeep_sw}
Rk3  k3  xint1.xon.bt 1Meg noisy=0
Vk4  k4  xint1.xcsp.bb {vkeep_sw}
Rk4  k4  xint1.xcsp.bt 1Meg noisy=0
Vk5  k5  xint1.xcsn.bb {vkeep_sw}
Rk5  k5  xint1.xcsn.bt 1Meg noisy=0
Vk6  k6  xint2.xsyp.bb {vkeep_sw}
Rk6  k6  xint2.xsyp.bt 1Meg noisy=0
Vk7  k7  xint2.xsyn.bb {vkeep_sw}
Rk7  k7  xint2.xsyn.bt 1Meg noisy=0
Vk8  k8  xint2.xdv2.bb {vkeep_dv4}
Rk8  k8  xint2.xdv2.bt 1Meg noisy=0
Vk12 k12 xadd.xl1yp.bb {vkeep_sw}
Rk12 k12 xadd.xl1yp.bt 1Meg noisy=0
Vk13 k13 xadd.xl1yn.bb {vkeep_sw}
Rk13 k13 xadd.xl1yn.bt 1Meg noisy=0
Vk14 k14 xadd.xdvh.bb {vkeep_dv3}
Rk14 k14 xadd.xdvh.bt 1Meg noisy=0
