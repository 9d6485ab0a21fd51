clkgen_t: clock phases of clkgen at its loads, non-overlap, delays, edges and power
* The 1 MHz clock comes from a 2 ns-edge pulse through the kit's inverter
* (sky130_fd_sc_hd__inv_4, whose netlist signoff supplies), so the pulse source is the
* inverse of clk: clk is high (phase 1) from 0.1 us + k us for 0.5 us.
* Loads are MIM capacitors standing for the gates the phases drive (about 12
* bootstrapped-switch clock inputs and a few switch gates each): 8.5 um x 8.5 um = 149 fF on
* p1 p1b p1d p1db p2 p2b p2d p2db, 7 um x 7 um = 102 fF on p1a p1ab, 3.8 um x 3.8 um = 31 fF on
* pc, 5.8 um x 5.8 um = 71 fF on p2h p2hb; their bottom plates on ground (through Vload, a 0 V
* source). clkgen's supply current runs through Vmeas, so clkgen_power_uw includes charging the loads; load_power_uw is the
* loads' own share (the charge one load of each size takes on its rising edge, measured
* through Vq1, Vq9, Vq11 and Vq12, times VDD and 1 MHz), and internal_power_uw the rest.
* Non-overlap is taken strictly: from a falling phase reaching 10% of VDD to a rising phase
* reaching 10% of VDD. Delays between like edges are taken at VDD/2; edges 10% to 90%.
* Cycles 2 and 3 are measured (cycle k starts when clk rises at 0.1 us + k us). pc is a pulse at
* the start of phase 1: pc_before_p2_ns is its fall against p2's rise, p1a_after_pcfall_ns the
* time from its fall (10% of VDD) to p1a's rise (10%).
* p2h (phase 2 held through the decision; four switch clock inputs and their wire on p2h and on
* p2hb, estimated at 70 fF, two thirds of p1a's six switches): pcfall_before_p2h_ns from pc falling through 10% to p2h leaving
* 90% (the adder's plates still driven when the comparator is back in reset); p2h_before_p1a_ns
* from p2h falling through 10% to p1a rising through 10%, and p1a_before_p2h_ns from p1a falling
* through 10% at the end of phase 1 to p2h rising through 10% (non-overlap with p1a, both
* edges); p2h_in_p2_ns, how long p2h has been at 90% when p2 falls through VDD/2.
* Edge times (the conversion benches' time-step guide, tools/decision_steps.py, is timed from
* them): t_SIG_EDGE10_ns and t_SIG_EDGE90_ns, when SIG crosses 10% and 90% of VDD on its rising
* (rise) or falling (fall) edge in cycle 3, in ns after the pulse source starts to fall (3.1 us),
* as the conversion benches time their cycles from their ckn source's fall: the first rise and
* the first fall of each phase, pc, p1, p1d, p1a, p2, p2h and p2d, after that instant. A measure
* that fails leaves its mark at -3100 ns.

Vdd vdd 0 {vdd}
Vmeas vdd vddc 0
Vsrc src 0 pulse({vdd} 0 100n 2n 2n 498n 1u)
Xdrv src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4
Xdut clk p1 p1b p1d p1db p1a p1ab p2 p2b p2d p2db p2h p2hb pc vddc 0 clkgen

XL1 p1q lg sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL2 p1b lg sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL3 p1d lg sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL4 p1db lg sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL5 p2 lg sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL6 p2b lg sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL7 p2d lg sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL8 p2db lg sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL9 p1aq lg sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XL10 p1ab lg sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
XL11 pcq lg sky130_fd_pr__cap_mim_m3_1 W=3.8 L=3.8 MF=1
XL12 p2hq lg sky130_fd_pr__cap_mim_m3_1 W=5.8 L=5.8 MF=1
XL13 p2hb lg sky130_fd_pr__cap_mim_m3_1 W=5.8 L=5.8 MF=1
Vload lg 0 0
* ammeters on one load of each size, for the loads' share of the power
Vq1 p1 p1q 0
Vq9 p1a p1aq 0
Vq11 pc pcq 0
Vq12 p2h p2hq 0

.save v(vdd) v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p1a) v(p1ab) v(p2) v(p2b) v(p2d) v(p2db) v(pc)
.save v(p2h) v(p2hb) i(Vmeas) i(Vq1) i(Vq9) i(Vq11) i(Vq12)
.tran 0.05n 4.3u 0 0.2n

.control
run
let vs = v(vdd)[0]
let vl = 0.1*vs
let vm = 0.5*vs
let vh = 0.9*vs
* --- cycles 2 and 3: phase 1 ends at tf, phase 2 ends at tr (next clk rise)
let gap12_ns = 1e9
let gap21_ns = 1e9
let gap_max_ns = 0
let p1d_lag_ns = 1e9
let p2d_lag_ns = 1e9
let pc_after_p2d_ns = 1e9
let pc_before_p2_ns = 1e9
let p1a_after_pc_ns = 1e9
let p1a_after_pcfall_ns = 1e9
let p1a_before_p1d_ns = 1e9
let p2h_before_p1a_ns = 1e9
let pcfall_before_p2h_ns = 1e9
let p1a_before_p2h_ns = 1e9
let p2h_in_p2_ns = 1e9
let k = 2
while k < 4
  let tf = 0.6e-6 + k*1e-6 - 20e-9
  let tr = 1.1e-6 + k*1e-6 - 20e-9
  let tr0 = 0.1e-6 + k*1e-6 - 20e-9
  * end of phase 1
  meas tran a1 when v(p1)=$&vl fall=1 td=$&tf > /dev/null
  meas tran a2 when v(p1d)=$&vl fall=1 td=$&tf > /dev/null
  meas tran a3 when v(p2)=$&vl rise=1 td=$&tf > /dev/null
  meas tran a4 when v(p2d)=$&vl rise=1 td=$&tf > /dev/null
  meas tran a5 when v(pc)=$&vl fall=1 td=$&tr0 > /dev/null
  meas tran m1 when v(p1)=$&vm fall=1 td=$&tf > /dev/null
  meas tran m2 when v(p1d)=$&vm fall=1 td=$&tf > /dev/null
  meas tran m3 when v(p1a)=$&vm fall=1 td=$&tf > /dev/null
  let g = (min(a3,a4) - max(a1,a2))*1e9
  if g < gap12_ns
    let gap12_ns = g
  end
  if g > gap_max_ns
    let gap_max_ns = g
  end
  let x = (m2 - m1)*1e9
  if x < p1d_lag_ns
    let p1d_lag_ns = x
  end
  let x = (a3 - a5)*1e9
  if x < pc_before_p2_ns
    let pc_before_p2_ns = x
  end
  let x = (m2 - m3)*1e9
  if x < p1a_before_p1d_ns
    let p1a_before_p1d_ns = x
  end
  * p2h rises for phase 2 only after p1a has fallen (10% against 10%)
  meas tran e1 when v(p1a)=$&vl fall=1 td=$&tf > /dev/null
  meas tran e2 when v(p2h)=$&vl rise=1 td=$&tf > /dev/null
  meas tran e4 when v(p2h)=$&vh rise=1 td=$&tf > /dev/null
  let x = (e2 - e1)*1e9
  if x < p1a_before_p2h_ns
    let p1a_before_p2h_ns = x
  end
  * end of phase 2 (clk rises at the start of cycle k+1)
  meas tran b1 when v(p2)=$&vl fall=1 td=$&tr > /dev/null
  meas tran b2 when v(p2d)=$&vl fall=1 td=$&tr > /dev/null
  meas tran b3 when v(p1)=$&vl rise=1 td=$&tr > /dev/null
  meas tran b4 when v(p1d)=$&vl rise=1 td=$&tr > /dev/null
  meas tran b5 when v(pc)=$&vl rise=1 td=$&tr > /dev/null
  meas tran n1 when v(p2)=$&vm fall=1 td=$&tr > /dev/null
  meas tran n2 when v(p2d)=$&vm fall=1 td=$&tr > /dev/null
  let g = (min(b3,b4) - max(b1,b2))*1e9
  if g < gap21_ns
    let gap21_ns = g
  end
  if g > gap_max_ns
    let gap_max_ns = g
  end
  let x = (n2 - n1)*1e9
  if x < p2d_lag_ns
    let p2d_lag_ns = x
  end
  * how long p2h is fully on (90%) before phase 2 ends (p2 falling through VDD/2)
  let x = (n1 - e4)*1e9
  if x < p2h_in_p2_ns
    let p2h_in_p2_ns = x
  end
  let x = (b5 - b2)*1e9
  if x < pc_after_p2d_ns
    let pc_after_p2d_ns = x
  end
  * p1a against pc, in the phase 1 that starts this cycle
  meas tran c1 when v(pc)=$&vm rise=1 td=$&tr0 > /dev/null
  meas tran c2 when v(p1a)=$&vm rise=1 td=$&tr0 > /dev/null
  let x = (c2 - c1)*1e9
  if x < p1a_after_pc_ns
    let p1a_after_pc_ns = x
  end
  * pc's pulse ends before p1a resets the comparator's inputs: pc at 10% against p1a at 10%
  meas tran c3 when v(pc)=$&vl fall=1 td=$&tr0 > /dev/null
  meas tran c4 when v(p1a)=$&vl rise=1 td=$&tr0 > /dev/null
  let x = (c4 - c3)*1e9
  if x < p1a_after_pcfall_ns
    let p1a_after_pcfall_ns = x
  end
  * p2h holds the adder's plates until the comparator is back in reset (pc at 10% before p2h
  * leaves 90%), and falls (10%) before p1a rises (10%)
  meas tran h1 when v(p2h)=$&vh fall=1 td=$&tr0 > /dev/null
  meas tran h2 when v(p2h)=$&vl fall=1 td=$&tr0 > /dev/null
  let x = (h1 - c3)*1e9
  if x < pcfall_before_p2h_ns
    let pcfall_before_p2h_ns = x
  end
  let x = (c4 - h2)*1e9
  if x < p2h_before_p1a_ns
    let p2h_before_p1a_ns = x
  end
  let k = k + 1
