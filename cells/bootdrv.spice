* bootdrv: a bootstrap driver shared by the bootstrapped switches that have one input and one
* phase (the switches on vcm of one phase line). The driver of bootsw without its switch: its
* boosted gate line g drives the gates of bootpass devices, each an NMOS switch from in to its
* own node, so every one of them sees Vgs = v(g) - v(in) while on.
* Ports: in g ck ckb vdd vss
*   in   the common input (low impedance); the capacitor's bottom plate bb follows it while on
*   g    the boosted gate line: v(in) + Vb while ck is high, vss while low
*   ck   high = on; ckb its complement
* Parameter nc: the bootstrap capacitor in units of 71 fF (the first bootsw's), chosen by the
* parent for its gate load (the driver's own, about 8 fF, plus about 5.5 fF for each 2 um
* bootpass gate and its wire), so that Vb stays at the single switch's level or above: nc = 4
* for four pass devices and nc = 3 for two give g - in at least 1.433 V at ss_cold and 1.607 V
* at ff_hot (bootdrv_t, with the dummy Mdn), against the bootsw's 1.408 V and 1.504 V (sw_ron,
* extracted, its 140 fF capacitor).
* Operation and device stress as in bootsw (design review, finding R15): ck low: Mcb holds bb on
* vss and Mct holds bt on vdd, Mpn holds n on vdd, Mgx holds g on bb. ck rises: Mck pulls n to
* bb, Mgt connects bt to g, Mib connects bb to in. ck falls: Mcb pulls bb down against the
* narrower Mib, Cb carries bt and g down, Mpn lifts n and Mgx ties g to bb. Every device spans at
* most the capacitor's voltage or the supply in steady state. On the rising edge, while Mgt
* shares Cb's charge with the gate line and before Mib has tied bb to in, bb (and n with it,
* through Mck) dips below vss: at ss_cold by about 0.27 V, so that Mpn sees 1.89 V (bootdrv_t;
* the bootsw's own dip gives 1.73 V in sw_ron), below the 1.98 V bound; 1.859 V with the dummy
* Mdn. At ff_hot the dip is a few mV, as in bootsw, and with the clock edges' feedthrough onto n
* it took n - bb to 1.9846 V; the dummy Mdn takes n's part away (n - bb 1.9812 V, bootdrv_t,
* ff_hot), and the driver's devices then see at most 1.9830 V, Mcb's gate on the bench's ckb
* line, which its kit inverter drives 3 mV over VDD.
* Internal nodes bt, bb and n keep these names: benches reach them.

.subckt bootdrv in g ck ckb vdd vss nc=2
* bootstrap capacitor: nc units of 71 fF as one square of nc times the unit's area (side
* 5.95 sqrt(nc) - 0.15 um; the kit's MIM subcircuit has no multiplier: an MF on its instance
* changes nothing, so the area is drawn in W and L)
XCb bt bb sky130_fd_pr__cap_mim_m3_1 W={5.95*sqrt(nc)-0.15} L={5.95*sqrt(nc)-0.15}
* bottom-plate parasitic of Cb: 5% (an estimate: the MIM model has none)
Cbbp bb vss {3.5e-15*nc}
* bottom plate to vss while off, and the pull-down that starts the turn-off: 6 um, three times
* Mib's width (the bootsw's ratio), so that it wins the short fight at the falling edge
Xcb bb ckb vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* top plate to vdd while off (gate g = vss then); body on bt. 1 um / 0.3 um: while on it sits off
* at Vgs = 0 with bt a capacitor's voltage above vdd, and its leakage drains Cb: 1 um / 0.15 um
* leaked about 23 nA at ff_hot (bt - bb 1.75 V behind int2_loop's 10 MOhm keeper, against the
* bootsw's 1.92 V); 0.3 um long leaves 1.98 V. 1 um recharges 0.28 pF within about 20 ns at
* ss_cold (0.5 um left bt and n still settling 50 ns after the edge)
Xct bt g vdd bt sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bottom plate to in while on: 2 um ties bb to in early on the rising edge (1 um let bb dip to
* -0.33 V at ss_cold, 2 um to -0.25 V) and brings it onto in within about 2 ns with up to four
* capacitor units; a third of Mcb, so that Mcb wins at the falling edge
Xib bb g in vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* top plate to the gate line while on (gate n = bb): 2 um raises a gate line of up to 30 fF in
* about 1 ns; body on bt
Xgt g n bt bt sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate line into bb while off (gate n = vdd): 3 um, twice the bootsw's, for up to four switch gates
Xgx g n bb vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* n to bb when ck rises; minimum size, as in bootsw (n carries two gates only)
Xck n ck bb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* n on bb while g is high; narrow and 0.5 um long, so that Mpn wins at the falling edge
Xnt n g bb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* n to vdd while ck is low: 1 um against Mnt, as in bootsw
Xpn n ck vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy on n (source and drain on n, gate ckb, body vdd), as in bootsw: its channel forms as ckb
* falls and takes from n the channel charge that Mpn gives it as ck rises; 1 um, Mpn's width
Xdn n ckb n vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire load estimate on the gate line within the driver: 1 fF (each bootpass adds its own)
Cgw g vss 1f
.ends bootdrv
