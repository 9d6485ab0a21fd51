int2 block run: the second integrator's step and leak per cycle (model/blocks.py; R19)
* int2 as in the loop, with the bias cell and clkgen, the adder with its switches and the
* comparator as its load. y1 comes from bench sources (vcm +/- y1/2 through 500 Ohm each side).
* - The supply ramps from 0 V in 1 us and every source with it; the run starts from 0 V (uic).
* - The clock: clk high (phase 1) from 1 us + n us for 500 ns, 2 ns edges: cycle n spans
*   1 + n to 2 + n us. INT2 samples y1 in phase 2 and integrates it in the next phase 1.
* - The y1 level v[m] that cycle m's phase 2 samples is set at 1.25 + m us (in its phase 1),
*   10 ns ramps (PWL below).
* - y2d = y2p - y2n is read at 1.49 + n us (the end of cycle n's phase 1, its output switch still
*   on): printed as y2_n; model/blocks.py fits the steps to y1 and the held level.
* Solver (this deck at tt): reltol 1e-4 with steps of at most 5 ns read the held y2's
* loss as 0.03928 a cycle (fit residual 59 uV), reltol 1e-5 with steps of at most 1 ns as 0.03944
* (10 uV): reltol 1e-4, steps of at most 5 ns.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/int2.spice
.include @ROOT@/cells/addnet.spice
.param tramp = 1u
Vdd   vdd   0 PWL(0 0 {tramp} {vdd})
Vcm   vcm_s 0 PWL(0 0 {tramp} {vdd/2})
Rcm   vcm_s vcm 100
Vyp   yp_s  0 PWL(@VYP@)
Ryp   yp_s  y1p 500
Vyn   yn_s  0 PWL(@VYN@)
Ryn   yn_s  y1n 500
Ib    vdd ibias 1u
Rb    vdd ibias 100Meg
Vck   clk 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
Xbias ibias vp1 vp2 vbn vbp vcn vcp vrn vrp vcn2 vcp2 vdd 0 bias
Xck   clk p1 p1b p1d p1db p1a p1ab p2 p2b p2d p2db p2h p2hb pc vdd 0 clkgen
Xint2 y1p y1n vcm y2p y2n vp2 vcn2 vcp2 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2
Xadd  y1p y1n y2p y2n vcm sp sn p1a p1ab p2h p2hb vdd 0 addnet
Xcomp sp sn pc dq dqb vdd 0 comp
.save v(y2p) v(y2n)
.options reltol=1e-4
.tran 1n @TSTOP@ 0 5n uic
.control
set num_threads=1
run
let y2d = v(y2p) - v(y2n)
@MEAS@
.endc
.end
