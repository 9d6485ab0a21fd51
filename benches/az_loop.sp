az_loop: phase margin of each OTA's auto-zero loop, int1 held in phase 1
* The first integrator held in its auto-zero phase (phase 1: p1 and p1d high, p2 and p2d low),
* instantiated whole (int1 is drawn: the run simulates its flat extracted netlist). In phase 1
* each ota1 is closed on its own NMOS gate through the auto-zero switch (int1sw's Xazp, Xazn:
* gn = out), its PMOS gate on vp1, the summing node x on vcm and Cs1's bottom plate on vin
* (design review, finding R23). The output switch and the CMFB sense switch (phase 2) are open,
* so the second integrator and the adder are no load of this loop and are left out; y1 floats on
* Ci1 and is held at vcm by a bench-only path.
* - Tian's probe between each ota1 output (int1's pins otap, otan) and the switches it drives
*   (int1's pins outp, outn, which the top joins), driven differentially and then in common mode
*   (benches/tian_probe.inc): pm_deg = 180 + phase of T where |T| first falls through 1, printed
*   for the differential and the common-mode loop (both are judged).
* - Bench-only DC path, 10 MOhm, noiseless (not part of the IP): y1 to vcm on each half (y1 rests
*   on Ci1 and the open switches' leakage alone in an operating point).
* - Bench-only keepers of the closed bootstrapped switches' boost capacitors (the input switches
*   Xsip, Xsin on p1d, the summing-node resets Xxrp, Xxrn and the CMFB resets Xcrp, Xcrn on p1):
*   1 MOhm each (as in benches/int1_phase2.inc, which says why) from a source at the voltage that
*   the capacitor keeps in the loop (no transient charges it in an operating point; design
*   review, finding R21). All six have their in side at
*   vcm (vin rests at vcm here), as the Cb probe's xtsw (benches/cb_probe.inc), so they take
*   vkeep_sw; the deck runs the probe's transient first (benches/cb_hold.inc) and prints
*   cb_hold_v and the four kinds' voltages.
* - Printed for the operating point: out_p_v, gn_p_v (equal at DC through the closed auto-zero
*   switch), x_p_mv (x against vcm), boot_drive_min (the closed switches' least gate drive
*   v(g) - v(in) as a share of VDD) and boot_drive_cb_min (the same as a share of the keepers'
*   voltage: 1 when the held capacitor's whole voltage reaches the gate).
* - fu_mhz: the frequency where |T| first falls through 1, the lower of the two loops', in MHz
*   (Tian's probe prints each in Hz as fu_dm and fu_cm).
.include ../cells/int1.spice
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
* the bias reference as in the conversions (benches/modulator_rig.inc): 1 uA with 100 MOhm
Ib    vdd ibias 1u
Rb    vdd ibias 100Meg
* held phase 1 (phase lines from the supply, as clkgen holds them); d = 1 (no effect in phase 1:
* the reference switches are gated by p2d)
Vp1   p1   0 {vdd}
Vp1b  p1b  0 0
Vp1d  p1d  0 {vdd}
Vp1db p1db 0 0
Vp2   p2   0 0
Vp2b  p2b  0 {vdd}
Vp2d  p2d  0 0
Vp2db p2db 0 {vdd}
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
* ---- bench-only DC paths, 10 MOhm, noiseless
Rzy1p y1p vcm 10Meg noisy=0
Rzy1n y1n vcm 10Meg noisy=0
* ---- the Cb probe (bench-only): the four switch kinds clocked as in the loop, and vkeep_*
.include cb_probe.inc
* ---- bench-only keepers of the closed switches' boost capacitors: vkeep_sw through 1 MOhm
Vk1  k1  xint1.xsip.bb {vkeep_sw}
Rk1  k1  xint1.xsip.bt 1Meg noisy=0
Vk2  k2  xint1.xsin.bb {vkeep_sw}
Rk2  k2  xint1.xsin.bt 1Meg noisy=0
Vk3  k3  xint1.xxrp.bb {vkeep_sw}
Rk3  k3  xint1.xxrp.bt 1Meg noisy=0
Vk4  k4  xint1.xxrn.bb {vkeep_sw}
Rk4  k4  xint1.xxrn.bt 1Meg noisy=0
Vk5  k5  xint1.xcrp.bb {vkeep_sw}
Rk5  k5  xint1.xcrp.bt 1Meg noisy=0
Vk6  k6  xint1.xcrn.bb {vkeep_sw}
Rk6  k6  xint1.xcrn.bt 1Meg noisy=0
.control
* Cb's voltage in the loop (design review, finding R21): the Cb probe's transient, then the
* keepers set to its voltages (benches/cb_hold.inc)
.include cb_hold.inc
op
let drive = unitvec(6)
let drive[0] = v(xint1.xsip.g)-v(vinp)
let drive[1] = v(xint1.xsin.g)-v(vinn)
let drive[2] = v(xint1.xxrp.g)-v(vcm)
let drive[3] = v(xint1.xxrn.g)-v(vcm)
let drive[4] = v(xint1.xcrp.g)-v(vcm)
let drive[5] = v(xint1.xcrn.g)-v(vcm)
let boot_drive = vecmin(drive)
let boot_drive_min = boot_drive/v(vdd)
let boot_drive_cb_min = boot_drive/$vk_sw
let out_p_v = v(outp)
let out_n_v = v(outn)
let gn_p_v = v(xint1.gnp)
let x_p_mv = 1000*(v(xint1.xp)-v(vcm))
print boot_drive_min boot_drive_cb_min out_p_v out_n_v gn_p_v x_p_mv
.include tian_probe.inc
let fu_mhz = min(ac2.fu_dm, ac4.fu_cm)/1e6
print fu_mhz
.endc
.end
