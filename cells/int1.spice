* int1: the first integrator, both halves: int1sw (capacitors, plain switches, DAC gating),
* two ota1 and twelve bootstrapped switches. Instances only.
* Ports as in the block interfaces: vinp vinn vrefp vrefn vcm d db y1p y1n otap otan outp outn
* vp1 vbn vbp vcn vcp vrn vrp p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
* otap, otan are the ota1 outputs and outp, outn the nets of the switches they drive (the output
* switch, the CMFB sense switch and the auto-zero switch): two pins a side that the level above
* joins (otap to outp, otan to outn), so that a loop bench can break each OTA's loop between them
* with a probe even when int1 is one extracted netlist (design review, finding R17).
* y1p - y1n += (1/4) ((vinp - vinn) - (+/-0.8 V by d)) each cycle, valid at the end of phase 2.

.subckt int1 vinp vinn vrefp vrefn vcm d db y1p y1n otap otan outp outn vp1 vbn vbp vcn vcp vrn vrp
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
* capacitors, plain switches and DAC gating of both halves
Xsw vinp vinn vrefp vrefn vcm vp1 d db ap an xp xn gnp gnn gpp gpn outp outn y1p y1n cmp cmn
+ ckdp ckdpb ckdn ckdnb p1 p1b p1d p1db p2 p2b p2d p2db vdd vss int1sw
* the two OTA halves
Xotap gnp gpp otap vbn vbp vcn vcp vrn vrp vdd vss ota1
Xotan gnn gpn otan vbn vbp vcn vcp vrn vrp vdd vss ota1
* sampling: vin to Cs1's bottom plate while p1d (opens after p1: bottom-plate sampling)
Xsip vinp ap p1d p1db vdd vss bootsw
Xsin vinn an p1d p1db vdd vss bootsw
* reference high: vrefp (up to 1.39 V) to a while p2d and d (p side) or p2d and db (n side)
Xrpp vrefp ap ckdp ckdpb vdd vss bootsw
Xrpn vrefp an ckdn ckdnb vdd vss bootsw
* summing-node reset to vcm while p1
Xxrp vcm xp p1 p1b vdd vss bootsw
Xxrn vcm xn p1 p1b vdd vss bootsw
* output: ota1 out to y1 while p2
Xop outp y1p p2 p2b vdd vss bootsw
Xon outn y1n p2 p2b vdd vss bootsw
* CMFB reset (phase 1) and sense (phase 2)
Xcrp vcm cmp p1 p1b vdd vss bootsw
Xcrn vcm cmn p1 p1b vdd vss bootsw
Xcsp outp cmp p2 p2b vdd vss bootsw
Xcsn outn cmn p2 p2b vdd vss bootsw
.ends int1
