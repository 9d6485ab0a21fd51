* bootsw: bootstrapped NMOS switch between in and out.
* Ports: in out ck ckb vdd vss
*   in   low-impedance side; the bootstrap capacitor's bottom plate bb follows it while on
*   out  the switched node
*   ck   high = on (gate g held at v(in) + Vb; Vb at least 1.41 V at ss_cold and 1.43 V at
*        ss_hot, extracted, sw_ron and bootsw_ron), low = off (g at vss); ckb its complement
*
* Operation. ck low: Mcb holds bb at vss and Mct (gate g = vss) holds bt at vdd, so Cb holds
* VDD; Mpn holds n at vdd, which keeps Mgt off and Mgx on, so g sits on bb = vss: the switch is
* off. ck rises: Mck pulls n down to bb (vss at that instant), Mgt connects bt to g, g rises, Mib
* connects bb to in, so g = bt = v(in) + VDD Cb/(Cb + Cg) and Msw conducts with a constant Vgs;
* Mnt keeps n on bb (= v(in)), so Mgx (gate n) stays off with Vgs = 0.
* ck falls: Mcb pulls bb down (it overpowers the narrow Mib) and Cb carries bt and g down with
* it; Mpn lifts n, and once n stands a threshold above bb, Mgx ties g to bb; Msw and Mib open,
* bb reaches vss and g follows it through Mgx.
* Stress (design review, finding R15). The gate's discharge runs from g into bb, the capacitor's
* own bottom plate, never from g to vss through a device with its gate on vdd: such a device
* starts to conduct only when its source falls a threshold below VDD, so with g at v(in) + VDD it
* sees v(in) + Vt across it (2.0 to 2.1 V on edges at ss_cold and ff_hot in sw_ron runs of the
* earlier cell, whose node between the two discharge devices floated and was flung to 3 V by the
* solver at default tolerance). Here every device's terminals span at most the capacitor's
* voltage or the supply: g - bb <= bt - bb = v(Cb) <= VDD while Mgt conducts, and Mgx clamps it
* after. On the rising edge bb dips below vss while Cb shares its charge with g, before Mib ties
* bb to in, and Mct still holds bt at vdd for that moment: g - bb reads 1.73 V at ss_cold (sw_ron,
* extracted), under the 1.98 V bound. sw_ron prints every device's largest |Vds|, |Vgs| and |Vgd|,
* steady and on edges.
* Clock feedthrough. In the off state n - bb is exactly VDD (Mgx, Mnt, Mck), so any charge that
* the rising edge puts on n (Mpn's channel, as ck rises) or takes from bb (Mcb's channel, as ckb
* falls) shows over VDD: 1.9871 V at ff_hot before the dummy Mdn, 1.9815 V with it (sw_ron,
* extracted); g follows bb's dip, so Mct's |Vgs| reads 1.9828 V, and Mcb's gate sees the bench's
* ckb line, which its kit inverter drives to 1.9833 V.
* The nwell of Mpn and Mdn sits on vdd.
* The nwell of Mct and Mgt sits on bt, the highest node.
* Drawn by layout/draw.py: the benches simulate the extracted cell, whose wiring and Cb's
* bottom plate to the substrate come from the extraction (the estimates of the wire on g, 1 fF,
* and of Cb's bottom-plate parasitic, 3.5 fF, were dropped when the cell was drawn).
* Internal nodes bt (Cb top), bb (Cb bottom), g (switch gate) and n keep these names: benches
* reach them.

.subckt bootsw in out ck ckb vdd vss
* switch: W 2 um gives Ron at most 0.62 kOhm at ss_cold over 0.3 V to VDD - 0.3 V (sw_ron,
* extracted; 0.95 kOhm at ss_hot, bootsw_ron),
* a few ns with INT1's 1 pF and 4 pF; minimum L for the lowest Ron per gate charge
Xsw out g in vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bootstrap capacitor about 140 fF (6.4 um x 10.4 um, the height of the cell's drawing): the
* drawn load on g and bt (Msw, Mib and Mct gates, Mgt and Mgx drains, bt's n-well, the wire),
* about 18 fF in all, took a fifth of the boost from the earlier 71 fF (5.8 um square: g - in
* 1.30 V and Ron 1.187 kOhm at ss_hot, bootsw_ron, extracted); at about 140 fF g - in is 1.43 V
* and Ron 0.947 kOhm there, the worst corner (bootsw_ron, extracted)
XCb bt bb sky130_fd_pr__cap_mim_m3_1 W=6.4 L=10.4 MF=1
* bottom plate to vss while off, and the pull-down that starts the turn-off: 2 um so that it
* overpowers Mib (0.42 um, gate still boosted) within a fraction of a ns and carries Cb and g down
Xcb bb ckb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* top plate to vdd while off (gate g = vss then); body on bt, the highest node; 0.5 um
* recharges the top plate within tens of ns
Xct bt g vdd bt sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bottom plate to in while on (Vgs = boosted VDD): minimum width, so that Mcb wins the short
* fight at the falling edge and draws little from in; it carries only the charge of Cb's bottom
* plate (bb settles on in within 10 mV about 2.2 to 2.9 ns after ck crosses VDD/2 at ss_cold,
* sw_ron, extracted, with the 140 fF Cb)
Xib bb g in vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* top plate to gate while on (gate n = bb); 1 um lets g rise in about 1 ns; body on bt
Xgt g n bt bt sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate discharge into bb while off (gate n = vdd then): 1.5 um takes g to bb within the edge
* once n has risen; while on its Vgs is 0 (n = bb) and its Vds the capacitor's voltage
Xgx g n bb vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* n to bb when ck rises (start-up of the boost); minimum size, it sees Vgs = VDD only at the
* start, where bb = 0
Xck n ck bb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* n on bb while g is high (tracking, Vgs = boosted); narrow and 0.5 um long, so that Mpn wins the
* short fight at the falling edge; it only follows bb
Xnt n g bb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* n to vdd while ck is low: 1 um against Mnt's 0.42/0.5 um, so n rises quickly at the falling
* edge (0.7 um made the turn-off at ss_cold twice as slow in a sw_ron-type run)
Xpn n ck vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy on n (its source and drain both on n, gate ckb, body vdd): when ck rises, Mpn's channel
* charge leaves partly into n and lifted n a few mV above vdd while Mpn still held it (n - bb
* 1.9871 V at ff_hot, sw_ron, extracted); ckb falls with ck rising, and this device's channel
* forms then and takes that charge from n. 1 um, Mpn's width: the dummy takes all its channel
* charge from n, Mpn gives n about half of its own, and the rest covers ck's coupling onto n
* through Mck and the wire (2 um took n - bb only 0.8 mV lower in a trial on the extracted cell)
Xdn n ckb n vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bootsw
