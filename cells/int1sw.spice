* int1sw: the first integrator's capacitors, plain switches and DAC gating, both halves.
* Ports (in order):
*   vinp vinn vrefp vrefn vcm vp1 d db       inputs, references, PMOS bias line, decision
*   ap an          Cs1 bottom plates (input and reference switches, bootsw, in int1)
*   xp xn          summing nodes (Cs1 and Ci1 top plates)
*   gnp gnn        ota1 NMOS gates;  gpp gpn  ota1 PMOS gates
*   outp outn      ota1 outputs;     y1p y1n  integrator outputs (Ci1 bottom plates)
*   cmp cmn        common-mode feedback nodes
*   ckdp ckdpb     p2d AND d and its complement: vrefp to ap, vrefn to an
*   ckdn ckdnb     p2d AND db and its complement: vrefp to an, vrefn to ap
*   p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
* vinp, vinn, vrefp, vcm, p1d, p1db, p2, p2b and p2db reach only the bootstrapped switches that
* int1 places beside this cell: no device here uses them (the drawing labels them on pads at its
* edges).
*
* Per half (n mirrors p, with the references swapped by ckdp/ckdn):
*   phase 1: a = vin (bootsw, p1d), x = vcm (bootsw, p1), gn = out (Maz), gp = vp1 (Mgp, Mgpp),
*            cm nodes = vcm (bootsw), y1 floats and holds.
*   phase 2: a = vrefp or vrefn by d (bootsw or Mrn, p2d gated), out = y1 (bootsw, p2),
*            cm nodes = out (bootsw): y1 += (Cs1/Ci1)(vin - vref), Cs1/Ci1 = 1/4.
* MIM values: C = 2 fF/um^2 * (W + 0.15)(L + 0.15); the 1.5 pF unit is 27.24 um square, Ci1 is
* four units so that Cs1/Ci1 keeps its ratio (edges included). Every capacitor here is 1.5 times
* its first size (Cs1 was 1 pF; Cm was then doubled again for y1's common mode, below), with
* ota1's main branch: the integrating phase's noise estimate
* (int1_noise) implied 88.4 dB of dynamic range at ff_hot with the first sizes, under the 89 dB
* that the design review asks for before drawing, and the sampled OTA noise goes as 1/C. Every
* bottom plate sits on the driven side (a, y1, x for the coupling caps, cm for the CMFB caps).
* Drawn (layout/int1sw.py): the estimated bottom-plate capacitors (5% of C to vss; the MIM model
* has none) and the wire-load estimates are gone from this schematic, as LVS refuses ideal
* capacitors; the bottom plates' and wires' capacitance comes from the extracted netlist, which
* every bench that lists int1sw's layout simulates.

.subckt int1sw vinp vinn vrefp vrefn vcm vp1 d db ap an xp xn gnp gnn gpp gpn outp outn
+ y1p y1n cmp cmn ckdp ckdpb ckdn ckdnb p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

*** capacitors, p half
* Cs1: 1.5 pF (kT/C 5.7e-11 V^2 in band at 125 C, under the architecture's Noise budget of
* 8.6e-11 for 1 pF, which leaves room for the OTA's share), bottom on ap
XCs1p xp ap sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
* Ci1: 6 pF = four 1.5 pF units (c1 = 1/4), bottom on y1p
XCi1p1 xp y1p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
XCi1p2 xp y1p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
XCi1p3 xp y1p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
XCi1p4 xp y1p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
* Ccn, Ccp: 0.75 pF each (half of Cs1: several times ota1's gate capacitance, so x reaches the
* gates with little loss), carry both inverter gates with x; bottom on x (the driving side)
XCcnp gnp xp sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 MF=1
XCcpp gpp xp sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 MF=1
* CMFB: 0.75 pF from cmp to each x, 0.75 pF from cmn to each x (the Cc unit); bottom on the cm
* node. Each cycle y1's common-mode error keeps Ci1/(Ci1 + 2 Cm) = 80% of itself, and it settles
* at Q/(2 Cm), Q the common-mode charge that y1 gains or loses in a cycle; most of Q is taken
* from y1 while it floats in phase 1, by the switches that open on it then (INT2's sampling
* switch at p2d's fall, the adder's Ca1 switch at p2h's fall). With 0.375 pF and those switches'
* bootstrap side on y1, 98 mV at ff_cold (conv, extracted int1); with 0.75 pF and that side
* moved off y1, 34.8 mV at ff_cold and 32.2 mV at ss_cold (conv, loop, with bootsw's 140 fF
* capacitor; 25.3 and 14.7 mV with its earlier 71 fF). A larger Cm costs noise: 2 Cm adds to
* the summing node's gain (int1_noise at ff_hot, 0.375 to 0.75 pF: 0.85 dB of implied DR lost on
* the schematic; none with int1 extracted, 87.8 to 87.9 dB, as the noise at x fell as much).
XCmpp xp cmp sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 MF=1
XCmpn xn cmp sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 MF=1

*** capacitors, n half
XCs1n xn an sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
XCi1n1 xn y1n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
XCi1n2 xn y1n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
XCi1n3 xn y1n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
XCi1n4 xn y1n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
XCcnn gnn xn sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 MF=1
XCcpn gpn xn sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 MF=1
XCmnp xp cmn sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 MF=1
XCmnn xn cmn sky130_fd_pr__cap_mim_m3_1 W=19.21 L=19.21 MF=1

*** reference low: vrefn (0.41 to 0.59 V) to a, plain nfet, Vgs >= 1.2 V
* 2 um / 0.15 um: about 1 kOhm at ss_cold, small against the OTA's settling in phase 2
Xrnp ap ckdn vrefn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrnn an ckdp vrefn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** auto-zero: gn to out in phase 1, nfet. gn sits at M1's auto-zero Vgs: 0.49 V (ff_hot) to
* 0.75 V (ss_cold) with the bias cell (a run here), where a pfet with its gate at 0 V is off.
* 2 um / 0.15 um: about 30 kOhm at ss_cold, 0.75 V (Vgs only 0.87 V at -40 C), 1.5 kOhm at tt;
* its channel and overlap charge (a few fC) land nearly equal on both halves' 0.75 pF couplings
Xazp gnp p1 outp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xazn gnn p1 outn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** PMOS bias: gp to vp1 in phase 1, a gate pair. vp1 = VDD - Vsg of the main PMOS: 0.51 V
* (ss_cold) to 1.17 V (ff_hot) with the bias cell (a run here). A lone pfet with its gate at 0 V
* does not conduct at the low end, a lone nfet not at the high end: the pair covers both.
* 2 um / 0.15 um each: a few kOhm at every corner's own vp1; the pfet's charge partly cancels
* the nfet's on Ccp
Xgpnp gpp p1 vp1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgppp gpp p1b vp1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgpnn gpn p1 vp1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgppn gpn p1b vp1 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

*** DAC gating: ckdpb = NAND(p2d, d), ckdp = NOT ckdpb; ckdnb = NAND(p2d, db), ckdn = NOT ckdnb
* d and db change only while p2d is low (the comparator decides after p2d falls), so the gated
* clocks carry no glitch. Loads: one bootsw's ck/ckb (about 5 fF) and one 2 um nfet gate.
* NAND: series nfets 1 um (twice the inverter's, for the stack), parallel pfets 1 um
Xndp1 ckdpb p2d ndp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xndp2 ndp d vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdp1 ckdpb p2d vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdp2 ckdpb d vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter: nfet 0.5 um, pfet 1 um (about equal edges), edges of a few ns into 10 fF
Xidpn ckdp ckdpb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xidpp ckdp ckdpb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the same for p2d AND db
Xndn1 ckdnb p2d ndn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xndn2 ndn db vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdn1 ckdnb p2d vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdn2 ckdnb db vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xidnn ckdn ckdnb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xidnp ckdn ckdnb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends int1sw
