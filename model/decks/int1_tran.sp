int1 block run: the first integrator's step and leak per cycle, no DAC (model/blocks.py)
* int1 as in the loop (its ota1 outputs joined to its switches), with the bias cell and clkgen,
* and the second integrator, the adder with its switches and the comparator as its load (as
* benches/int1_step.sp and benches/int1_phase2.inc place them). No DAC: vrefp = vrefn = vcm, so
* each phase 2 moves y1 by c1 times the input sampled in the phase 1 before it. vrefn reaches a
* plate through a plain nfet (int1sw's Xrnp, Xrnn), which at vcm has only VDD - vcm of gate drive:
* at ss_cold, with d held at 1, the steps that pulled an down to it reached 70% of c1 u (the
* steps up 97%), where the loop, with vrefn at vcm - 0.4 V, gives it 1.2 V. So d follows the
* step's sign (1 for a step up, 0 for a step down), and the nfet only ever raises its plate to
* vcm, the way it conducts best.
* - The supply ramps from 0 V in 1 us and every source with it; the run starts from 0 V (uic),
*   since a failed operating point would leave the latches metastable.
* - The clock: clk high (phase 1) from 1 us + n us for 500 ns, 2 ns edges, so cycle n spans
*   1 + n to 2 + n us (n = 0, 1, ...) and its phase 2 ends as clk rises at 2 + n us.
* - The input u[n] (vinp - vinn, each side vcm +/- u/2 through 500 Ohm) changes at 0.75 + n us,
*   in the phase 2 before cycle n's phase 1 samples it, with 10 ns ramps (PWL below).
* - y1d = y1p - y1n is read at 1.99 + n us (the end of cycle n's phase 2, its output switch
*   still on): printed as y1_n; model/blocks.py fits the steps to the input and the held level.
* - The comparator sits in reset (pc tied low) as the load of the adder's s: evaluating on
*   clkgen's pc instead moved the held y1's fitted loss by 0.06% and the step by 2e-5 of itself
*   (this deck at tt, extracted int1, reltol 1e-5), and its decisions cost solver steps.
* Solver (this deck at tt, extracted int1): reltol 1e-4 read the held y1's loss as 0.00236 a
* cycle with a fit residual of 50 uV, reltol 1e-5 as 0.00212 (6.6 uV), and reltol 1e-5 with steps
* of at most 2.5 ns as 0.00212 (6.9 uV); the step's share (0.98605) moved by 3e-5 over the three.
* So reltol 1e-5, steps of at most 5 ns; KLU for speed (transient only).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/int2.spice
.include @ROOT@/cells/addnet.spice
.param tramp = 1u
Vdd   vdd   0 PWL(0 0 {tramp} {vdd})
Vcm   vcm_s 0 PWL(0 0 {tramp} {vdd/2})
Rcm   vcm_s vcm 100
Vrp   vrp_s 0 PWL(0 0 {tramp} {vdd/2})
Rrp   vrp_s vrefp 100
Vrn   vrn_s 0 PWL(0 0 {tramp} {vdd/2})
Rrn   vrn_s vrefn 100
Vip   vip_s 0 PWL(@VIP@)
Rip   vip_s vinp 500
Vin   vin_s 0 PWL(@VIN@)
Rin   vin_s vinn 500
Ib    vdd ibias 1u
Rb    vdd ibias 100Meg
* the decision lines: d = 1 or 0 through each cycle, set 250 ns into its phase 1 (PWL below);
* db its complement (with vrefp = vrefn = vcm either reference is vcm)
Vd    d   0 PWL(@VD@)
Vdb   db  0 PWL(@VDB@)
Vck   clk 0 PULSE(0 {vdd} 1u 2n 2n 498n 1u)
Xbias ibias vp1 vp2 vbn vbp vcn vcp vrn vrp vcn2 vcp2 vdd 0 bias
Xck   clk p1 p1b p1d p1db p1a p1ab p2 p2b p2d p2db p2h p2hb pc vdd 0 clkgen
Xint1 vinp vinn vrefp vrefn vcm d db y1p y1n outp outn outp outn vp1 vbn vbp vcn vcp vrn vrp
+ p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int1
Xint2 y1p y1n vcm y2p y2n vp2 vcn2 vcp2 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 int2
Xadd  y1p y1n y2p y2n vcm sp sn p1a p1ab p2h p2hb vdd 0 addnet
Xcomp sp sn 0 dq dqb vdd 0 comp
.save v(y1p) v(y1n)
.options reltol=1e-5 klu
.tran 1n @TSTOP@ 0 5n uic
.control
set num_threads=1
run
let y1d = v(y1p) - v(y1n)
@MEAS@
.endc
.end
