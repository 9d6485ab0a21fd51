* clkgen: the modulator's clock phases from the 1 MHz clock, transistor level.
* Ports: clk p1 p1b p1d p1db p1a p1ab p2 p2b p2d p2db p2h p2hb pc vdd vss
*   clk   1 MHz, high = phase 1
*   p1 p2 the non-overlapping phases; p1d p2d the same, falling later (bottom-plate sampling);
*         p1a late phase 1 (the adder's reset); pc the comparator's evaluate phase;
*         p2h phase 2 held through the comparator's decision (the adder's Ca1-to-y1 and
*         vcm-to-Ca2 switches: design review, finding R12).
*         Every phase swings rail to rail and, but for pc, comes with its complement (suffix b).
*
* Operation. Two NOR gates cross-coupled through delayed copies of the delayed phases:
* n1 = nor(ckb, f2) rises only once p2d has fallen and f2 (p2d through the feedback delay)
* has followed it; n2 = nor(ck, f1) likewise after p1d. The non-overlap gap is the feedback
* delay (two long-channel inverters, XF1a*/XF1b* and XF2a*/XF2b*) plus the gate and driver delays, about
* 11 ns at tt. Each phase is buffered by a two-stage tree (XA*, XB*) into its drivers (XP*,
* XQ*); p1d and p2d are the same tree delayed by two long-channel inverters (XD*, about 6 ns
* at tt) and restored by a minimum inverter (XS*). Because the feedback is taken from the loaded
* p1d and p2d pins themselves, the gap holds whatever the load on them.
* pe is phase 1's tree through its own inverter XC1*: it rises about a gap after p2d falls and
* falls with p1. A delay chain from pe (XL0* to XL4*) gives t1, pe delayed by about 30 ns at tt,
* and dl, pe inverted and delayed by about 40 ns. pc = nor(a1, ty) is a pulse: it rises with pe
* and falls when t1 rises through about 0.5 V (ty, after a low-threshold inverter), so the comparator evaluates for the first 20 to 40 ns of phase 1 and
* is back in reset (its SR latch holding d) before p1a resets the adder's nodes, its inputs: a
* reset of the inputs while the StrongARM still evaluated overwrote some decisions in the
* running loop. p1a = nor(a1, dl) rises at least 20 ns after pc and 7 to 15 ns after pc falls
* (from t1 at 0.5 V to dl: t1's rise to XL2's threshold, then XL2 to XL4), and falls through a1
* with p1, before p1d. p2h (below) falls between pc's fall and p1a's rise.
* Delays come from channel length: a long-channel inverter driving the gate of the next long
* one is slow (its current goes as W/L, its load as W*L), so no resistor is used.
* Loads assumed: 150 fF on each of p1 p1b p1d p1db p2 p2b p2d p2db (about 12 bootstrapped-switch
* clock inputs and a few switch gates), 100 fF on p1a and p1ab, 70 fF on p2h and p2hb (four
* switch clock inputs), 30 fF on pc; those wires are
* counted in the loads. Internal nets are local (a few um) and carry no wire estimate, except
* the feedback nets, which run from the output drivers back to the NOR gates.
* Internal nodes keep the names used here (n1 n2 a1 a2 f1 f2 pe t1 ty dl pcl hn): benches reach
* them.

