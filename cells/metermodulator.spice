* metermodulator: second-order, single-bit, discrete-time delta-sigma modulator (the top).
* Instances only. Loop: y1 += c1 (u - v), y2 += c2 y1, v = sign(a1 y1 + a2 y2), with c1 = 1/4,
* c2 = 1/5, Ca2 = 2.5 Ca1, so that the noise transfer function is (1 - z^-1)^2 (the architecture,
* Loop). bs is the comparator's latched decision D, valid at clk's falling edge; bs = 1 counts +1.
* The adder's switches sit on mid-rail nodes, so each is a bootstrapped switch; y2 enters the adder
* crossed (the p side's Ca2 tracks y2n), since INT2 is non-inverting and the adder subtracts the
* plate that it resets (design review, finding R1).
.subckt metermodulator vinp vinn vrefp vrefn vcm ibias clk bs vdd vss
* 1 uA in, every bias line of both OTAs out
Xbias  ibias vp1 vp2 vbn vbp vcn vcp vrn vrp vcn2 vcp2 vdd vss bias
* the phases from the 1 MHz clock
Xclk   clk p1 p1b p1d p1db p1a p1ab p2 p2b p2d p2db pc vdd vss clkgen
* first integrator: d is bs, the latched decision; each ota1 output (otap, otan) joined here to
* the switches it drives (outp, outn)
Xint1  vinp vinn vrefp vrefn vcm bs db y1p y1n outp outn outp outn vp1 vbn vbp vcn vcp vrn vrp
+      p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int1
* second integrator
Xint2  y1p y1n vcm y2p y2n vp2 vcn2 vcp2 p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int2
* the adder's capacitors; its switches follow
Xadd   y1p y1n y2p y2n vcm sp sn l1p l1n l2p l2n vdd vss adder
* adder switches: s reset and Ca1 plate to vcm, Ca2 plate to y2 crossed, in late phase 1 (p1a);
* Ca1 plate to y1 and Ca2 plate to vcm in phase 2
Xsrp   vcm  sp   p1a p1ab vdd vss bootsw
Xsrn   vcm  sn   p1a p1ab vdd vss bootsw
Xl1cp  vcm  l1p  p1a p1ab vdd vss bootsw
Xl1cn  vcm  l1n  p1a p1ab vdd vss bootsw
Xl2yp  y2n  l2p  p1a p1ab vdd vss bootsw
Xl2yn  y2p  l2n  p1a p1ab vdd vss bootsw
Xl1yp  y1p  l1p  p2  p2b  vdd vss bootsw
Xl1yn  y1n  l1n  p2  p2b  vdd vss bootsw
Xl2cp  vcm  l2p  p2  p2b  vdd vss bootsw
Xl2cn  vcm  l2n  p2  p2b  vdd vss bootsw
Xcomp  sp sn pc bs db vdd vss comp
.ends metermodulator
