* The Cb probe: bench-only switches that measure, in a short transient, the voltage that each kind
* of bootstrap capacitor keeps while its switch is on in the loop (design review, finding R21).
* The held-phase benches (int1_phase2.inc and those built on it, az_loop) hold each closed
* switch's Cb through a bench-only keeper, since no transient charges it in an operating point;
* the keepers hold the voltages measured here at the run's corner, not VDD.
* - Its own nodes (t...), joined to the rest of the deck only by the ideal vdd source: clkgen from
*   a 1 MHz clock with 2 ns edges, high (phase 1) at the start, so that every probe switch is
*   open in the operating point, with the loads that clkgen assumes on its phase lines (150 fF
*   on p2, p2b, p2d, p2db; 70 fF on p2h, p2hb).
* - Clocked as in the loop: a bootsw on p2d from vrefp (through 100 Ohm) onto Cs1's 1.5 pF
*   (xtref: int1's Xrpp, clocked by p2d and d); a bootsw on p2 from vcm onto 6 pF (xtsw: every
*   other bootsw, whose in side sits at or near vcm); a bootdrv with nc = 4 on p2 with four
*   bootpass onto 1 pF each (xtd4: int2's Xdv2) and one with nc = 3 on p2h with two (xtd3: the
*   adder's Xdvh).
* - Parameters vkeep_ref, vkeep_sw, vkeep_dv4 and vkeep_dv3, the keepers' voltages, VDD until
*   the deck's control section reads benches/cb_hold.inc, which runs the transient, reads bt - bb
*   of each kind 50 ns before the end of the third phase 2 (2.95 us, the switch on), prints them
*   and sets the parameters to them (alterparam and reset) before the deck's operating point.
.param vkeep_ref={vdd} vkeep_sw={vdd} vkeep_dv4={vdd} vkeep_dv3={vdd}
Vtck  tck   0 PULSE({vdd} 0 0.5u 2n 2n 498n 1u)
Vtcm  tcm_s 0 {vdd/2}
Rtcm  tcm_s tcm 100
Vtrp  trp_s 0 {vdd/2+0.4}
Rtrp  trp_s trp 100
Xtck  tck tp1 tp1b tp1d tp1db tp1a tp1ab tp2 tp2b tp2d tp2db tp2h tp2hb tpc vdd 0 clkgen
Ctl1  tp2   0 150f
Ctl2  tp2b  0 150f
Ctl3  tp2d  0 150f
Ctl4  tp2db 0 150f
Ctl5  tp2h  0 70f
Ctl6  tp2hb 0 70f
Xtref trp tro tp2d tp2db vdd 0 bootsw
Ctro  tro 0 1.5p
Xtsw  tcm tso tp2 tp2b vdd 0 bootsw
Ctso  tso 0 6p
Xtd4  tcm tg4 tp2 tp2b vdd 0 bootdrv nc=4
Xtp4a tcm to4a tg4 0 bootpass w=2
Xtp4b tcm to4b tg4 0 bootpass w=2
Xtp4c tcm to4c tg4 0 bootpass w=2
Xtp4d tcm to4d tg4 0 bootpass w=2
Ct4a  to4a 0 1p
Ct4b  to4b 0 1p
Ct4c  to4c 0 1p
Ct4d  to4d 0 1p
Xtd3  tcm tg3 tp2h tp2hb vdd 0 bootdrv nc=3
Xtp3a tcm to3a tg3 0 bootpass w=2
Xtp3b tcm to3b tg3 0 bootpass w=2
Ct3a  to3a 0 1p
Ct3b  to3b 0 1p
