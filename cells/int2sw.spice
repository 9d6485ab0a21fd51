* int2sw: the second integrator's capacitors and plain switches, both halves.
* Ports (in order):
*   vcm vp2        common mode (its bootsws are in int2; here its wire load) and OTA2's PMOS bias line
*   a2p a2n        Cs2 bottom plates (y1 in phase 2, vcm in phase 1: bootsw, in int2)
*   x2p x2n        summing nodes (Cs2 and Ci2 top plates)
*   gn2p gn2n      ota2 NMOS gates;  gp2p gp2n  ota2 PMOS gates
*   out2p out2n    ota2 outputs;     y2p y2n    integrator outputs (Ci2 bottom plates)
*   cm2p cm2n      common-mode feedback nodes
*   p1 p1b p2 p2b vdd vss
* The scheme of int1 with the phases swapped: phase 2: a2 = y1 (p2d), x2 = vcm, gn2 = out2,
* gp2 = vp2, cm nodes = vcm; phase 1: a2 = vcm (p1d), out2 = y2, cm nodes = out2:
* y2 += (Cs2/Ci2)(y1 - vcm), Cs2/Ci2 = 1/5, y2 valid at the end of phase 1.
* MIM: C = 2 fF/um^2 (W + 0.15)(L + 0.15); the 0.3 pF unit is 12.1 um square, Cs2 is one unit
* and Ci2 five. Bottom plates on the driven side, each with a 5% parasitic to vss (an estimate).
* Why 0.3 pF units (Cs2 0.3 pF, Ci2 1.5 pF; they were 0.1 and 0.5 pF): as phase 1 ends, y2 floats
* on Ci2 while the output switch (Xop) and the adder's Ca2 switch (addnet's Xl2y) open, and their
* bootstrapped gates, which swing by y2's level plus VDD, kick the floating pair by about 5.5% of
* (level + 0.88 V): a loss of y2 like a fixed 20 fF reset each cycle. It cost 3.9% of y2 a cycle
* with Ci2 0.5 pF (the model's int2 block run at tt, after R19's fix; 6.2% before it), and the
* model's dynamic range 84.8 dB at tt; doubling Cs2 and Ci2 halved it (2.1% a cycle, model
* 88.5 dB at tt), but left ff_hot at 3.2% a cycle and 85.4 dB; three times, 0.3 and 1.5 pF.

.subckt int2sw vcm vp2 a2p a2n x2p x2n gn2p gn2n gp2p gp2n out2p out2n y2p y2n cm2p cm2n
+ p1 p1b p2 p2b vdd vss

*** capacitors, p half
* Cs2: 0.3 pF, one unit (its kT/C is divided by INT1's gain), bottom on a2p
XCs2p x2p a2p sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
Cs2pb a2p vss 15f
* Ci2: 1.5 pF = five 0.3 pF units (c2 = 1/5; its size sets y2's loss a cycle, above), bottom on y2p
XCi2p1 x2p y2p sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
XCi2p2 x2p y2p sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
XCi2p3 x2p y2p sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
XCi2p4 x2p y2p sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
XCi2p5 x2p y2p sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
Ci2pb y2p vss 75f
* Ccn2, Ccp2: 0.2 pF each, bottom on x2p
XCcn2p gn2p x2p sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
XCcp2p gp2p x2p sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
Ccc2pb x2p vss 20f
* CMFB (design review, finding R14): 0.3 pF from cm2p to each x2, bottom on cm2p. In phase 1
* the common mode c of y2 meets Ci2 and the two Cm of each x2 node, so c is multiplied by
* Ci2/(Ci2 + 2 Cm) each cycle (71% with Ci2 1.5 pF) and settles at Q/(2 Cm), Q being the charge the switches inject
* and the OTA's finite gain leaves on x2 (out2 leaves its auto-zero level, about 0.6 V, for
* vcm). The earlier 0.03 pF kept 89% of an error a cycle and left y2's common mode 0.12 to
* 0.17 V above vcm (about 9 fC; a 61-cycle +0.3 FS run at tt, schematic); 0.3 pF keeps 45% and
* divides Q by 0.6 pF (conv at tt, schematic: at most 19 mV). Cost: x2 grows from 1.1 to 1.7 pF
* and out2 carries 0.6 pF more, so the loop's unity-gain frequency falls from 7.7 to 2.1 MHz
* (int2_loop at tt): a time constant of about 77 ns, a sixth of phase 1.
XCm2pp x2p cm2p sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
XCm2pn x2n cm2p sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
Ccm2pb cm2p vss 30f

*** capacitors, n half
XCs2n x2n a2n sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
Cs2nb a2n vss 15f
XCi2n1 x2n y2n sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
XCi2n2 x2n y2n sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
XCi2n3 x2n y2n sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
XCi2n4 x2n y2n sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
XCi2n5 x2n y2n sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
Ci2nb y2n vss 75f
XCcn2n gn2n x2n sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
XCcp2n gp2n x2n sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1
Ccc2nb x2n vss 20f
XCm2np x2p cm2n sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
XCm2nn x2n cm2n sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
Ccm2nb cm2n vss 30f

*** auto-zero: gn2 to out2 in phase 2, nfet (gn2, like INT1's gn, sits near 0.5 to 0.75 V)
* 1 um / 0.15 um: INT2's couplings are 0.2 pF and its settling is relaxed (errors divided by
* INT1's gain), so half of INT1's width
Xaz2p gn2p p2 out2p vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xaz2n gn2n p2 out2n vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** PMOS bias: gp2 to vp2 in phase 2, a gate pair (vp2, like vp1, lies at 0.5 to 1.2 V)
* 1 um / 0.15 um each, half of INT1's for the same reason
Xgp2np gp2p p2 vp2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgp2pp gp2p p2b vp2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgp2nn gp2n p2 vp2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgp2pn gp2n p2b vp2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*** wire-load estimates (to vss)
* summing nodes, short by design: 1 fF
Cwx2p x2p vss 1f
Cwx2n x2n vss 1f
* outputs run to the adder: 5 fF each
Cwy2p y2p vss 5f
Cwy2n y2n vss 5f
* common mode and bias lines: 3 fF each
Cwvcm vcm vss 3f
Cwvp2 vp2 vss 3f
.ends int2sw