end
* --- edges (10% to 90%) of every output in cycle 2, and each complement's skew at VDD/2
let edge_max_ns = 0
let skew_max_ns = 0
let ts = 2.1e-6 - 20e-9
foreach sig p1 p1d p1a p2 p2d p2h pc p1b p1db p1ab p2b p2db p2hb
  meas tran er1 when v($sig)=$&vl rise=1 td=$&ts > /dev/null
  meas tran er2 when v($sig)=$&vh rise=1 td=$&ts > /dev/null
  meas tran ef1 when v($sig)=$&vh fall=1 td=$&ts > /dev/null
  meas tran ef2 when v($sig)=$&vl fall=1 td=$&ts > /dev/null
  let x = max((er2 - er1), (ef2 - ef1))*1e9
  if x > edge_max_ns
    let edge_max_ns = x
  end
end
foreach sig p1 p1d p1a p2 p2d p2h
  meas tran s1 when v($sig)=$&vm rise=1 td=$&ts > /dev/null
  meas tran s2 when v({$sig}b)=$&vm fall=1 td=$&ts > /dev/null
  meas tran s3 when v($sig)=$&vm fall=1 td=$&ts > /dev/null
  meas tran s4 when v({$sig}b)=$&vm rise=1 td=$&ts > /dev/null
  let x = max(abs(s2 - s1), abs(s4 - s3))*1e9
  if x > skew_max_ns
    let skew_max_ns = x
  end
