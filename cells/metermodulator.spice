* metermodulator: second-order, single-bit, discrete-time delta-sigma modulator (the top).
* Instances only. Loop: y1 += c1 (u - v), y2 += c2 y1, v = sign(a1 y1 + a2 y2), with c1 = 1/4,
* c2 = 1/5, Ca2 = 2.5 Ca1, so that the noise transfer function is (1 - z^-1)^2 (the architecture,
* Loop). bs is the comparator's latched decision D, valid at clk's falling edge; bs = 1 counts +1.
* The adder and its ten bootstrapped switches are one parent cell (addnet), which holds y2's
* crossing (design review, finding R1) and keeps the adder's plates driven while the comparator
* decides (finding R12).
.subckt metermodulator vinp vinn vrefp vrefn vcm ibias clk bs vdd vss
* 1 uA in, every bias line of both OTAs out
Xbias  ibias vp1 vp2 vbn vbp vcn vcp vrn vrp vcn2 vcp2 vdd vss bias
* the phases from the 1 MHz clock
Xclk   clk p1 p1b p1d p1db p1a p1ab p2 p2b p2d p2db p2h p2hb pc vdd vss clkgen
* first integrator: d is bs, the latched decision; each ota1 output (otap, otan) joined here to
* the switches it drives (outp, outn)
Xint1  vinp vinn vrefp vrefn vcm bs db y1p y1n outp outn outp outn vp1 vbn vbp vcn vcp vrn vrp
+      p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int1
* second integrator
Xint2  y1p y1n vcm y2p y2n vp2 vcn2 vcp2 p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int2
* the adder with its switches: reset and y2 (crossed) in late phase 1, y1 and vcm from phase 2
* until the comparator has decided
Xadd   y1p y1n y2p y2n vcm sp sn p1a p1ab p2h p2hb vdd vss addnet
Xcomp  sp sn pc bs db vdd vss comp
.ends metermodulator
