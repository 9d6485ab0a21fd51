adder_t: the adder's weights at its frozen output, with its own switches and the loop's phases
* The decision path as in the top, as in comp_t: clkgen (fed by a 2 ns-edge pulse through the
* kit's inverter sky130_fd_sc_hd__inv_4) with the phases' other loads, the adder with its ten
* bootstrapped switches (addnet, the top's own cell, where y2's crossing is made) and the
* comparator on its nodes, in a bench-only parent (dpath) whose instance is xdut. y1 and y2 are
* the integrators' held outputs: a bench source through 500 Ohm and the integrator's own output
* switch (bootsw, on p2 for y1, on p1 for y2) onto Ci1 = 6 pF (the design's, cells/int1sw.spice)
* or Ci2 = 1.5 pF (the design's, cells/int2sw.spice; MIM, to vcm).
* clk rises, and phase 1 starts, at 0.1 us + k us; pc rises about 10 ns later: decision k. The
* adder's output s = v(sp) - v(sn) is read 1 ns before pc rises, frozen (s floats since p1a
* fell, its plates on y1 and vcm through p2h).
* Inputs, differential steps of dy = 0.1 V (half on each side, about vcm):
*   decisions 4, 7, 12: y1 = y2 = 0 (the adder's own offset s0);
*   decision 5: y1 = +dy; 6: y1 = -dy (y1's sources change at 0.3 us + (k-1) us, in phase 1,
*     while y1's switch is open; Ca1 takes y1 in phase 2 and holds it through the decision);
*   decisions 8 and 9: y2 = +dy; 10 and 11: y2 = -dy (y2's sources change at 6.8, 8.8 and
*     10.8 us, in phase 2, while y2's switch is open; y2 follows in phase 1 and Ca2 takes it
*     while p1a is high; each level stands for two decisions, so that y2 at the second one's
*     time is still the level that Ca2 took).
* y1 is read at its node at the same instant as s (Ca1 is still on it); y2 where Ca2 leaves it,
* as p1a falls through 90% of VDD at the end of the phase 1 before the decision.
* y2_hold_step_pct: how far y2's held node moves from that instant (p1a through 90%) to the end of
* phase 2 (5 ns before the bench's clock source starts its fall, before p1 closes y2's switch
* again), as a share of y2's step: 100 ((y2 moved at 8) - (y2 moved at 10)) / (y2 at 8 - y2 at 10),
* differential (decisions 8 and 10: their y2 sources stand still from p1a's fall to the decision;
* before 9 and 11 the sources step, in phase 2, and couple through y2's open switch). y2 floats on
* Ci2 then; p1 (y2's own switch, as INT2's Xop) and p1a (Ca2's switch) open together, and a
* bootsw draws charge from its in side at turn-off: a negative share is a leak of the second
* integrator (design review, finding R19). Read with y2 on the in side of Ca2's switches (addnet
* as it is): -5.1% at tt, -16.7% at ss_cold; with l2 on their in side: -2.5% at tt, -6.5% at
* ss_cold, but y2's weight then fell to 0.54 at ss_cold (s's reset still closed as the switches
* drew their charge from l2). Drawn cells extracted; these with Ci2 0.5 pF, before Ci2 grew to
* 1.5 pF.
* Figures: weight_y1 = (s5 - s6)/(y1 at 5 - y1 at 6) and weight_y2 = (s9 - s11)/(y2 at 9 -
* y2 at 11), the weights a1 and a2 of s = a1 y1 + a2 y2 (by the architecture Ca1/(Ca1 + Ca2 +
* Cpar), about 0.28, and Ca2/(Ca1 + Ca2 + Cpar), about 0.70); weight_ratio = weight_y2 /
* weight_y1, 2.5 by the architecture (Ca2 = 2.5 Ca1; a y2 that enters with the wrong sign gives
* about -2.5, design review, finding R1); s_y2_step_mv = s9 - s0, the rise of s for a positive
* y2 step; and adder_offset_mv = s0, the mean of s at decisions 4, 7 and 12.

Vdd vdd 0 {vdd}
.param dy = 0.1
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 100
* clock
Vsrc src 0 pulse({vdd} 0 100n 2n 2n 498n 1u)
Xdrv src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

.subckt dpath clk y1sp y1sn y2sp y2sn vcm d db vdd vddc vss
Xck clk p1 p1b p1d p1db p1a p1ab p2 p2b p2d p2db p2h p2hb pc vdd vss clkgen
* the phases' other loads (the integrators' switches and wires), as in clkgen_t; on p1a, p1ab,
* p2h and p2hb the stated loads less the adder's own switches (about 15 fF on each)
XL1 p1 vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL2 p1b vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL3 p1d vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL4 p1db vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL5 p2 vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL6 p2b vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL7 p2d vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL8 p2db vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL9 p1a vss sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5 MF=1
XL10 p1ab vss sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5 MF=1
XL12 p2h vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1
XL13 p2hb vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1
* pc's other loads (wiring), with comp's own input on top: about 30 fF in all
XL11 pc vss sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1
* y1: 500 Ohm, the first integrator's output switch (p2), Ci1 6 pF to vcm (the design's Ci1,
* cells/int1sw.spice; (54.62 + 0.15)^2 um^2 at 2 fF/um^2 = 6.0 pF) and its bottom plate's 300 fF
* (5%, as Ci2's 75 fF)
Ry1p y1sp o1p 500
Ry1n y1sn o1n 500
Xo1p o1p y1p p2 p2b vdd vss bootsw
Xo1n o1n y1n p2 p2b vdd vss bootsw
XCi1p vcm y1p sky130_fd_pr__cap_mim_m3_1 W=54.62 L=54.62 MF=1
XCi1n vcm y1n sky130_fd_pr__cap_mim_m3_1 W=54.62 L=54.62 MF=1
Ci1pb y1p vss 300f
Ci1nb y1n vss 300f
* y2: 500 Ohm, the second integrator's output switch (p1), Ci2 1.5 pF to vcm (the design's,
* cells/int2sw.spice; (27.24 + 0.15)^2 um^2 at 2 fF/um^2) and its 75 fF
Ry2p y2sp o2p 500
Ry2n y2sn o2n 500
Xo2p o2p y2p p1 p1b vdd vss bootsw
Xo2n o2n y2n p1 p1b vdd vss bootsw
XCi2p vcm y2p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
XCi2n vcm y2n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
Ci2pb y2p vss 75f
Ci2nb y2n vss 75f
* the adder with its switches, and the comparator (its supply on vddc, through the ammeter)
Xadd y1p y1n y2p y2n vcm sp sn p1a p1ab p2h p2hb vdd vss addnet
Xcomp sp sn pc d db vddc vss comp
.ends dpath

* y1's and y2's sources, about vcm
Vy1p y1sp vcm_s pwl(0 0 4.3u 0 4.302u {dy/2} 5.3u {dy/2} 5.302u {-dy/2} 6.3u {-dy/2} 6.302u 0)
Vy1n y1sn vcm_s pwl(0 0 4.3u 0 4.302u {-dy/2} 5.3u {-dy/2} 5.302u {dy/2} 6.3u {dy/2} 6.302u 0)
Vy2p y2sp vcm_s pwl(0 0 6.8u 0 6.802u {dy/2} 8.8u {dy/2} 8.802u {-dy/2} 10.8u {-dy/2} 10.802u 0)
Vy2n y2sn vcm_s pwl(0 0 6.8u 0 6.802u {-dy/2} 8.8u {-dy/2} 8.802u {dy/2} 10.8u {dy/2} 10.802u 0)
* the comparator's supply (an ammeter in comp_t); 20 fF on each output (DAC gating logic)
Vmc vdd vddq 0
Xdut clk y1sp y1sn y2sp y2sn vcm d db vdd vddq 0 dpath
XLd d 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XLdb db 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
.include ../cells/addnet.spice

.save v(vdd) v(xdut.pc) v(xdut.p1a) v(xdut.sp) v(xdut.sn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
* s is a charge balance on 0.36 pF: as in comp_t, a tight tolerance keeps the solver's charge
* error well under the 0.1% that the weights are read to
.options reltol=1e-5
.tran 0.05n 12.3u 0 2n

.control
run
let vs = v(vdd)[0]
let vm = 0.5*vs
let vh = 0.9*vs
let sdf = v(xdut.sp) - v(xdut.sn)
let y1d = v(xdut.y1p) - v(xdut.y1n)
let y2d = v(xdut.y2p) - v(xdut.y2n)
let sk = unitvec(13)
let y1k = unitvec(13)
let y2k = unitvec(13)
let y2e = unitvec(13)
let k = 4
while k < 13
  let t0 = 0.1e-6 + k*1e-6 - 20e-9
  meas tran tpc when v(xdut.pc)=$&vm rise=1 td=$&t0 > /dev/null
  let tb = tpc - 1e-9
  meas tran sv find sdf at=$&tb > /dev/null
  meas tran y1v find y1d at=$&tb > /dev/null
  let t1 = tpc - 0.6e-6
  meas tran tfa when v(xdut.p1a)=$&vh fall=1 td=$&t1 > /dev/null
  meas tran y2v find y2d at=$&tfa > /dev/null
  let te = 0.1e-6 + k*1e-6 - 5e-9
  * a failed measure keeps its old value: start from a mark that no node reaches
  let y2w = 1e9
  meas tran y2w find y2d at=$&te > /dev/null
  let y2e[k] = y2w
  let sk[k] = sv
  let y1k[k] = y1v
  let y2k[k] = y2v
  let k = k + 1
end
let s0 = (sk[4] + sk[7] + sk[12])/3
let weight_y1 = (sk[5] - sk[6])/(y1k[5] - y1k[6])
let weight_y2 = (sk[9] - sk[11])/(y2k[9] - y2k[11])
let weight_ratio = weight_y2/weight_y1
let s_y2_step_mv = (sk[9] - s0)*1e3
let adder_offset_mv = s0*1e3
let y2_hold_step_pct = 100*((y2e[8] - y2k[8]) - (y2e[10] - y2k[10]))/(y2k[8] - y2k[10])
echo "weight_y1 = $&weight_y1"
echo "weight_y2 = $&weight_y2"
echo "weight_ratio = $&weight_ratio"
echo "s_y2_step_mv = $&s_y2_step_mv"
echo "adder_offset_mv = $&adder_offset_mv"
if (y2e[8] < 1e8) and (y2e[10] < 1e8)
  echo "y2_hold_step_pct = $&y2_hold_step_pct"
else
  echo "adder_t: y2's held node not read at the end of phase 2: y2_hold_step_pct not printed"
end
.endc
.end
