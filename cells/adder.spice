* adder: the passive charge-sharing adder's capacitors, both sides. Capacitors only: its parent,
* addnet (cells/addnet.spice), places its ten bootstrapped switches.
* Ports: y1p y1n y2p y2n vcm sp sn l1p l1n l2p l2n vdd vss
*   y1p y1n y2p y2n vcm  the lines that the adder's switches take; here their wire loads only
*   sp sn    summing nodes, the comparator inputs (inp = sp, inn = sn)
*   l1p l1n  Ca1 bottom plates (y1 path);  l2p l2n  Ca2 bottom plates (y2 path)
* Bootstrapped switches that addnet places (bootsw in out ck ckb):
*   vcm  sp   p1a p1ab      s reset
*   vcm  sn   p1a p1ab
*   vcm  l1p  p1a p1ab      Ca1 plate to vcm
*   vcm  l1n  p1a p1ab
*   y2n  l2p  p1a p1ab      Ca2 tracks y2, CROSSED: the p side takes y2n
*   y2p  l2n  p1a p1ab
*   y1p  l1p  p2h p2hb      Ca1 tracks y1, same side
*   y1n  l1n  p2h p2hb
*   vcm  l2p  p2h p2hb      Ca2 plate to vcm
*   vcm  l2n  p2h p2hb
* p2h is phase 2 held until the comparator has decided (it falls after pc, before p1a), so the
* plates stay driven while the comparator decides and s keeps its 0.35 pF (design review,
* finding R12). At the decision: sp - sn = (Ca1 (y1p - y1n) + Ca2 (y2p - y2n)) / (Ca1 + Ca2 +
* Cpar), with y1 held from the end of phase 2 and y2 from the end of phase 1 before it.
* Ca2/Ca1 = 2.5 (a2 c2 / a1 = 1/2 with c2 = 1/5). MIM: C = 2 fF/um^2 (W + 0.15)(L + 0.15).

.subckt adder y1p y1n y2p y2n vcm sp sn l1p l1n l2p l2n vdd vss
* Ca1: 0.1 pF (6.92 um square), bottom on l1
XCa1p sp l1p sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XCa1n sn l1n sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
* Ca2: 0.25 pF (11.03 um square), bottom on l2
XCa2p sp l2p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XCa2n sn l2n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
* bottom-plate parasitics, 5% (an estimate: the MIM model has none)
Ca1pb l1p vss 5f
Ca1nb l1n vss 5f
Ca2pb l2p vss 12.5f
Ca2nb l2n vss 12.5f
* wire-load estimates: s runs to the comparator, 3 fF; l1 and l2 to their switches, 2 fF
Cwsp sp vss 3f
Cwsn sn vss 3f
Cwl1p l1p vss 2f
Cwl1n l1n vss 2f
Cwl2p l2p vss 2f
Cwl2n l2n vss 2f
* the y1, y2 and vcm lines along the adder's switches: 3 fF each
Cwy1p y1p vss 3f
Cwy1n y1n vss 3f
Cwy2p y2p vss 3f
Cwy2n y2n vss 3f
Cwvcm vcm vss 3f
* vdd is not used by the capacitors: it is a port only so that the cell keeps the common
* supply pair of every block
.ends adder
