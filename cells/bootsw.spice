* bootsw: bootstrapped NMOS switch between in and out.
* Ports: in out ck ckb vdd vss
*   in   low-impedance side; the bootstrap capacitor's bottom plate bb follows it while on
*   out  the switched node
*   ck   high = on (gate g held at v(in) + Vb, Vb = 1.43 V at ss_cold, 1.40 V and more at ff_hot
*        in sw_ron), low = off (g at vss); ckb its complement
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
* after. sw_ron prints every device's largest |Vds|, |Vgs| and |Vgd|, steady and on edges.
* The nwell of Mct and Mgt sits on bt, the highest node.
* Drawn by layout/draw.py: the benches simulate the extracted cell, whose wiring and Cb's
* bottom plate to the substrate come from the extraction (the estimates of the wire on g, 1 fF,
* and of Cb's bottom-plate parasitic, 3.5 fF, were dropped when the cell was drawn).
* Internal nodes bt (Cb top), bb (Cb bottom), g (switch gate) and n keep these names: benches
* reach them.

.subckt bootsw in out ck ckb vdd vss
* switch: W 2 um gives Ron at most 0.61 kOhm at ss_cold over 0.3 V to VDD - 0.3 V (sw_ron),
* a few ns with INT1's 1 pF and 4 pF; minimum L for the lowest Ron per gate charge
Xsw out g in vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bootstrap capacitor 71 fF (5.8 um square): several times the load on g (Msw, Mib and Mct
* gates, Mgt and Mgx drains, the nwell, the wire): g - in is 0.88 VDD at ss_cold; at ff_hot Cb
* spills charge into vdd through Mct while g rises and leaks while on, so g - in is 0.75 VDD at
* the start of the phase and 0.71 VDD (1.40 V) at its end (sw_ron; the earlier 62 fF cell read
* 1.38 V at ss_cold and 1.39 V at ff_hot on the same bench)
XCb bt bb sky130_fd_pr__cap_mim_m3_1 W=5.8 L=5.8 MF=1
* bottom plate to vss while off, and the pull-down that starts the turn-off: 2 um so that it
* overpowers Mib (0.42 um, gate still boosted) within a fraction of a ns and carries Cb and g down
Xcb bb ckb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* top plate to vdd while off (gate g = vss then); body on bt, the highest node; 0.5 um
* recharges the top plate within tens of ns
Xct bt g vdd bt sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bottom plate to in while on (Vgs = boosted VDD): minimum width, so that Mcb wins the short
* fight at the falling edge and draws little from in; it carries only the charge of Cb's bottom
* plate (bb settles on in within about 1.5 ns at ss_cold)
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
.ends bootsw
