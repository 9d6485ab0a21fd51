sw_ron: on-resistance of each switch kind over its signal range, one bootsw's charge injection,
* and the bootstrapped switch's device stress (design review, findings R10 and R15).
* Each switch is held on while both of its terminals ramp slowly together, one side 20 mV above
* the other, each through 500 Ohm; Ron = (v(b) - v(a)) / i, read at the switch terminals.
*   bootsw (its own cell): 0.3 V to VDD - 0.3 V, after one off phase has charged its capacitor
*   ref low  (int1sw, vrefn to ap, gate p2d AND db): vrefn +/- 0.1 V
*   auto-zero (int1sw, gnp to outp, gate p1): 0.4 V to 0.8 V (gn in auto-zero: 0.49 to 0.75 V)
*   PMOS bias (int1sw, gpp to vp1, gate pair p1/p1b): VDD - 1.15 V to VDD - 0.8 V (vp1: 0.51
*   to 1.17 V, VDD - 1.11 V to VDD - 0.81 V)
* Charge injection: a second bootsw from vcm (100 Ohm) onto a 1 pF MIM, the step of the held
* voltage from 5 ns before ck falls to 100 ns after.
* Stress: a third bootsw (Xst) between a 500 Ohm source and a 1 pF MIM, clocked on and off 13
*   times (1 us period, on for 500 ns) while its input steps through five levels from 0.3 V to
*   VDD - 0.3 V, three on-phases each (each step is a 100 ns ramp in the middle of an on-phase,
*   so that out follows in and every turn-on and turn-off happens at a settled level). Its ck
*   and ckb come from kit inverters, ckb one inverter later than ck as in clkgen, each final
*   inverter loaded with 150 fF (clkgen's assumed phase-line load): edges of about 0.5 to 2 ns.
*   For each of the ten devices: the largest |Vds|, |Vgs| and |Vgd| (the dummy Mdn: |Vgs| only,
*   its source and drain being one node) in steady state (every
*   instant after the first 150 ns except from 1 ns before to 50 ns after each clock edge of the
*   bench source), names stress_DEV_vXX_st_v, and at any instant, edges included,
*   stress_DEV_vXX_pk_v. boot_stress_steady_vdd is the largest steady one as a share of VDD,
*   boot_stress_peak_v the largest at any instant. boot_toff_ns: the longest time from ck
*   falling through VDD/2 to g falling below in (the switch surely off), over the 13 turn-offs;
*   boot_drive_min_v: the least g - in over the steady part of the on-phases.
*   The run uses Gear integration at reltol 1e-5 with steps of at most 0.1 ns: at the default
*   tolerance and trapezoidal rule, values rang some uV above the rails just after the edges,
*   and the floating node between the earlier cell's two discharge devices jumped to 3 V, a
*   solver artefact that tighter settings removed. At ff_hot, steps of at most 50 ps changed
*   boot_stress_peak_v by 7 uV and the other bootstrapped-switch figures by less than 0.1%.
*   With the dummy Mdn and the 140 fF Cb (the stress switch alone, extracted bootsw, ff_hot),
*   steps of at most 50 ps moved the peak by 0.07 mV and n - bb by less than 0.01 mV, and
*   reltol 1e-6 moved them by 0.2 mV and 0.03 mV.

Vdd vdd 0 {vdd}
Vss vss 0 0

*** clocks: 2 ns-edge pulses through kit inverters
* bootsw under test: off until 150 ns (charges Cb), then on to the end
Vk1 k1 0 pwl(0 0 150n 0 152n {vdd})
Xk1a k1 vss vss vdd vdd ckb1 sky130_fd_sc_hd__inv_4
Xk1b ckb1 vss vss vdd vdd ck1 sky130_fd_sc_hd__inv_4
* injection bootsw: on from 150 ns to 1000 ns
Vk2 k2 0 pwl(0 0 150n 0 152n {vdd} 1000n {vdd} 1002n 0)
Xk2a k2 vss vss vdd vdd ckb2 sky130_fd_sc_hd__inv_4
Xk2b ckb2 vss vss vdd vdd ck2 sky130_fd_sc_hd__inv_4
* int1sw: p1, p2d and db high (d low), so ref low (p side), auto-zero and PMOS bias are on
Vph ph 0 pwl(0 0 10n 0 12n {vdd})
Xph1 ph vss vss vdd vdd phb sky130_fd_sc_hd__inv_4
Xph2 phb vss vss vdd vdd phh sky130_fd_sc_hd__inv_4
Vpl pl 0 0
Xpl1 pl vss vss vdd vdd plb sky130_fd_sc_hd__inv_4

*** bootsw under test
Vbr br 0 pwl(0 0.3 250n 0.3 1250n {vdd-0.3} 1300n {vdd-0.3})
Rba br ba 500
Bbr2 br2 0 V=v(br)+0.02
Rbb br2 bb2 500
Vsb bb2 bbo 0
Xbs ba bbo ck1 ckb1 vdd vss bootsw

*** stress: ck and ckb as a phase line carries them
Vk3 k3 0 pulse(0 {vdd} 200n 2n 2n 498n 1000n)
Xk3i k3 vss vss vdd vdd a3 sky130_fd_sc_hd__inv_1
Xk3p a3 vss vss vdd vdd ck3 sky130_fd_sc_hd__inv_1
Xk3b a3 vss vss vdd vdd b3 sky130_fd_sc_hd__inv_1
Xk3q b3 vss vss vdd vdd ckb3 sky130_fd_sc_hd__inv_1
Cl3p ck3 0 150f
Cl3q ckb3 0 150f
* input staircase: 0.3 V to VDD - 0.3 V in four steps, through 500 Ohm
.param l0=0.3 dl={(vdd-0.6)/4}
Vsl sl 0 pwl(0 {l0} 450n {l0} 550n {l0+dl} 3450n {l0+dl} 3550n {l0+2*dl} 6450n {l0+2*dl}
+ 6550n {l0+3*dl} 9450n {l0+3*dl} 9550n {l0+4*dl})
Rsl sl sin 500
Xst sin sout ck3 ckb3 vdd vss bootsw
XCst sout vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1

*** charge injection
Vcm cm0 0 {vdd/2}
Rcm cm0 vcm 100
Xbi vcm hold ck2 ckb2 vdd vss bootsw
XCh hold vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1

*** int1sw's plain switches
* ref low: vrefn side ramps about vrefn = VDD/2 - 0.4 V
Vrr rr 0 pwl(0 {vdd/2-0.5} 250n {vdd/2-0.5} 1250n {vdd/2-0.3} 1300n {vdd/2-0.3})
Rra rr vrefn 500
Brr2 rr2 0 V=v(rr)+0.02
Rrb rr2 rr3 500
Vsr rr3 ap 0
* auto-zero: outp side ramps 0.4 V to 0.8 V
Var ar 0 pwl(0 0.4 250n 0.4 1250n 0.8 1300n 0.8)
Raa ar outp 500
Bar2 ar2 0 V=v(ar)+0.02
Rab ar2 ar3 500
Vsa ar3 gnp 0
* PMOS bias: vp1 side ramps VDD - 1.15 V to VDD - 0.8 V
Vgr gr 0 pwl(0 {vdd-1.15} 250n {vdd-1.15} 1250n {vdd-0.8} 1300n {vdd-0.8})
Rga gr vp1 500
Bgr2 gr2 0 V=v(gr)+0.02
Rgb gr2 gr3 500
Vsg gr3 gpp 0
* the other ports, held through bench-only resistors (no switch under test on them)
Vin vin0 0 {vdd/2}
Rxp vin0 xp 1g
Rxn vin0 xn 1g
Ry1p vin0 y1p 1g
Ry1n vin0 y1n 1g
Rcmp vin0 cmp 1g
Rcmn vin0 cmn 1g
Ran vin0 an 1g
Rgnn vin0 outn 1g
Rip vin0 vinp 500
Rin vin0 vinn 500
Rrp vin0 vrefp 100
Xsw vinp vinn vrefp vrefn vcm vp1 pl phh ap an xp xn gnp gnn gpp gpn outp outn y1p y1n
+ cmp cmn ckdp ckdpb ckdn ckdnb phh phb pl plb pl plb phh phb vdd vss int1sw

.save v(ba) v(bbo) i(Vsb) v(hold) v(ck2) v(vrefn) v(ap) i(Vsr) v(outp) v(gnp) i(Vsa) v(vp1) v(gpp) i(Vsg)
.save v(vdd) v(sin) v(sout) v(ck3) v(ckb3) v(xst.g) v(xst.bt) v(xst.bb) v(xst.n)
.options reltol=1e-5 method=gear
.tran 0.1n 13u 0 0.1n

.control
run
let rb = (v(bbo)-v(ba))/i(Vsb)
let rr = (v(ap)-v(vrefn))/i(Vsr)
let ra = (v(gnp)-v(outp))/i(Vsa)
let rg = (v(gpp)-v(vp1))/i(Vsg)
meas tran rbm max rb from=260n to=1250n
meas tran rrm max rr from=260n to=1250n
meas tran ram max ra from=260n to=1250n
meas tran rgm max rg from=260n to=1250n
meas tran vh0 find v(hold) at=995n
meas tran vh1 find v(hold) at=1100n
let ron_boot_max_kohm = rbm/1000
let ron_refn_max_kohm = rrm/1000
let ron_az_max_kohm = ram/1000
let ron_gp_max_kohm = rgm/1000
let inj_step_mv = (vh1-vh0)*1000
print ron_boot_max_kohm ron_refn_max_kohm ron_az_max_kohm ron_gp_max_kohm inj_step_mv
* ---- stress of the bootstrapped switch Xst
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
let stv = unitvec(28)
let pkv = unitvec(28)
* Msw: drain v(sout), gate v(xst.g), source v(sin)
let a = abs(v(sout)-v(sin))
let stress_sw_vds_st_v = vecmax(a*st)
let stress_sw_vds_pk_v = vecmax(a*lv)
let stv[0] = stress_sw_vds_st_v
let pkv[0] = stress_sw_vds_pk_v
let a = abs(v(xst.g)-v(sin))
let stress_sw_vgs_st_v = vecmax(a*st)
let stress_sw_vgs_pk_v = vecmax(a*lv)
let stv[1] = stress_sw_vgs_st_v
let pkv[1] = stress_sw_vgs_pk_v
let a = abs(v(xst.g)-v(sout))
let stress_sw_vgd_st_v = vecmax(a*st)
let stress_sw_vgd_pk_v = vecmax(a*lv)
let stv[2] = stress_sw_vgd_st_v
let pkv[2] = stress_sw_vgd_pk_v
print stress_sw_vds_st_v stress_sw_vds_pk_v stress_sw_vgs_st_v stress_sw_vgs_pk_v stress_sw_vgd_st_v stress_sw_vgd_pk_v
* Mcb: drain v(xst.bb), gate v(ckb3), source 0
let a = abs(v(xst.bb))
let stress_cb_vds_st_v = vecmax(a*st)
let stress_cb_vds_pk_v = vecmax(a*lv)
let stv[3] = stress_cb_vds_st_v
let pkv[3] = stress_cb_vds_pk_v
let a = abs(v(ckb3))
let stress_cb_vgs_st_v = vecmax(a*st)
let stress_cb_vgs_pk_v = vecmax(a*lv)
let stv[4] = stress_cb_vgs_st_v
let pkv[4] = stress_cb_vgs_pk_v
let a = abs(v(ckb3)-v(xst.bb))
let stress_cb_vgd_st_v = vecmax(a*st)
let stress_cb_vgd_pk_v = vecmax(a*lv)
let stv[5] = stress_cb_vgd_st_v
let pkv[5] = stress_cb_vgd_pk_v
print stress_cb_vds_st_v stress_cb_vds_pk_v stress_cb_vgs_st_v stress_cb_vgs_pk_v stress_cb_vgd_st_v stress_cb_vgd_pk_v
* Mct: drain v(xst.bt), gate v(xst.g), source v(vdd)
let a = abs(v(xst.bt)-v(vdd))
let stress_ct_vds_st_v = vecmax(a*st)
let stress_ct_vds_pk_v = vecmax(a*lv)
let stv[6] = stress_ct_vds_st_v
let pkv[6] = stress_ct_vds_pk_v
let a = abs(v(xst.g)-v(vdd))
let stress_ct_vgs_st_v = vecmax(a*st)
let stress_ct_vgs_pk_v = vecmax(a*lv)
let stv[7] = stress_ct_vgs_st_v
let pkv[7] = stress_ct_vgs_pk_v
let a = abs(v(xst.g)-v(xst.bt))
let stress_ct_vgd_st_v = vecmax(a*st)
let stress_ct_vgd_pk_v = vecmax(a*lv)
let stv[8] = stress_ct_vgd_st_v
let pkv[8] = stress_ct_vgd_pk_v
print stress_ct_vds_st_v stress_ct_vds_pk_v stress_ct_vgs_st_v stress_ct_vgs_pk_v stress_ct_vgd_st_v stress_ct_vgd_pk_v
* Mib: drain v(xst.bb), gate v(xst.g), source v(sin)
let a = abs(v(xst.bb)-v(sin))
let stress_ib_vds_st_v = vecmax(a*st)
let stress_ib_vds_pk_v = vecmax(a*lv)
let stv[9] = stress_ib_vds_st_v
let pkv[9] = stress_ib_vds_pk_v
let a = abs(v(xst.g)-v(sin))
let stress_ib_vgs_st_v = vecmax(a*st)
let stress_ib_vgs_pk_v = vecmax(a*lv)
let stv[10] = stress_ib_vgs_st_v
let pkv[10] = stress_ib_vgs_pk_v
let a = abs(v(xst.g)-v(xst.bb))
let stress_ib_vgd_st_v = vecmax(a*st)
let stress_ib_vgd_pk_v = vecmax(a*lv)
let stv[11] = stress_ib_vgd_st_v
let pkv[11] = stress_ib_vgd_pk_v
print stress_ib_vds_st_v stress_ib_vds_pk_v stress_ib_vgs_st_v stress_ib_vgs_pk_v stress_ib_vgd_st_v stress_ib_vgd_pk_v
* Mgt: drain v(xst.g), gate v(xst.n), source v(xst.bt)
let a = abs(v(xst.g)-v(xst.bt))
let stress_gt_vds_st_v = vecmax(a*st)
let stress_gt_vds_pk_v = vecmax(a*lv)
let stv[12] = stress_gt_vds_st_v
let pkv[12] = stress_gt_vds_pk_v
let a = abs(v(xst.n)-v(xst.bt))
let stress_gt_vgs_st_v = vecmax(a*st)
let stress_gt_vgs_pk_v = vecmax(a*lv)
let stv[13] = stress_gt_vgs_st_v
let pkv[13] = stress_gt_vgs_pk_v
let a = abs(v(xst.n)-v(xst.g))
let stress_gt_vgd_st_v = vecmax(a*st)
let stress_gt_vgd_pk_v = vecmax(a*lv)
let stv[14] = stress_gt_vgd_st_v
let pkv[14] = stress_gt_vgd_pk_v
print stress_gt_vds_st_v stress_gt_vds_pk_v stress_gt_vgs_st_v stress_gt_vgs_pk_v stress_gt_vgd_st_v stress_gt_vgd_pk_v
* Mgx: drain v(xst.g), gate v(xst.n), source v(xst.bb)
let a = abs(v(xst.g)-v(xst.bb))
let stress_gx_vds_st_v = vecmax(a*st)
let stress_gx_vds_pk_v = vecmax(a*lv)
let stv[15] = stress_gx_vds_st_v
let pkv[15] = stress_gx_vds_pk_v
let a = abs(v(xst.n)-v(xst.bb))
let stress_gx_vgs_st_v = vecmax(a*st)
let stress_gx_vgs_pk_v = vecmax(a*lv)
let stv[16] = stress_gx_vgs_st_v
let pkv[16] = stress_gx_vgs_pk_v
let a = abs(v(xst.n)-v(xst.g))
let stress_gx_vgd_st_v = vecmax(a*st)
let stress_gx_vgd_pk_v = vecmax(a*lv)
let stv[17] = stress_gx_vgd_st_v
let pkv[17] = stress_gx_vgd_pk_v
print stress_gx_vds_st_v stress_gx_vds_pk_v stress_gx_vgs_st_v stress_gx_vgs_pk_v stress_gx_vgd_st_v stress_gx_vgd_pk_v
* Mck: drain v(xst.n), gate v(ck3), source v(xst.bb)
let a = abs(v(xst.n)-v(xst.bb))
let stress_ck_vds_st_v = vecmax(a*st)
let stress_ck_vds_pk_v = vecmax(a*lv)
let stv[18] = stress_ck_vds_st_v
let pkv[18] = stress_ck_vds_pk_v
let a = abs(v(ck3)-v(xst.bb))
let stress_ck_vgs_st_v = vecmax(a*st)
let stress_ck_vgs_pk_v = vecmax(a*lv)
let stv[19] = stress_ck_vgs_st_v
let pkv[19] = stress_ck_vgs_pk_v
let a = abs(v(ck3)-v(xst.n))
let stress_ck_vgd_st_v = vecmax(a*st)
let stress_ck_vgd_pk_v = vecmax(a*lv)
let stv[20] = stress_ck_vgd_st_v
let pkv[20] = stress_ck_vgd_pk_v
print stress_ck_vds_st_v stress_ck_vds_pk_v stress_ck_vgs_st_v stress_ck_vgs_pk_v stress_ck_vgd_st_v stress_ck_vgd_pk_v
* Mnt: drain v(xst.n), gate v(xst.g), source v(xst.bb)
let a = abs(v(xst.n)-v(xst.bb))
let stress_nt_vds_st_v = vecmax(a*st)
let stress_nt_vds_pk_v = vecmax(a*lv)
let stv[21] = stress_nt_vds_st_v
let pkv[21] = stress_nt_vds_pk_v
let a = abs(v(xst.g)-v(xst.bb))
let stress_nt_vgs_st_v = vecmax(a*st)
let stress_nt_vgs_pk_v = vecmax(a*lv)
let stv[22] = stress_nt_vgs_st_v
let pkv[22] = stress_nt_vgs_pk_v
let a = abs(v(xst.g)-v(xst.n))
let stress_nt_vgd_st_v = vecmax(a*st)
let stress_nt_vgd_pk_v = vecmax(a*lv)
let stv[23] = stress_nt_vgd_st_v
let pkv[23] = stress_nt_vgd_pk_v
print stress_nt_vds_st_v stress_nt_vds_pk_v stress_nt_vgs_st_v stress_nt_vgs_pk_v stress_nt_vgd_st_v stress_nt_vgd_pk_v
* Mpn: drain v(xst.n), gate v(ck3), source v(vdd)
let a = abs(v(xst.n)-v(vdd))
let stress_pn_vds_st_v = vecmax(a*st)
let stress_pn_vds_pk_v = vecmax(a*lv)
let stv[24] = stress_pn_vds_st_v
let pkv[24] = stress_pn_vds_pk_v
let a = abs(v(ck3)-v(vdd))
let stress_pn_vgs_st_v = vecmax(a*st)
let stress_pn_vgs_pk_v = vecmax(a*lv)
let stv[25] = stress_pn_vgs_st_v
let pkv[25] = stress_pn_vgs_pk_v
let a = abs(v(ck3)-v(xst.n))
let stress_pn_vgd_st_v = vecmax(a*st)
let stress_pn_vgd_pk_v = vecmax(a*lv)
let stv[26] = stress_pn_vgd_st_v
let pkv[26] = stress_pn_vgd_pk_v
print stress_pn_vds_st_v stress_pn_vds_pk_v stress_pn_vgs_st_v stress_pn_vgs_pk_v stress_pn_vgd_st_v stress_pn_vgd_pk_v
* Mdn (dummy): source and drain both v(xst.n), so its Vds is 0 and its Vgd is its Vgs; gate v(ckb3)
let a = abs(v(ckb3)-v(xst.n))
let stress_dn_vgs_st_v = vecmax(a*st)
let stress_dn_vgs_pk_v = vecmax(a*lv)
let stv[27] = stress_dn_vgs_st_v
let pkv[27] = stress_dn_vgs_pk_v
print stress_dn_vgs_st_v stress_dn_vgs_pk_v
let boot_stress_steady_vdd = vecmax(stv)/v(vdd)[0]
let boot_stress_peak_v = vecmax(pkv)
print boot_stress_steady_vdd boot_stress_peak_v
* turn-off: ck falling through VDD/2 to g below in, each of the 13 turn-offs
let vgi = v(xst.g) - v(sin)
let half = v(vdd)[0]/2
let toff = unitvec(13)
let k = 1
while k le 13
  meas tran tck when v(ck3)=half fall=$&k
  meas tran tgo when vgi=0 fall=$&k
  let toff[k-1] = tgo - tck
  let k = k + 1
end
let boot_toff_ns = vecmax(toff)*1e9
* gate drive: least g - in where the switch is on and steady
let on = st * (v(ck3) gt half)
let boot_drive_min_v = vecmin(vgi*on + 10*(1 - on))
print boot_toff_ns boot_drive_min_v
.endc
.end
