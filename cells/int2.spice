* int2: the second integrator, both halves: int2sw, two ota2, six bootstrapped switches and two
* shared bootstrap drivers with their six pass devices. Instances only.
* The switches from vcm share one driver a phase: bootdrv Xdv2 (phase 2) drives the gate line
* gv2 of the four pass devices that reset x2 and the cm2 nodes, bootdrv Xdv1 (p1d) the line gv1
* of the two that put Cs2's bottom plates on vcm. Each pass device is the bootsw's switch
* (2 um / 0.15 um) and its driver's capacitor is sized for the line's load, so each sees at least
* the bootsw's gate drive (bootdrv_t against sw_ron). The pass devices keep the names of the
* switches they replace; benches reach the drivers' nodes (xdv2.bt, xdv2.bb, gv2 and so on).
* Ports as in the block interfaces: y1p y1n vcm y2p y2n vp2 vcn2 vcp2 p1 p1b p1d p1db p2 p2b
* p2d p2db vdd vss
* y2p - y2n += (1/5)(y1p - y1n) each cycle: samples y1 in phase 2, integrates in phase 1.

.subckt int2 y1p y1n vcm y2p y2n vp2 vcn2 vcp2 p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
* capacitors and plain switches of both halves
Xsw vcm vp2 a2p a2n x2p x2n gn2p gn2n gp2p gp2n out2p out2n y2p y2n cm2p cm2n
+ p1 p1b p2 p2b vdd vss int2sw
* the two OTA halves
Xotap gn2p gp2p out2p vcn2 vcp2 vdd vss ota2
Xotan gn2n gp2n out2n vcn2 vcp2 vdd vss ota2
* sampling y1 on Cs2's bottom plate while p2d (opens after p2). The bootsw's in side (the one
* its capacitor's bottom plate follows) is a2, its out side y1: at its turn-off the bootsw draws
* charge from its in side (Mib still conducts into the falling bottom plate), and when p2d falls
* y1 already floats on Ci1 (INT1's output switch opened with p2), so charge drawn from y1 would
* stay in Ci1 as a common-mode error of y1. Drawn from a2 it does no harm: Cs2's top plate
* already floats, and a2 is put on vcm in phase 1.
Xsyp a2p y1p p2d p2db vdd vss bootsw
Xsyn a2n y1n p2d p2db vdd vss bootsw
* Cs2's bottom plate to vcm while p1d: one driver (nc = 3 for two pass devices), two pass devices
Xdv1 vcm gv1 p1d p1db vdd vss bootdrv nc=3
Xsvp vcm a2p gv1 vss bootpass w=2
Xsvn vcm a2n gv1 vss bootpass w=2
* summing-node and CMFB-node resets to vcm while p2: one driver (nc = 4 for four pass devices)
Xdv2 vcm gv2 p2 p2b vdd vss bootdrv nc=4
Xxrp vcm x2p gv2 vss bootpass w=2
Xxrn vcm x2n gv2 vss bootpass w=2
* output: ota2 out to y2 while p1
Xop out2p y2p p1 p1b vdd vss bootsw
Xon out2n y2n p1 p1b vdd vss bootsw
* CMFB reset (phase 2, on Xdv2's line) and sense (phase 1)
Xcrp vcm cm2p gv2 vss bootpass w=2
Xcrn vcm cm2n gv2 vss bootpass w=2
Xcsp out2p cm2p p1 p1b vdd vss bootsw
Xcsn out2n cm2n p1 p1b vdd vss bootsw
.ends int2