end
* --- edge times in cycle 3, after the source starts to fall at 3.1 us (10% and 90% of VDD): each
* phase's first rise and first fall after it (a rising edge as 10% then 90%, a falling one as 90%
* then 10%)
let t3 = 3.1e-6
foreach sig pc p1 p1d p1a p2 p2h p2d
  let w1 = 0
  let w2 = 0
  meas tran w1 when v($sig)=$&vl rise=1 td=$&t3 > /dev/null
  meas tran w2 when v($sig)=$&vh rise=1 td=$&t3 > /dev/null
  let x1 = (w1 - t3)*1e9
  let x2 = (w2 - t3)*1e9
  echo "t_{$sig}_rise10_ns = $&x1"
  echo "t_{$sig}_rise90_ns = $&x2"
  let w1 = 0
  let w2 = 0
  meas tran w1 when v($sig)=$&vh fall=1 td=$&t3 > /dev/null
  meas tran w2 when v($sig)=$&vl fall=1 td=$&t3 > /dev/null
  let x1 = (w1 - t3)*1e9
  let x2 = (w2 - t3)*1e9
  echo "t_{$sig}_fall90_ns = $&x1"
  echo "t_{$sig}_fall10_ns = $&x2"
end
* --- power over cycles 2 and 3 (2 us): all of clkgen's supply, and the loads' share
meas tran iavg avg i(Vmeas) from=2.05u to=4.05u > /dev/null
let clkgen_power_uw = iavg*vs*1e6
* charge that one load of each size takes while its phase rises (cycle 2, phase 1)
meas tran q1 integ i(Vq1) from=2.05u to=2.55u > /dev/null
meas tran q9 integ i(Vq9) from=2.05u to=2.55u > /dev/null
meas tran q11 integ i(Vq11) from=2.05u to=2.55u > /dev/null
* p2h rises in phase 2
meas tran q12 integ i(Vq12) from=2.55u to=3.05u > /dev/null
* eight 150 fF, two 100 fF, two 70 fF and one 30 fF load, each charged once a 1 us cycle
let load_power_uw = (8*abs(q1) + 2*abs(q9) + 2*abs(q12) + abs(q11))*vs*1e6*1e6
let internal_power_uw = clkgen_power_uw - load_power_uw
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "p1d_lag_ns = $&p1d_lag_ns"
echo "p2d_lag_ns = $&p2d_lag_ns"
echo "pc_after_p2d_ns = $&pc_after_p2d_ns"
echo "pc_before_p2_ns = $&pc_before_p2_ns"
echo "p1a_after_pcfall_ns = $&p1a_after_pcfall_ns"
echo "p1a_after_pc_ns = $&p1a_after_pc_ns"
echo "p1a_before_p1d_ns = $&p1a_before_p1d_ns"
echo "pcfall_before_p2h_ns = $&pcfall_before_p2h_ns"
echo "p2h_before_p1a_ns = $&p2h_before_p1a_ns"
echo "p1a_before_p2h_ns = $&p1a_before_p2h_ns"
echo "p2h_in_p2_ns = $&p2h_in_p2_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "clkgen_power_uw = $&clkgen_power_uw"
echo "load_power_uw = $&load_power_uw"
echo "internal_power_uw = $&internal_power_uw"
.endc
.end
