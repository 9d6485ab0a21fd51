* addnet: the passive charge-sharing adder with its ten bootstrapped switches, both sides.
* Instances only (the adder's capacitor cell, four bootsw, two shared bootstrap drivers and six
* pass devices), so that the top, the loop benches' adder load and the adder's own bench all use
* this one wiring. The switches from vcm share one driver a phase: bootdrv Xdva (p1a) drives the
* gate line gva of the four pass devices that reset s and put Ca1's plates on vcm, bootdrv Xdvh
* (p2h) the line gvh of the two that put Ca2's plates on vcm. Each pass device is the bootsw's
* switch (2 um / 0.15 um), each driver's capacitor sized for its line's load (bootdrv_t).
* Ports: y1p y1n y2p y2n vcm sp sn p1a p1ab p2h p2hb vdd vss
*   y1p y1n  the first integrator's outputs (held on Ci1 in phase 1)
*   y2p y2n  the second integrator's outputs (valid at the end of phase 1)
*   vcm      VDD/2
*   sp sn    summing nodes, the comparator's inputs (inp = sp, inn = sn)
*   p1a      late phase 1: s reset to vcm, Ca1's plate to vcm, Ca2's plate to y2 (crossed)
*   p2h      phase 2, held through the comparator's decision: Ca1's plate to y1, Ca2's to vcm
* Each switch node sits mid-rail (y1, y2 and vcm between about 0.6 V and VDD - 0.6 V), so each
* switch is a bootstrapped switch (design review, finding R10).
* y2 enters crossed: the p side's Ca2 tracks y2n, since the second integrator is non-inverting
* and the adder subtracts the plate that it resets (design review, finding R1).
* Ca1 stays on y1 and Ca2 on vcm from phase 2 until after the comparator has decided (p2h falls
* only after pc has fallen, and before p1a rises), so s keeps its 0.35 pF to driven plates while
* the comparator decides, never its parasitics alone (design review, finding R12).
* At the decision: sp - sn = (Ca1 (y1p - y1n) + Ca2 (y2p - y2n)) / (Ca1 + Ca2 + Cpar).
* Internal nodes l1p l1n l2p l2n (the plates), the gate lines gva and gvh and the switch and
* driver instances keep these names: benches reach them (for example xadd.xl1yp.g, xadd.gvh,
* xadd.xdvh.bt).

.subckt addnet y1p y1n y2p y2n vcm sp sn p1a p1ab p2h p2hb vdd vss
* the capacitors: Ca1 0.1 pF and Ca2 0.25 pF a side, with their parasitics and wires
Xcap  y1p y1n y2p y2n vcm sp sn l1p l1n l2p l2n vdd vss adder
* late phase 1 (p1a): s reset, Ca1's plate to vcm, Ca2's plate to y2, crossed
Xdva  vcm  gva  p1a p1ab vdd vss bootdrv nc=4
Xsrp  vcm  sp   gva vss bootpass w=2
Xsrn  vcm  sn   gva vss bootpass w=2
Xl1cp vcm  l1p  gva vss bootpass w=2
Xl1cn vcm  l1n  gva vss bootpass w=2
* Xl2y's in side is y2, its out side l2. A bootsw draws charge from its in side as it opens, and
* p1a falls with p1 (INT2's output switch), so the draw lands on y2 as it starts to float on Ci2:
* y2 keeps 95% of its step at tt and 83% at ss_cold (adder_t, y2_hold_step_pct -5.1 and -16.7,
* the drawn cells extracted), a leak of the second integrator (design review, finding R19).
* l2 on the in side, as for Xl1y, was measured and is not used: s's reset (gva) opens about 1 ns
* after these switches, so the draw then comes from Ca2's plate while s is still held, and y2's
* weight fell to 0.54 at ss_cold (adder_t weight_ratio 1.90, under its limit of 2). With the
* order s's reset, then these switches (l2 on their in side), then INT2's output switch (a bench
* copy of adder_t with ideal delays of 3 and 6 ns), ss_cold read weight_ratio 2.47 and
* y2_hold_step_pct -1.4: the repair needs that order from clkgen.
Xl2yp y2n  l2p  p1a p1ab vdd vss bootsw
Xl2yn y2p  l2n  p1a p1ab vdd vss bootsw
* phase 2 held through the decision (p2h): Ca1's plate to y1, same side; Ca2's plate to vcm.
* Xl1y's in side (its bootstrap capacitor's bottom plate follows it) is l1, its out side y1: p2h
* falls in phase 1, when y1 floats on INT1's Ci1, and a bootsw draws charge from its in side at
* turn-off; drawn from l1 it is gone when p1a resets l1, drawn from y1 it would stay in Ci1 as a
* common-mode error of y1.
Xl1yp l1p  y1p  p2h p2hb vdd vss bootsw
Xl1yn l1n  y1n  p2h p2hb vdd vss bootsw
Xdvh  vcm  gvh  p2h p2hb vdd vss bootdrv nc=3
Xl2cp vcm  l2p  gvh vss bootpass w=2
Xl2cn vcm  l2n  gvh vss bootpass w=2
.ends addnet