.subckt clkgen clk p1 p1b p1d p1db p1a p1ab p2 p2b p2d p2db p2h p2hb pc vdd vss
* clock input: minimum nfet, pfet twice as wide for equal edges; loads clk with about 2 fF
XI0n ckb clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI0p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* true clock for phase 2's NOR: minimum, drives one gate pair
XI1n ck ckb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* phase 1 NOR: n1 = nor(ckb, f2); minimum nfets, series pfets 0.84 um, twice minimum, for near-equal edges
XN1na n1 ckb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1nb n1 f2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1pa n1m ckb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1pb n1 f2 n1m vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* phase 2 NOR: n2 = nor(ck, f1); sized as N1 so that both gaps match
XN2na n2 ck vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2nb n2 f1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2pa n2m ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2pb n2 f1 n2m vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* --- phase 1
* a1 = not n1: twice minimum, it drives p1's driver, B1, pc's driver and the p1a NOR (about 8 fF)
XA1n a1 n1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA1p a1 n1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* b1 = n1: minimum, drives p1b's driver and the p1d delay
XB1n b1 a1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1p b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* p1 driver: 0.84/1.68 um gives edges near 1 ns into 150 fF at tt, 2 ns at ss_cold (limit 5 ns), at a gate load of 4 fF
XP1n p1 a1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1p p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* p1b driver: as p1's, so that the pair's edges match
XQ1n p1b b1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQ1p p1b b1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* p1d delay, first stage: L 3 um driving the next long gate gives about 4 ns at tt (p1d must fall at least 2 ns after p1 at every corner)
XD1an e1 b1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1ap e1 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* p1d delay, second stage: L 3 um, restores the polarity
XD1bn g1 e1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1bp g1 e1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* restores the slow edge of the delay line: minimum, so its crowbar current stays small
XS1n h1 g1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1p h1 g1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* complement for p1db's driver: minimum
XK1n k1 h1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1p k1 h1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* p1d driver: as p1's (150 fF)
XR1n p1d h1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR1p p1d h1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* p1db driver: as p1's (150 fF)
XT1n p1db k1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT1p p1db k1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* non-overlap delay from the p1d pin, first stage: L 4 um into the next L 4 um gate, about 8 ns at tt, the bulk of the gap
XF1an u1 p1d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1ap u1 p1d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* non-overlap delay, second stage: L 4 um; it drives a minimum gate, so it adds about 1 ns
XF1bn v1 u1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF1bp v1 u1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* restores the slow edge: minimum
XG1an w1 v1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1ap w1 v1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* f1, the delayed p1d, into the other phase's NOR: minimum
XG1bn f1 w1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1bp f1 w1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wire estimate: the feedback net from phase 1's drivers to the NOR gate, about 30 um
Cwf1 f1 vss 3f
* --- phase 2
* a2 = not n2: twice minimum, it drives p2's driver, B2 (about 8 fF)
XA2n a2 n2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2p a2 n2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* b2 = n2: minimum, drives p2b's driver and the p2d delay
XB2n b2 a2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2p b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* p2 driver: 0.84/1.68 um gives edges near 1 ns into 150 fF at tt, 2 ns at ss_cold (limit 5 ns), at a gate load of 4 fF
XP2n p2 a2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2p p2 a2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* p2b driver: as p2's, so that the pair's edges match
XQ2n p2b b2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQ2p p2b b2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* p2d delay, first stage: L 3 um driving the next long gate gives about 4 ns at tt (p2d must fall at least 2 ns after p2 at every corner)
XD2an e2 b2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2ap e2 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* p2d delay, second stage: L 3 um, restores the polarity
XD2bn g2 e2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2bp g2 e2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* restores the slow edge of the delay line: minimum, so its crowbar current stays small
XS2n h2 g2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2p h2 g2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* complement for p2db's driver: minimum
XK2n k2 h2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2p k2 h2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* p2d driver: as p2's (150 fF)
XR2n p2d h2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2p p2d h2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* p2db driver: as p2's (150 fF)
XT2n p2db k2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2p p2db k2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* non-overlap delay from the p2d pin, first stage: L 4 um into the next L 4 um gate, about 8 ns at tt, the bulk of the gap
XF2an u2 p2d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2ap u2 p2d vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* non-overlap delay, second stage: L 4 um; it drives a minimum gate, so it adds about 1 ns
XF2bn v2 u2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2bp v2 u2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* restores the slow edge: minimum
XG2an w2 v2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2ap w2 v2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* f2, the delayed p2d, into the other phase's NOR: minimum
XG2bn f2 w2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2bp f2 w2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wire estimate: the feedback net from phase 2's drivers to the NOR gate, about 30 um
Cwf2 f2 vss 3f
* --- pc and p1a
* pe = not a1, the start of the comparator's window and the delay chain's input: minimum
XC1n pe a1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1p pe a1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* tx = not t1 with a low threshold (nfet 2 um against a minimum pfet: trips near 0.5 V), so pc's
* pulse ends while t1 is still well below the threshold of XL2, the stage that leads to dl
XW1n tx t1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW1p tx t1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ty = not tx, a sharp copy of t1's early edge: minimum
XW2n ty tx vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW2p ty tx vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pc = nor(a1, ty), the comparator's evaluate pulse; nfets minimum, series pfets 1.26 um (three
* times minimum) for a rising edge near 1 ns into pc's 30 fF
XC2na pc a1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2nb pc ty vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2pa n4m a1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XC2pb pc ty n4m vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* delay chain from pe: minimum first stage
XL0n t0 pe vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL0p t0 pe vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* delay, long stage: L 12 um into the next long gate, about 30 ns at tt; t1 ends pc's pulse
XL1n t1 t0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1p t1 t0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=12 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* p1a delay, second stage: L 6 um, so that p2h fits between pc's fall and p1a's rise (L 4 um left
* 4 to 8 ns from pc's fall to p1a, L 6 um leaves 7 to 15 ns: clkgen_t, five corners); with L1,
* p1a rises 39 ns or more after pc (limit 20), and 5.4 ns or more after p2h falls (limit 2)
XL2n t2 t1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2p t2 t1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=6 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* restores the slow edge: minimum
XL3n t3 t2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL3p t3 t2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* dl, low about 40 ns after pc rises: minimum
XL4n dl t3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL4p dl t3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* p1a NOR: q1 = nor(a1, dl), high in late phase 1; falls through a1 at the end of phase 1, before p1d; sized as N1
XN3na q1 a1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3nb q1 dl vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3pa n3m a1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3pb q1 dl n3m vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* r1 = not q1: minimum, drives p1a's driver and M2
XM1n r1 q1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1p r1 q1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* s1 = q1 for p1ab's driver: minimum
XM2n s1 r1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2p s1 r1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* p1a driver: 0.6/1.2 um, edges near 1 ns into 100 fF at tt
XM3n p1a r1 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3p p1a r1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* p1ab driver: as p1a's
XM4n p1ab s1 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM4p p1ab s1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* --- p2h: phase 2, held through the comparator's decision
* p2h = not (ty and pcl): high when ty is low (from some ns before p2 rises, when t1 has fallen
* through about 0.5 V, until pc's pulse ends) or while pc is still high. pcl is "pc has fallen":
* pc through a low-threshold inverter and a delay of two long-channel stages, so p2h can only
* fall after pc has fallen (by cause, not by matched delays): p2h leaves 90% 1.4 to 3.9 ns
* after pc reaches 10% (clkgen_t, five corners); p1a
* waits for XL2 (L 6 um), so p2h is low before p1a rises.
* pcx = not pc with a low threshold (nfet 1 um against a minimum pfet: trips near 0.5 V), so
* that it rises only once pc is well down; its gate adds about 2 fF to pc
XH1n pcx pc vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH1p pcx pc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* delay, first stage: L 2 um into the next L 2 um gate; with the second stage about 1.5 ns at tt
* (L 1 um gave 0.8 ns, too little for p2h to stay above 90% until pc is at 10%)
XH2n pd1 pcx vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH2p pd1 pcx vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* delay, second stage: L 2 um, restores the polarity: pcl, pc fallen and delayed
XH3n pcl pd1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH3p pcl pd1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hn = nand(ty, pcl), p2h's level; series nfets 0.84 um (twice minimum), parallel pfets 0.84 um
XH4na hn ty hnm vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH4nb hnm pcl vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH4pa hn ty vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH4pb hn pcl vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hb = not hn, for p2h's driver: minimum
XH5n hb hn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH5p hb hn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* p2h driver: 0.6/1.2 um as p1a's, edges near 1 ns into its 70 fF at tt (four switch clock inputs)
XH6n p2h hb vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XH6p p2h hb vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* p2hb driver: as p2h's; driven from hn, it rises one gate before p2h falls, so the switches'
* gate discharge (on ckb) leads
XH7n p2hb hn vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XH7p p2hb hn vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends clkgen
