int1sw_cap: the capacitors of int1sw as drawn, from an .ac at 1 MHz on the cell alone
* Every port sits on a DC source, an AC ground. Six .ac runs, each with 1 V of AC on one net (xp,
* xn, ap, an, y1p, y1n): the current into a grounded port's source is j w C from the driven net to
* that port, and the driving source's own current is j w times the driven net's whole capacitance.
* Operating point: integrating-phase levels with every switch open (p1 = 0, p1b = VDD, p2d = 0,
* the gated clocks at their idle levels). Figures (fF unless named otherwise):
*   ratio_p, ratio_n       Ci1/Cs1 of each side: C(y1 to x) / C(a to x)
*   cs_match_ppm           Cs1p/Cs1n - 1;  ci_match_ppm  Ci1p/Ci1n - 1  (side against side)
*   cx_other_p, _n         x's capacitance to all but its own capacitors' other plates (a, y1, gn,
*                          gp, cmp, cmn): wiring and the Cc bottom plates, to vss and the rest
*   cx_clock_p, _n         x's capacitance to every clock line (p1 p1b p1d p1db p2 p2b p2d p2db d db
*                          ckdp ckdpb ckdn ckdnb)
*   cx_cross               xp to xn
*   cbot_a_p, _n, cbot_y1_p, _n   a's and y1's capacitance to all but x: the bottom plates
Vdd vdd 0 {vdd}
.param vm={vdd/2}
Xdut vinp vinn vrefp vrefn vcm vp1 d db ap an xp xn gnp gnn gpp gpn outp outn y1p y1n cmp cmn
+ ckdp ckdpb ckdn ckdnb p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1sw
Vvinp vinp 0 {vm}
Vvinn vinn 0 {vm}
Vvrefp vrefp 0 {vm+0.4}
Vvrefn vrefn 0 {vm-0.4}
Vvcm vcm 0 {vm}
Vvp1 vp1 0 {vm}
Vd d 0 0
Vdb db 0 {vdd}
Vap ap 0 dc {vm} ac 0
Van an 0 dc {vm} ac 0
Vxp xp 0 dc {vm} ac 0
Vxn xn 0 dc {vm} ac 0
Vgnp gnp 0 0.6
Vgnn gnn 0 0.6
Vgpp gpp 0 {vm}
Vgpn gpn 0 {vm}
Voutp outp 0 {vm}
Voutn outn 0 {vm}
Vy1p y1p 0 dc {vm} ac 0
Vy1n y1n 0 dc {vm} ac 0
Vcmp cmp 0 {vm}
Vcmn cmn 0 {vm}
Vckdp ckdp 0 0
Vckdpb ckdpb 0 {vdd}
Vckdn ckdn 0 0
Vckdnb ckdnb 0 {vdd}
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1d p1d 0 0
Vp1db p1db 0 {vdd}
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vp2d p2d 0 0
Vp2db p2db 0 {vdd}
.control
* w = 2 pi 1 MHz, written out in each expression (each .ac starts a plot of its own)
* C from the driven net to each port, in fF: imag(i(v)) / w (the driving source's own: minus)
alter @vxp[acmag] = 1
ac lin 1 1meg 1meg
let cxp_tot = -1e15 * imag(i(vxp)) / 6.283185307179586e6
let cxp_ap = 1e15 * imag(i(vap)) / 6.283185307179586e6
let cxp_y1p = 1e15 * imag(i(vy1p)) / 6.283185307179586e6
let cxp_own = cxp_ap + cxp_y1p + 1e15 * imag(i(vgnp) + i(vgpp) + i(vcmp) + i(vcmn)) / 6.283185307179586e6
let cx_cross = 1e15 * imag(i(vxn)) / 6.283185307179586e6
let cxp_clk = 1e15 * imag(i(vp1) + i(vp1b) + i(vp1d) + i(vp1db) + i(vp2) + i(vp2b) + i(vp2d) + i(vp2db) + i(vd) + i(vdb) + i(vckdp) + i(vckdpb) + i(vckdn) + i(vckdnb)) / 6.283185307179586e6
let cx_other_p = cxp_tot - cxp_own
let cx_clock_p = cxp_clk
alter @vxp[acmag] = 0
alter @vxn[acmag] = 1
ac lin 1 1meg 1meg
let cxn_tot = -1e15 * imag(i(vxn)) / 6.283185307179586e6
let cxn_an = 1e15 * imag(i(van)) / 6.283185307179586e6
let cxn_y1n = 1e15 * imag(i(vy1n)) / 6.283185307179586e6
let cxn_own = cxn_an + cxn_y1n + 1e15 * imag(i(vgnn) + i(vgpn) + i(vcmp) + i(vcmn)) / 6.283185307179586e6
let cxn_clk = 1e15 * imag(i(vp1) + i(vp1b) + i(vp1d) + i(vp1db) + i(vp2) + i(vp2b) + i(vp2d) + i(vp2db) + i(vd) + i(vdb) + i(vckdp) + i(vckdpb) + i(vckdn) + i(vckdnb)) / 6.283185307179586e6
let cx_other_n = cxn_tot - cxn_own
let cx_clock_n = cxn_clk
alter @vxn[acmag] = 0
alter @vap[acmag] = 1
ac lin 1 1meg 1meg
let cbot_a_p = -1e15 * imag(i(vap)) / 6.283185307179586e6 - 1e15 * imag(i(vxp)) / 6.283185307179586e6
alter @vap[acmag] = 0
alter @van[acmag] = 1
ac lin 1 1meg 1meg
let cbot_a_n = -1e15 * imag(i(van)) / 6.283185307179586e6 - 1e15 * imag(i(vxn)) / 6.283185307179586e6
alter @van[acmag] = 0
alter @vy1p[acmag] = 1
ac lin 1 1meg 1meg
let cbot_y1_p = -1e15 * imag(i(vy1p)) / 6.283185307179586e6 - 1e15 * imag(i(vxp)) / 6.283185307179586e6
alter @vy1p[acmag] = 0
alter @vy1n[acmag] = 1
ac lin 1 1meg 1meg
let cbot_y1_n = -1e15 * imag(i(vy1n)) / 6.283185307179586e6 - 1e15 * imag(i(vxn)) / 6.283185307179586e6
* each .ac left its own plot (ac1 to ac6): gather the figures in the last one
let cs1p = ac1.cxp_ap
let ci1p = ac1.cxp_y1p
let cx_other_p = ac1.cx_other_p
let cx_clock_p = ac1.cx_clock_p
let cx_cross = ac1.cx_cross
let cs1n = ac2.cxn_an
let ci1n = ac2.cxn_y1n
let cx_other_n = ac2.cx_other_n
let cx_clock_n = ac2.cx_clock_n
let cbot_a_p = ac3.cbot_a_p
let cbot_a_n = ac4.cbot_a_n
let cbot_y1_p = ac5.cbot_y1_p
let ratio_p = ci1p / cs1p
let ratio_n = ci1n / cs1n
let cs_match_ppm = 1e6 * (cs1p / cs1n - 1)
let ci_match_ppm = 1e6 * (ci1p / ci1n - 1)
print cs1p cs1n ci1p ci1n ratio_p ratio_n cs_match_ppm ci_match_ppm
print cx_other_p cx_other_n cx_clock_p cx_clock_n cx_cross
print cbot_a_p cbot_a_n cbot_y1_p cbot_y1_n
.endc
.end
