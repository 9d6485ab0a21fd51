# metermodulator: design notes

Each design failure met while building the modulator: what failed, its cause, its fix. Figures
name the bench and corner that gave them, and say schematic or extracted.

## Bias and first-integrator OTA (bias, ota1, ota2)

- **PMOS mirror ratios far off.** M11 carried 0.42 uA instead of 1 uA and M2 2.8 uA instead of
  6 uA. Cause: the kit's PMOS threshold moves by about 60 mV between 1 um and 4 um widths, so a
  ratio made by width alone fails. Fix: every PMOS that must ratio is built of equal 4 um fingers,
  nf of 2 or more (nf = 1 sits about 7 mV off); the M2/M4 replica is a 1/10 scale copy.
- **A plain NMOS flipped-voltage follower cannot make vrp.** Its drain sits a Vgs above vss while
  its gate sits near VDD, so it enters triode at ff_hot. Fix: a folded flipped-voltage follower
  with a PMOS folding cascode on vcp, for both rails (later removed with the rails themselves:
  see the booster lock-up below).
- **Gain collapsed near VDD-0.3 V** (53 dB at 1.5 V output, ota1_dc, tt). Cause: the vcp2
  generator's diode (0.42/10) was too weak and left B at VDD-0.33 V. Fix: 0.42/3, which puts
  VDD - B at 0.11 to 0.24 V over the corners.
- **ota1_dc found no valid operating point.** Holding the output while servoing gn did not
  converge, and repeated op calls landed on a false solution with the bias cell dead (vbn near
  0 V). Cause: each operating point started from the previous one. Fix: a unity-feedback DC servo
  through a 1 Ohm / 1e12 F low-pass and a fresh solve at each level (alterparam and reset); a bench
  variable named gmin, which collided with the ngspice option after reset, was renamed.
- **Booster loops below the 60 degree target** (ota1_boost: 35 to 58 degrees, tt, ss_cold,
  ff_hot, first cut). 0.1 pF on each booster output made it worse (27 and 35 degrees) and was
  taken out; the margins came right with the booster rework below (72.6 and 68.6 degrees at tt).
- **No series probe inside a cell.** A probe in a booster loop would put an ideal source inside
  ota1. Fix: ota1_boost takes each booster's loop gain from two shunt current injections at the
  booster's input and output nodes; its magnitude has a shelf near 0 dB from 2 to 10 MHz, so the
  margin is read at the last 0 dB crossing.

## Switches and switch networks (bootsw, int1sw, int2sw, adder)

- **Mid-rail switches do not conduct at ss_cold** (design review R10, confirmed): a 1 um/0.15 um
  transmission gate read 1.3 kOhm at 0.3 V, 29 kOhm at 0.7 V, 1.0 MOhm at 0.9 V and 14.7 kOhm at
  1.2 V (a .dc Ron run at ss_cold). Fix: a bootstrapped switch on every node between about 0.6 V
  and VDD - 0.4 V: 34 in all.
- **The first bootstrapped switch would not turn off** with v(in) at 0.55 V or more. Cause: the
  gate was discharged only through a device controlled by n, and a pfet pulling n up fought the
  nfet holding n on bb; the bootstrap capacitor floated down whole. Fix: a direct gate discharge
  (Mgp with its gate on vdd, in series with Mgo on ckb) and a long, weak tracking nfet.
- **A lone pfet cannot be the PMOS bias switch.** vp1 is 0.51 V at ss_cold, below a pfet's
  threshold. Fix: a gate pair, nfet on p1 and pfet on p1b.
- **Weak auto-zero switch at ss_cold** (partly fixed): a 1 um nfet read 160 kOhm at 0.8 V
  (sw_ron, ss_cold). Widened to 2 um: 74 kOhm at 0.8 V, about 10 kOhm at 0.65 V where gn sits in
  the int1 run at ss_cold.
- **Two bootsw devices see slightly more than VDD.** Mgp's drain-source while the switch is on is
  v(in) + Vt: 1.96 V at ss_cold, 2.02 V at ff_hot, with edges overshooting to 2.10 V at ff_hot
  (sw_ron runs). Fixed since: the gate discharges into bb, the capacitor's bottom plate, with no
  device from g to vss (design review, finding R15; the section on the shared bootstrap drivers
  has what remains on the edges).

## Clock generator and comparator (clkgen, comp)

- **Non-overlap gap too short** (2 ns at tt, clkgen_t). Cause: the feedback delay was one
  long-channel inverter driving a minimum gate, and such a stage is slow only when its load is
  the next long-channel gate. Fix: two L = 4 um stages in series: 10.7 ns at tt, 7.2 to 16 ns
  over the five corners.
- **Erratic comparator decisions** (wrong by up to 15 mV on a +/-20 mV ramp, comp_t, tt). Cause:
  ngspice's default reltol (1e-3): the simulator, not the circuit, decided at pc's edge. Fix:
  comp_t runs at reltol 1e-5, where the nominal offset is +0.4 mV. Open: the modulator benches
  run at the default reltol, so their decisions within about 15 mV of zero carry the same
  simulator error, which acts on the loop like comparator noise; the conversion rows are met with
  it, and the model's agreement row (not built yet) will need it looked at again.
- **Load power read about 50% high.** Cause: integrating |i| picks up the simulator's current
  noise. Fix: integrate the signed current over one rising edge for one load of each size.
- **Bench logic in ngspice's control language.** `let got = dq > vm` returned 1.8, not 1, and
  `!=` is not accepted, so wrong_decisions read 7 with every decision right. Fix: tests with `if`
  and `<>`.
- **Decision time under mismatch** read up to 42,000 ns: with more than 1 mV of offset d does not
  toggle, and the measure found a later crossing. Fix: time the StrongARM output that falls for
  good when d keeps its level.
- **Clock power over the 3 uW budget.** The stated loads (8 x 150 fF, 2 x 100 fF, 30 fF) take
  4.6 uW at tt by themselves; clkgen's own share is 1.8 uW (clkgen_t, tt), 6.3 uW in all, within
  the budget line "clkgen and drivers 6 uW" to 0.3 uW. At ff_hot its internal power is 9 uW,
  most likely leakage of its long-channel delay stages (not separated by a run).

- **The adder's reset overwrote the comparator's decision** (conv, ss_cold: integrator_swing
  missed at 0.269 V). The transistor loop's y1 and y2 swung two to eight times as far as the ideal
  loop's at +0.3 FS (y1 to 0.84 V and y2 to 0.45 V differential, against 0.26 V and 0.056 V), in
  slow bursts. c1 and c2 measured right from the waveforms (0.2506, 0.1994) and the adder's frozen
  output matched its formula within 1 mV, but only 85% of the decisions agreed with the sign of
  y1 + 2.5 y2: each wrong decision was right 50 ns after pc rose and flipped about 70 ns later,
  when p1a reset the adder's nodes (the comparator's inputs) while pc still held the StrongARM
  in evaluation. The flip happened with trapezoidal and with Gear integration; whether the
  latch is knocked over physically or the solver hops to its other state on that stiff edge was
  not settled. Fix at the circuit: pc is now a pulse, nor(a1, ty), that ends when the delay chain
  towards p1a passes about 0.5 V (a low-threshold inverter), so the comparator is in reset, its
  SR latch holding d, 4.0 to 8.3 ns before p1a rises (clkgen_t, five corners); the project's row
  clk_pc_before_p1a holds it at 2 ns or more. Result: no decision is overwritten any more, but
  in a 30-cycle check at ss_cold 2 of 26 decisions still disagreed with the frozen adder output
  (one wrong from the start at -37.6 mV, one flipped by the SR latch while both its inputs were
  idle), which points at the solver: at reltol 1e-4 all 26 were right and y1 stayed within
  0.388 V differential, at about three times the run time. conv's headroom went from 0.269 V to
  0.441 V at ss_cold but from 0.479 V to 0.259 V at tt (y2p at 1.542 V), so integrator_swing
  stays open. Open: the conversion benches at a tighter tolerance within CI's time.

## Loop benches (int1_loop, int2_loop)

- **1 TOhm DC paths gave a false operating point.** With the plan's 1 TOhm from gn to out, gp to
  its bias line and x to vcm, off-switch leakage moved x 451 mV below vcm and left gn 0.56 V off
  the OTA output (int1_loop, tt), so the margin was read about a state the circuit never has.
  Fix: 10 MOhm, which holds x within 0.01 mV of vcm and gn on out; its corner with the coupling
  and summing-node capacitors (3 to 32 kHz) is two decades below the loops' crossover.
- **A vector minimum that was a logical AND.** The bench first built its list of gate drives with
  the & operator, which in ngspice's control language is a logical AND, so boot_drive_min read
  1.0 whatever the drives. Fix: the vector is built by index and then reduced with vecmin (tried
  with unequal values in both orders).
- **Phase reference.** The margin first took the phase relative to the phase at 10 Hz, which
  adds whatever the dominant pole has already turned there. Fix: the phase is counted from the
  multiple of 360 degrees nearest to the phase at 10 Hz, and a figure is printed only where T at
  10 Hz has a positive real part (negative feedback).
- **The held-phase benches drove the bootstrapped switches at VDD** (design review, R21).
  int1_loop's keepers held every Cb at VDD: boot_drive_min 0.99986 VDD at tt and 0.93174 at
  ff_hot (extracted int1). In the loop Cb shares its charge with the gate at turn-on and leaks
  through phase 2. Fix: a Cb probe (benches/cb_probe.inc, cb_hold.inc) runs a 2.96 us transient
  first in each held-phase deck, and the keepers hold its voltages: cb_hold_v 1.419 V at ss_cold
  to 1.673 V at ff_cold. boot_drive_min is then 0.806 to 0.876 VDD (int1_boot_drive missed at
  every corner, pending), and int1_loop's margins moved by at most 0.55 degrees.
- **10 MOhm keepers held Cb 94 mV low at ff_hot** (int1_loop, ff_hot, extracted:
  boot_drive_cb_min 0.941). Cause: about 9 nA leaks from Cb, across 10 MOhm three times the
  31 mV droop the probe sees over a whole phase, which the probe's figure already includes. Fix:
  1 MOhm keepers (0.9936); their corner with Cb, about 1 MHz, stays below the loops' crossings.
- **The Cb probe moved by up to 0.04 V at the default tolerance** (ff_hot: 1.558 to 1.634 V for
  the reference switch, between cycles and between decks). Cause: the charge sharing at turn-on,
  stepped at reltol 1e-3. Fix: the probe's transient alone runs at reltol 1e-4; the decks then
  agree within 2 mV, and within 2 mV of a run with steps of at most 1 ns.
- **Booster margins were read on a lone ota1 at the last crossing** (R22): 89.7 to 103.9 degrees.
  Held in int1 (ota1_boost, five corners, extracted), T crosses 1 once, at 1.5 to 3.0 MHz, with
  59.69 to 65.69 degrees and at least 5.69 dB of gain margin. Open: ff_cold is under the
  60-degree target (59.92 NMOS, 59.69 PMOS booster).
- **A run's deck rerun by hand needs its .spiceinit.** Rerunning a signoff run.sp without the
  run's spice/.spiceinit (which sets ngbehavior=hsa) gave cb_sw 1.42 V instead of 1.66 V at
  ff_hot: copy that .spiceinit beside the deck.

- **int1_boot_drive by capacitance (two attempts, doc/attempts/int1_boot_drive/).** bootsw's Cb
  grown from about 140 to 510 fF, with Mct 2/0.3 um so that the larger capacitor recharges inside
  the steady window, drawn (bootsw, int1sw and int1 passed signoff): the bootsw switches keep
  0.938 to 0.957 VDD of their capacitor in int1_loop, but the row read 0.853 to 0.898 VDD, the
  least drive then the shared bootstrap drivers'. What failed: the model bench on that bootsw read
  the dynamic range at ss_cold 68.75 dB and the SNDR 73.80 dB, with INT2's held loss a cycle
  0.059 to 0.111 and INT1's 0.0013 to about 0.011 (the loss the circuit's: 0.1146 at reltol 1e-5
  and 1 ns steps); boot_stress_edges rose to 2.029 V at ff_hot. Cause: not shown yet. Growing the
  drivers too (nc 12 and 8) moved no figure, since three benches (cb_probe.inc, bootdrv_t,
  int2_loop) hold their own copies of the drivers at nc 4 and 3; copies of their decks at 12 and 8
  read 0.957 and 0.938 VDD at ss_cold and ff_hot, with the drivers' steady stress over its bound at
  ss_cold. Fix: none adopted; the row stays open.

## The first integrator in the running modulator

- **INT1 did not settle: the boosters locked up.** int1_step (the whole modulator, tt) read
  settle_ppm = 111850 against a 100 ppm target. Waveforms: after the supply ramp the booster rail
  vrn stayed at 0.05 V for about 4.5 us, then vrn and vrp swung by 0.4 V from cycle to cycle under
  the OTAs' switching load; in phase 2 M1's drain sat at 0 V, M2's at VDD, both cascode gates
  at the wrong rail, so the stack carried no current and x stood 0.2 to 0.4 V above vcm. Cause:
  M5's and M6's sources sit on shared replica rails that cannot source or sink the tens of uA that
  M5 or M6 ask for when x is kicked (weak inversion makes their current exponential in the
  kick); a rail sags, its booster input turns off, and the booster drives its cascode off: a
  stable wrong state. The small-signal benches (ota1_dc, int1_loop) cannot see it. Fix: each
  booster input is now one side of a differential pair on a 1 uA tail (M13, M14), the other gate
  on a replica reference line (vrn, vrp now carry no current), so an input can never ask for more
  than its tail; the rails' followers and their capacitors are gone. int1_step then read 32.9 ppm
  at tt, with every booster node and bias line steady through the held phase.
- **Bias lines took 3 to 5 us to settle after the supply ramp.** Cause: the vbp diode at 0.25 uA
  slewed about 2 pF of PMOS mirror gates, and the follower loops were slow. Fix: the vbp diode at
  1 uA, smaller PMOS legs, no follower loops: within 1 mV of final 0.5 us after the ramp at tt
  (vp1 last, 0.8 mV off 2.5 us after it), within 2 mV 1 us after it at ss_cold.
- **A sat 20 to 30 mV off vrn (about 100 mV above M1's Vdsat), B about 20 mV off vrp.** Causes:
  the fold current minus the level-shift current amplified NMOS-against-PMOS mirror errors three
  times; M7 sat at the edge of saturation with its drain at 0.1 V; 1 um NMOS legs carry a current
  that depends on width. Fix: the fold at twice the level-shift current, NMOS mirror legs in
  fingers of about 2 um, MB1 2/2, MC3 lengthened so that the fold sits at 0.14 to 0.26 V. A now
  sits at vrn and B at vrp within 13 mV at every corner.
- **141 ppm left at 460 ns after the lock-up fix** (int1_step, tt). Cause: the P booster was
  underdamped (43 degrees), leaving a tail of about 500 ns. Fix: 53 fF on gn3 and 0.1 pF on gp4
  (MIM): both boosters at about 3 MHz with 68 to 72 degrees (ota1_boost, tt).
- **int1_step stopped at its first time point at ss_cold with MC3 at L = 20.** Cause not found;
  L = 14 runs.
- **At ss_cold the P booster sat saturated for 1.5 us after the ramp.** Cause: vp1 had not
  settled, so M2 was nearly off; every phase 1 loads vp1 with both halves' 0.5 pF Ccp. Fix: the vp1
  replica at 1.2 uA (which also puts M2 at 6.1 uA at every corner, 5.2 uA before at ss_cold).
- **The bias cell draws more than its budget:** 4.4 uA from vdd plus the 1 uA into ibias, about
  7.9 uW at tt against 5 uW (a transient of int1_step's copy, not a project bench). Open.
- **Held-phase drift through the 100 Ohm references.** In the held phase 2 of int1_step the
  current out of vrefp decays from 6.7 uA to 0.5 uA over microseconds (vcm about 2 uA): with the
  references made ideal after 5.45 us in a copy of the bench, the figure fell from 141 to 26 ppm
  on the same run. Open: the cause (leakage or charge through the bootstrapped switches) is not
  found.
- **int1_step depends on the run path.** The same deck gave a +260 mV or a -140 mV step, with
  settle_ppm between 8 and 141, for small numerical differences (with or without the one-thread
  setting): which step the loop takes in cycle 6 depends on the decisions before it. The figure is
  a share of that cycle's step, so it is comparable between corners only roughly.

## Decision path and the solver (design review, findings R12 and R13)

- **Decisions against the adder's output at every tolerance tried.** After the adder's plates
  were held through the decision (p2h), a 45-cycle copy of conv at tt (+0.3 FS, schematic, default
  settings) still decided 8 of 40 cycles against the sign of the adder's frozen output s, some at
  |s| = 0.15 to 0.26 V, and the loop swung y1 to 0.74 V and y2 to 0.46 V differential against the
  ideal loop's 0.30 and 0.08 V. Waveforms of the comparator's nodes showed three kinds of event:
  the StrongARM regenerating within a single solver step of 1 to 2 ns at pc's rise (and landing on
  the wrong side); the regenerated StrongARM changing state in one step of 0.6 to 1.5 ns while pc
  was still high, just before its fall; and the SR latch changing state in one step of 1.4 to 2.6 ns
  at the comparator's reset or at the adder's (p1a), both outputs ringing point to point around
  mid-rail. None is the circuit's: the comparator alone, its inputs 36 mV apart, clocked with
  0.3 ns edges at reltol 1e-5 and steps of at most 2 ps, kept y within 4 mV of VDD through the
  reset and never changed the latch (tt). Tried, on the same 40 decisions: reltol 1e-4 (0 wrong at
  regeneration, 8 state changes), reltol 1e-4 with 2 ns steps (4), chgtol 1e-16 and 1e-17 (10
  each), 5 ns steps (12), method=gear (8), xmu 0.4 (8), trtol 1 (0, at 1.5 times the points of the
  fix below), 5 fF on the StrongARM's outputs (10), and the default sparse solver in place of KLU (as many as with it). Cause: ngspice's
  step control does not see these sub-nanosecond events coming inside a 1 us cycle, and a
  bistable circuit solved over a step much longer than its regeneration time lands in either
  state. Fix: the conversion benches' time-step guide (tools/decision_steps.py, included by the
  rig): a flat source whose breakpoints fall every 1 ns (later 0.5 ns, below) from 10 to 30 ns and from 40 to 125 ns
  after each clock edge, where pc rises, pc falls and p1a rises at the five corners (clkgen_t). With
  it: 0 of 40 wrong at tt, ss_cold, ss_hot and ff_cold (2 ns spacing left 3 wrong; a second
  window ending at 110 ns left one latch change at p1a's rise at ss_cold), at 1.7 times the default's run time at
  tt and none extra at ff_cold. conv at tt then read a y1 swing of 0.327 V and y2 0.086 V (ideal
  loop 0.30 and 0.076 V), headroom 0.616 V, 0 missed decisions.
- **1 ns was not enough once the cells were drawn.** With the extracted int1 and bootsw, conv at
  1 ns decided 4 of 200 (ss_hot) and 17 of 200 (ff_hot) against the sign of s, by up to 30 mV. At
  0.5 ns a 61-cycle ff_hot run decided 0 of 50 (1.3 times the run time of 1 ns there), and the CI
  run's conv 0 of 200 at every corner; conv_tt at tt still decided 4 of 300 against s, all within
  5 mV (pending).
- **The solver check (make solver-check), recorded.** conv_tt at tt on the schematic, with the
  1 ns guide: the benches' settings against reltol 1e-4, steps of at most 2 ns and the guide at
  0.5 ns. Each run decided all 300 decisions of its window by the sign of its own s outside
  +/-2 mV (0 against, both runs); the runs' states had already parted before the window (the first
  different decision, cycle 52, has s = 1.8 mV in one run and -58.6 mV in the other), so decisions
  are compared within each run, not across. Run times 1339 s and 2375 s, side by side with other
  runs on a loaded machine. The check has not been rerun at the 0.5 ns guide with the drawn cells;
  the CI run's own records (tools/decisions.py on each conv run) stand in: 0 of 200 against the
  sign of s at tt, ss_cold, ss_hot and ff_hot.
- **The solver check timed out again with the drawn cells.** make solver-check at ba7deca (the 0.5 ns
  guide, int1 and bootsw extracted): the run at the benches' settings took 2247 s and decided the
  same 4 of 300 cycles against s as the CI run, cycle for cycle; the fine run (reltol 1e-4, 2 ns
  steps, the guide at 0.25 ns) had not finished after 90 minutes (5408 s, patience 3), so the
  comparison did not run. Rerun with patience 5: the fine run took 6474 s and decided 0 of 300
  against s, where the benches' settings decided 4 of 300 (|s| 2.3 to 4.9 mV): those four are the
  solver's at the benches' settings. The benches keep their settings (the fine ones cost 2.9 times
  the run time, beyond the conversion benches' 60-minute time-out); the item stays pending.
- **After bootsw's capacitor grew (140 fF) two figures moved** (CI run of efcc422 against that of
  856656e): conv_tt's mean error 0.0032 to 0.0137 FS (limit 0.02 FS) and int1_step's residue at
  460 ns at ff_hot 27.3 to 122 ppm (stretch aim 100 ppm, missed). conv_tt's error was not the
  capacitor's: it was the latched bit's upsets at the start of phase 2 (below), 0.00005 FS once
  the guide covers them.
- **int1_step's 122 ppm at ff_hot is a drift of the held phase, not slow settling.** A copy of
  int1_step (ff_hot, extracted int1) read y1d every 100 ns of the held phase 2: the step is over by
  t0 + 0.5 us (126 ppm still to come, the same at 0.6 us), and from there the share still to come
  falls in a straight line, about 36 ppm/us at first and 29 ppm/us over the last 2 us, to the end
  value at 4.4 us: about 5 uV/us on y1d, which a 500 ns phase has no time to show and which the
  figure counts over 3.94 us. vrefp, ap and an hold to 10 uV meanwhile. The source of the drift
  (leakage at 125 C into the x nodes, or charge through a switch) is not found. int1_step now also
  prints hold_drift_ppm_us, so the two parts can be told apart in every run.
- **y1 and y2 swing wider than the ideal loop at ff_hot.** conv at commit 0351bee: y1 0.49 V and
  y2 0.23 V differential at ff_hot against the ideal loop's 0.30 and 0.08 V at +0.3 FS; 0.29 to
  0.32 V and 0.073 to 0.090 V at the four other corners. Headroom holds (0.665 V at ff_hot). In
  the CI run of 856656e the wide corners were ss_cold and ss_hot instead. Cause: the latched bit's
  upsets at the start of phase 2 (below); with the guide over phase 2's start, 0.32 and 0.085 V.
- **The first solver-check run timed out.** The fine run (reltol 1e-4, 2 ns steps, the guide at
  0.5 ns) of the 351-cycle conv_tt took over signoff's 30-minute limit. Fix: its configuration in
  the make target sets patience = 3.
- **The latched bit changed state in mid-cycle, as phase 2 began.** The demo run at tt (120
  cycles, +0.3 FS, the drawn cells extracted, at ad72a4b) showed bs falling at 53.52 us and rising
  at 103.52 us, 0.52 us into those cycles, half a cycle after the decisions it should have held. A
  copy of the run to 55 us with the comparator's and the phases' nodes saved: the StrongARM was in
  reset (x and y at vdd, xb and yb at 0), and bs went from 1.794 V to 0.285 V in one 1.1 ns step
  while p2d rose (0.94 V to 1.81 V), then rang from step to step (-0.066, 0.051, -0.033 V), the
  trapezoidal rule's mark of a step too long for the event. Around it the solver took 1.1 to
  2.5 ns steps across the phase-2 edges (p2, p2h, p2d), which the time-step guide did not cover. A
  copy of conv_tt on the same cells read bs at 0.3, 0.75 and 0.98 us of each cycle: 6 of 300
  cycles upset (5 of them 0 to 1), so that phase 2's DAC integrated 75 ones where the comparator
  had decided 71. This was conv_tt's error in the CI run of ad72a4b: 0.0137 FS from the
  waveform's mean (which counts half of each upset cycle), 0.0267 FS from the decisions, while the
  DAC's bits averaged -0.5000 exactly. The same cells at reltol 1e-4 (solver_decisions' third
  attempt) had no upset: -0.5002 from the waveform and -0.5000 from the decisions.
  - First fix, at the circuit, which did not cure it: the SR latch's nodes drove the DAC gating
    in int1 (about 20 fF, NAND gates that p2d switches) directly; each now drives one inverter (1
    and 2 um), and the inverters drive d and db. comp_t at tt and ss_cold still decides right and
    misses nothing (delay 0.795 and 2.242 ns; the ten samples' offsets are unchanged to 0.01 mV).
    conv at tt (old guide) still read 4 upsets in 200 cycles: the latch changes state inside the
    solver's step, not through a kick it could be shielded from (the rig's supply is ideal).
  - Fix at the benches' settings: a third window of the time-step guide, 505 to 550 ns after
    clk rises, over the start of phase 2 (breakpoints every 0.5 ns). conv at the five corners and
    conv_tt, single runs side by side on this tree: latch_upsets 0 everywhere, and decisions
    against the sign of s outside +/-2 mV 0 of 200 at tt, ss_cold, ss_hot and ff_cold, 1 of 200
    at ff_hot (cycle 56, s = -3.26 mV) and 0 of 300 in conv_tt. conv_tt's error fell to 0.00005
    FS and conv's at tt to 0.0001 FS; y1 and y2 now swing 0.29 to 0.33 V and 0.068 to 0.109 V at
    the five corners, against the ideal loop's 0.30 and 0.08 V at +0.3 FS (ff_hot's 0.49 and
    0.23 V were the upsets). The runs took 1971 to 2538 s for conv (ff_cold longest) and 2829 s
    for conv_tt, six at once.
  - conv and conv_tt print latch_upsets (bs crossing VDD/2 from 200 ns into a cycle to 20 ns
    before its end), which the project's rows hold at 0 at every corner. On the copy of the demo
    run with the old comparator and the old guide it counted the upset at 53.52 us (cycle 54).
- **Decisions against the adder's output at the benches' settings (R13's aim), met with the
  phase-2 window.** Before it, conv_tt decided 4 of 300 cycles against the sign of s outside
  +/-2 mV (|s| 2.7 to 3.8 mV, CI runs of efcc422 and ad72a4b), and the fine settings 0 of 300
  (make solver-check at ba7deca, 6474 s against 2247 s). Attempts: the guide at 1 ns (17 of 200
  at ff_hot with the drawn cells), at 0.5 ns (4 of 300 in conv_tt), then each lever of the fine
  settings alone on conv_tt at tt (cells of ad72a4b, three runs side by side with others): the
  guide at 0.25 ns 1 of 300 (3308 s), reltol 1e-4 0 of 300 (3855 s), both 0 of 300 (4734 s),
  against 2296 s for the benches' settings in the CI run; reltol 1e-4 costs about 1.7 times the
  run time, which would take conv at ff_cold past its 60-minute time-out. With the window over
  phase 2's start the benches' settings decide 0 of 300 in conv_tt (2829 s). Whether the upsets
  had a part in those decisions is not shown: each change of settings gives the loop another
  trajectory, so no cycle can be compared across runs.
- **The conversion decks' power figure failed in control form.** `meas ... avg par('...')` is not
  accepted inside a .control section. Fix: the instantaneous power is a vector, then averaged.
- **A decision read at the wrong instant.** The offset bench's first run took bs at the cycle's
  end, after the next decision had replaced it, and one sample read -80 mV. Fix: bs is read a
  quarter cycle before the cycle ends (k - 0.25 us), where it holds the decision integrated.

- **l2 on Xl2y's in side took y2's weight under its limit at ss_cold** (design review, R19;
  adder_t, extracted bootsw, Ci2 0.5 pF). Swapping Ca2's switches so that their in side is l2
  made adder_weights 1.90 at ss_cold (weight_y2 0.54). Cause, from saved waveforms: a bootsw
  draws charge from its in side as it opens, about 1 ns before gva (s's reset) opens; with s
  still held at vcm that pulled l2 down 0.21 V in common mode and took 31% of its differential,
  which s then held. Fix: none inside addnet; the committed wiring stays (y2_hold_step_pct -5.1%
  at tt, -16.7% at ss_cold). A bench copy with the order s's reset, then Ca2's switches (+3 ns),
  then y2's switch (+6 ns), ideal delays, read 2.47 and -1.4% at ss_cold: the order has to come
  from clkgen (open).
- **Step-guide windows from the measured edges** (R20; clkgen_t at the five corners). The first
  window ended 30 ns after ckn, but pc rises as late as 29.7 ns at ss_cold and the decision takes
  another 2.24 ns. Fix: windows 10 to 132 ns and 508 to 547 ns from clkgen_t's printed edge times
  (it now prints them); decision_steps.py refuses a window with less than 3 ns before or 10 ns
  after an edge.
- **Wider step-guide spacing failed at ff_hot** (100-cycle copies of conv_tt, decisions 51 to
  100). At ss_cold 0.5, 1 and 2 ns and the fine setting all decided 0 of 50 against the sign of
  s (1,317, 805, 662 and 2,574 s, three runs side by side); at ff_hot 1 ns decided 9 of 50
  against s and 2 ns 7 of 50 with a latch upset, where 0.5 ns decided 0 of 50 (1,104 s).
  Cause: the StrongARM solved over too long a step. The spacing stays 0.5 ns. missed_decisions
  and latch_upsets read 0 at 1 ns: only the decision record (tools/decisions.py) showed it.
- **Runs at different solver settings part from the start-up.** s differs by 0.3 to 35 mV at
  cycle 4 between settings; the fine run and 0.5 ns parted at cycle 16, where the fine run's s
  was -0.73 mV. A setting is judged by each run's decisions against its own s, not decision by
  decision.

## Speed (design review, finding R11)

- **conv at ff_cold runs about four times as long as at ss_hot.** In 40-cycle runs of the loop
  (schematic, default settings) ff_cold took 243,905 Newton iterations in 13,284 accepted time
  points, ss_hot 64,639 in 6,684: twice the points and twice the iterations per point. The extra
  points sit in the 20 ns after each clock edge (3,813 and 3,632 points in the two windows at
  ff_cold against 785 and 1,061 at ss_hot), where clkgen, the 34 bootstrapped switches and the
  comparator all switch; in mid-phase both corners take the same number. Each switching event
  costs more Newton iterations when the devices are fastest: clkgen alone takes 2.3 times the
  iterations of ss_hot over the same cycles, a bootstrapped switch alone 1.8 times, and after each
  edge hundreds of nodes ring point to point for some steps (trapezoidal integration). Tried
  without gain (iterations at ff_cold, 40 cycles): 1 and 3 fF on every internal net of clkgen,
  itl4 30, gmin 1e-11, abstol 1e-10 with vntol 1e-5, xmu 0.3 and 0.4, method=gear, trtol 14
  (which also brought back wrong decisions), bypass. The guide's breakpoints cost nothing extra at
  ff_cold (227,067 iterations against 243,905 without). Open: see the pending list.
- **The guide's third window, over the start of phase 2, cost about 1.2 times.** In the CI run
  of 17d6db9 conv took 2090 to 2791 s and conv_tt 3105 s, against 1557 to 2438 s and 2296 s in
  that of ad72a4b (both with the drawn cells, runs side by side), and the whole CI 3203 s against
  2523 s. conv_tt's 52 minutes are within 14% of its 60-minute time-out.
- **The time-step guide by the corner's supply** (R20's lever; tools/decision_steps.py). The
  first guide held every corner's edges at once (10 to 132 and 508 to 547 ns of each cycle), and
  its breakpoints made most of conv's 1,548 to 1,600 time points a cycle. The guide now picks its
  windows by the supply the corner's header sets (.param vdd: 1.62 V slow, 1.8 V typical, 1.98 V
  fast), and each supply's windows must hold the edges of the corners at that supply (check()).
  Failures on the way, each in a run of conv or a test deck:
  - An ngspice `.if (vdd ...)` around three sources left the kit's parameters undefined (rrdl,
    cp1f and more; "Cannot compute substitute", the run void). A flat PULSE source with its delay
    a parameter lost its breakpoints after the first period in a test run. Fix: one PWL source a
    supply, each time point written {off + t}, with off = 0 at the run's supply and 1 s at every
    other, which puts those corners past the run's end; a test runs the guide in ngspice at each
    supply and reads the time points.
  - Windows round only the edges the first guide listed (pc's rise and fall, p1a's rise, the
    rises of p2, p2h and p2d; 62 ns a cycle at 1.8 V, 95 at 1.62 V, 66 at 1.98 V; conv at five
    corners and conv_tt, six at once, nothing else on the machine): 0 missed, 0 latch upsets,
    2.1 times fewer time points at tt (186,995 against 398,959), but y1's common mode at ss_cold
    moved from -22 to -40 mV (mean of the 200 readings; the largest 61.4 mV, over the 50 mV row),
    and conv at ss_hot decided 4 of 200 against the sign of s outside +/-2 mV. Cause of the first:
    p2d's fall (11.5 to 12.6 ns at ss_cold), where INT2's y1 sampling switch opens and Ci1's
    common mode steps (y1's common-mode note under the INT2 heading below), had left the window; the first guide held it
    by chance at the slow corners only. Fix: clkgen_t prints the first rise and fall of every
    phase, and the guide holds all of them (p2 falls 1.2 to 2.9 ns into the cycle, so the first
    window starts at -2 ns, at the end of the period before).
  - With every edge held (-2 to 47, 83 to 132 and 498 to 547 ns at 1.62 V): y1's common mode at
    ss_cold back to -17 mV (largest 22.1 mV), but conv at ss_hot still decided 3 of 200 against s
    (|s| 2.6 to 4.9 mV) where the first guide had decided none in the CI run of c2692d9. Cause not
    found (the gap from 47 to 83 ns holds no phase edge). Tried: at 1.62 V the first window runs
    on from -2 to 132 ns, as the windows for any other supply do. In the CI run of 26a81d4 conv at
    ss_hot still decided 2 of 200 against s (|s| 2.6 and 3.8 mV), so the gap was not the cause;
    open (pending list). The wider window stays, as it holds at least what the first guide held.
  - The rewrite of tests/test_decision_steps.py dropped six tests of the window check and of the
    points by mistake (an edit that cut from a new test to the end of the file); a reading of
    the change found it, and they are back unchanged and pass against the new tool (81 tests in
    make unit).
  Result (the same six runs, every edge held, 1.62 V before its last change): 0 missed, 0 latch
  upsets and 0 decisions against s at tt, ss_cold, ff_cold and ff_hot and in conv_tt (0 of 300);
  time points a cycle 1,046 at tt (262,423 rows) and 970 to 985 at ff, against about 1,590 with
  the first guide; conv_tt's 351 cycles took 42.5 minutes and conv 29 to 37 minutes, six at
  once. model_diff read 0 at tt, ff_cold and ff_hot.
- **y1's common mode at ff_hot is still the solver's within about 10 mV.** conv at ff_hot read
  its largest y1 common-mode error as 3.2 mV with the first guide (the CI run of c2692d9), 13.9 mV
  with every edge held at 0.5 ns; a 61-cycle copy read over cycles 41 to 60 gave 13.9 mV (mean
  -12.7 mV) at 0.5 ns and 6.6 mV (mean -6.0 mV) with the guide at 0.25 ns (y2 17.9 and 16.6 mV).
  The 50 mV row holds at every setting tried, but this figure has not been shown to stop moving
  as the guide gets finer: on the open items.
- **Simulation speed and CI time in the CI run of 17d6db9** (moved here from the README). The
  transistor loop (the drawn cells extracted) ran at about 0.12 cycles a second at tt with the
  CI's runs side by side (conv: 251 cycles in 2090 s), against the architecture's target of 5.
  By corner a 251-cycle conv run took 2090 s (tt) to 2791 s (ff_cold), and conv_tt 3105 s. The
  whole CI (`.ci/run` on a clean clone, 8 cores) took 3203 s, 53 minutes, over the 30-minute aim;
  conv_tt ran 52 minutes and conv at ff_cold 47 against the 20-minute aim for any bench.
- **The solver check as the README gave it for the CI run of 17d6db9** (moved here). With the
  drawn cells (commit ba7deca) the benches' settings decided 4 of 300 against the sign of the
  adder's output s outside +/-2 mV, all with |s| under 5 mV, and the fine settings 0 of 300
  (2247 s against 6474 s). Those runs had another fault of the solver's: the SR latch changed
  state within a 1 to 2.5 ns step at the start of phase 2, in 6 of 300 cycles of conv_tt. With the
  guide's third window over that edge, the CI run of 17d6db9 decided 0 of 300 against s in conv_tt,
  0 of 200 in conv at tt, ss_cold, ss_hot and ff_cold and 1 of 200 at ff_hot (s = -3.26 mV), with
  no latch upset at any corner. conv_tt's mean error was 0.0137 FS in the CI run of ad72a4b, whose
  latched bit changed state at the start of phase 2 in 6 of 300 cycles, and 0.00005 FS in that of
  17d6db9.

- **The guide's spacing by supply (attempt 6 on the conversions' speed).** The 0.5 ns spacing was
  set by ff_hot, where 1 ns decided 9 of 50 against s; at ss_cold 1 and 2 ns had left every
  decision by the sign of s. With 1 ns at 1.62 and 1.8 V and 0.5 ns kept at 1.98 V
  (tools/decision_steps.py, SPACING_BY_SUPPLY), single signoff sim runs with their agreement
  posts, three side by side: conv_tt at tt 34 minutes (0 of 300 against s, mean error 0.00003 FS,
  73.47 uW), conv at ss_cold 33 minutes (0 of 200, 0.00013 FS, y1_cm 16.4 mV, y2_cm 21.1 mV,
  headroom 0.554 V) and at ss_hot 30 minutes (3 of 200 against s for |s| of 2.05, 2.07 and
  2.20 mV, where 0.5 ns had left 2 for 2.6 and 3.8 mV; agreement 0); no missed decision and no
  latch upset. With 0.5 ns the same runs took 77, 79 and 75 minutes in the CI run of ed68650,
  with every bench beside them, so the two are not alike in load. What moved: conv's mean error
  at ss_cold, 0.0099 to 0.00013 FS (a 200-cycle mean moves by 0.01 for each decision; the
  decisions part from cycle 51 on, as they do between any two settings), and the largest
  common-mode errors at ss_cold, y1 21.8 to 16.4 mV and y2 33.9 to 21.1 mV, inside their 50 mV
  rows; like y1's common mode at ff_hot, they are not yet shown to settle.

## The first integrator's noise (design review, finding R16)

- **The implied DR was 88.4 dB at ff_hot** against the 89 dB needed before drawing (int1_noise,
  schematic; 89.2 dB ss_hot, 90.0 dB tt). The estimate's sampled OTA noise sat near Cs1's kT/C:
  the largest shares were M1's channel noise (about three times M2's), M1's flicker noise, and
  the reference switches (about 17%, also counted in kT/C). Changing only Cm, Ccn or Ccp moved it
  by 0.1 to 0.2 dB. Fix: the capacitors 1.5 times larger (Cs1 1.5 pF, Ci1 6 pF, Ccn and Ccp
  0.75 pF, Cm 0.375 pF) and the OTA's current 1.6 times (M1/M3 32/1, M2/M4 128 fingers): 89.8 dB at
  ff_hot, 90.7 dB ss_hot, 91.4 dB tt, 91.9 dB ff_cold, 92.6 dB ss_cold (int1_noise, schematic).
- **.noise needs an AC source at its input.** The first deck named a DC source and ngspice
  refused it. Fix: a separate AC source Vnref on the reference input.
- **The bench's own resistors made noise.** The 10 MOhm DC paths that stand for the auto-zero
  state added their thermal noise at x. Fix: `noisy=0` on every bench-only resistor.
- **ota1's finger count must be a multiple of four.** The drawing puts half of each device in
  each of two mirrored halves with fingers in pairs: 30 fingers of M2 could not be split. Fix: 32.
- **ota1_dc probed devices by name.** Its @m1[id] probes named schematic instances, which the
  extracted netlist flattens. Fix: the OTA's supply current through an ammeter, and the drain
  levels as node voltages.

## INT2's common mode and the shared bootstrap drivers (design review, findings R14 and R15)

- **y2's common mode sat 0.12 to 0.17 V above vcm** (61-cycle +0.3 FS run, tt, schematic). Cause:
  each cycle the common-mode error is scaled by Ci2/(Ci2 + 2 Cm2), which with Cm2 = 0.03 pF kept
  89% of it, and it settles at Q/(2 Cm2), with Q about 9 fC from the x2 reset switch's charge,
  the output switch's turn-off kick and a 2 mV offset on x2 in phase 1. Fix: Cm2 = 0.3 pF (45% kept
  a cycle; int2_loop's crossover falls from 7.7 to 2.1 MHz, margins 82 to 87 degrees).
- **The common mode read at a phase's fall was the solver's.** It landed in the switches'
  turn-off kick, which the solver crosses in 0.4 ns steps (2.6 to 37.6 mV where 2 ns earlier it read
  6.6 to 18.3 mV). Fix: cm_check reads 2 ns before the fall.
- **The first shared driver gave 1.07 V of gate drive at ss_cold.** Cause: the kit's MIM
  subcircuit ignores MF (the multiplier enters only its mismatch term), so the driver's nc never
  enlarged its capacitor. Fix: the capacitor's area is drawn in W and L.
- **The driver's bottom plate dipped to -0.33 V on the rising edge** and Mpn saw 1.93 V at
  ss_cold. Cause: Cb's charge is shared with the gate line before Mib ties bb to the input. Fix:
  Mib 2 um and Mcb 6 um (1.89 V).
- **int2_boot_drive missed at ff_hot (0.885 VDD).** Cause: Mct at 1/0.15 um leaked about 23 nA
  from Cb. Fix: L = 0.3 um (0.971 VDD). At 0.5/0.3 um the steady stress row failed (1.0000000237
  VDD) because bt and n were still settling 50 ns after the edge; 1/0.3 um recharges to within
  1 mV in 19 ns.
- **Edge stress stays a few mV over 1.98 V at ff_hot** (sw_ron and bootdrv_t): clock feedthrough
  on the rising edge. In the off state n - bb is exactly VDD (Mgx, Mnt, Mck), so any charge on n or
  off bb shows over the bound. The waveform (sw_ron's stress switch, ff_hot, extracted bootsw)
  shows ckb falling first and fast while ck rises slowly: n rose 5 mV above vdd while Mpn, still
  on, passed its channel charge and ck's coupling (ck to n 1.7 fF with the wire), and bb fell
  2.6 mV as Mcb's channel left it. A larger Cb did not change either (both are the current of the
  coupling through the holding device, not a charge shared on a floating node). Fix (partial): a
  dummy pfet Mdn on n (source and drain on n, gate ckb, 1 um) whose channel forms as ckb falls and
  takes Mpn's charge: n - bb 1.9871 V to 1.9815 V (sw_ron, ff_hot, extracted), the same in
  bootdrv (1.9846 V to 1.9812 V, bootdrv_t, schematic). Open: see the pending list.
- **The largest device voltage at ff_hot is now the bench's ckb line** (1.9833 V in sw_ron,
  1.9830 V in bootdrv_t): Mcb's gate is the line, and the kit inverter that drives it bumps 3.3 mV
  over VDD when its input rises, before its output falls (the charge through its own
  gate-to-drain capacitance into the 150 fF line). No change inside the cell moves it. A dummy
  nfet on bb gated by ck (against Mcb's channel charge) was tried on the extracted cell and not
  drawn: at 2 um it took bb's dip from 2.9 to 1.3 mV and Mct's |Vgs| to 1.9813 V, the ck line's
  own level against vdd (1.9812 V), and left the figure where it was. Open.
- **Gate resistors against the clock lines' overshoot made the stress worse** (bootdrv, a trial
  on the schematic, bootdrv_t at ff_hot, not adopted). A 10 kOhm resistor from ckb to Mcb's gate
  filtered the line's bump: Mcb's |Vgs| 1.9833 V to 1.9809 V. The driver's peak was then Mct's
  |Vgs|, 1.9820 V (bb's dip), and Mpn's and Mck's, 1.9812 V (the ck line 1.2 mV under vss). With
  10 kOhm on ck's entry too (Mck's and Mpn's gates), 30 kOhm on ckb's (Mcb and the dummy Mdn) and
  a 3 um dummy nfet on bb gated from the filtered ck, the gate node behind the resistor took n's
  rise through Mpn's gate-to-drain capacitance and fell to -92 mV: Mpn's |Vgs| 2.07 V. Cause: a
  gate behind a resistor is no longer held by the line's driver, so the coupling from the device's
  own drain moves it further than the line's bump did. The first read of that run printed 1.9815 V
  because the bench did not save the new gate node and its expression kept the previous device's
  value; only runs with every measured node saved are quoted here.
- **y1's common mode missed at ss_cold (74.3 mV) and ff_cold (98.0 mV)** (conv, extracted int1,
  CI run; 58.6 mV at ff_cold and 31.7 mV at ss_cold on the schematic, in a 61-cycle copy of conv
  read over cycles 41 to 60, y1 below vcm). The weak ratio (2 Cm against Ci1 = 1/8) only sets how
  fast the error settles; its level is Q/(2 Cm), and Q was large. Cause, read from x, y1, the cm
  nodes, out and a through each phase (ff_cold, schematic): y1 floats on Ci1 through phase 1
  (INT1's output switch opens with p2; x sits on vcm), and two bootstrapped switches open on it
  then: INT2's y1 sampling switch when p2d falls and the adder's Ca1 switch when p2h falls, after
  the decision. Both had y1 on their in side, the side that the bootstrap capacitor's bottom
  plate follows; as a bootsw turns off, Mcb pulls that plate down while Mib, its gate still
  boosted, joins it to in, and Msw joins in to out until its gate falls within a threshold of y1,
  so charge is drawn from in. Ci1's common-mode voltage (x - y1) stepped up by 4.1 mV at p2d's
  fall, 0.7 mV round p1's rise (the comparator's kickback through Ca1) and 2.5 mV at p2h's fall:
  about 44 fC a cycle, and 44 fC / 0.75 pF = 59 mV, the error seen. Fix: the two switches' in
  sides moved to a2 and l1 (Cs2's top plate already floats when p2d falls, and l1 is reset by
  p1a after the decision; the charge drawn there is lost), and Cm doubled to 0.75 pF, the Cc unit
  (int1sw redrawn 11.3 um taller). Attempts (ff_cold, schematic, the 61-cycle copy): both
  switches turned 27.8 mV (only INT2's, 38.4 mV); INT2's turned and Cm 0.75 pF 19.3 mV; both
  turned and Cm 0.75 pF, in conv with int1 extracted: 14.7 mV at ss_cold and 25.3 mV at ff_cold.
  int1_noise with int1 extracted did not lose by it (87.9 dB at ff_hot, 88.8 dB at ss_hot, from
  87.8 and 88.6): the larger Cm raises the x node's gain (gx 2.54 to 3.04) but lowers the noise at
  x (137 to 113 uV); on the schematic it cost 0.85 dB (89.8 to 88.96 dB at ff_hot, now just under the review's 89 dB).
  After the fix, conv with int1 extracted: y1 9.2 mV at tt and 6.0 mV at ss_hot, conversion, headroom, missed
  decisions and y2 (18.1 mV worst) held at tt, ss_cold, ss_hot and ff_cold; ff_hot not rerun. The ss_hot run decided one
  cycle of 200 against the sign of s (cycle 84, +25.9 mV decided low), not yet studied (pending, solver_decisions).
  Solver check of the fix (ff_cold, schematic, a 41-cycle copy of conv read over cycles 31 to 40): y1 13.1 mV
  (mean -10.7 mV) at the benches' settings, 8.4 mV (mean -8.3 mV) with reltol 1e-4, steps of at most 2 ns and
  the time-step guide at 0.25 ns: a few mV of the figure are the solver's, far inside the 50 mV limit; y2's
  mean moved from +5.3 to -9.9 mV between the two (max 9.2 and 10.0 mV).

## Layout (ota1, bootsw, int1sw, int1)

- **ota1 no longer drew after its resize** (assertion "zone p2 level 0: b meets gp"). Cause: the
  gp trunk had been placed by hand for the 20-finger stack and sat inside the grown stack's b
  track. Fix: trunks re-placed from the printed spans; M1 and M3 as two 16 um fingers each.
- **Gate contacts on 0.15 um gates** (licon.1, licon.8, licon.8a, npc.2 in bootsw and int1sw).
  Cause: the strip generator put a contact on every gate bar, and a 0.15 um gate cannot hold a
  0.17 um contact. Fix: a gate gets its own contact only when it is 0.33 um long or more; shorter
  gates reach the stub through the poly bar (bootsw), or the bar is widened past the contact
  (int1sw).
- **LVS short between bt and vdd in bootsw.** Two track zones at the same height merged their
  tracks; each zone checked only its own levels. Fix: one zone across both n-wells.
- **m3.3cd, via2.5, m3.6, m4.4a, m3.2.** A MIM bottom-plate extension 0.3 um from a trunk (0.4
  needed); a trunk end 5 nm from a via1 taking the wrong end enclosure; via-stack pads and
  landings under the minimum area or too close at a 0.7 um pitch. Fixes: trunk moved, each track
  end takes the larger need, 0.4 x 0.8 um pads, 0.4 um met3 and 0.5 um met4 landings.
- **gnp shorted to gpp in int1sw** through a tall met2 pad under a via stack; **vdd open** between
  int1sw's north and south switch groups. Fixes: the pad along its own track; a vdd line in each
  outer channel.
- **bootsw's on-resistance 1.27 kOhm at ss_hot when first drawn.** The ringed 28 um^2 n-well on
  bt put 6 fF of junction capacitance on the boosted node. Fix: small wells with a single tap bar
  (1.187 kOhm). Still over the project's own 1.0 kOhm row. Cause: about 18 fF on g and bt against
  Cb's 71 fF kept g - in at 1.30 V at ss_hot. Fix: Cb about 140 fF (6.4 x 10.4 um, as tall as the
  cell, which grows 0.6 um wide and 0.5 um high; its top plate now reached by a met4 strap near
  its top edge): 0.947 kOhm at ss_hot, 0.36 to 0.62 kOhm at the other corners (bootsw_ron,
  extracted), g - in 1.43 V at ss_hot.
- **The dummy's ckb track ran beside g** in the first drawing of Mdn: a new met2 track in the
  wells' zone beside g's, and Mdn's gate stub under the g trunk, put 0.67 fF from ckb on g
  (0.05 fF before) and g dipped 4.9 mV below vss at ff_hot (Mct's |Vgs| 1.9849 V, sw_ron,
  extracted). Fix: ckb's track at the zone's lower edge, beside vdd only, and the g trunk moved off
  the stub (0.16 fF; Mct's |Vgs| 1.9828 V).
- **xp ran between the p1 and p2b tracks in int1** (11.4 and 10.2 fF extracted), and the two
  halves were not mirrored (outn 5 fF more to vss than outp). Fix: the halves mirrored, a net and
  its twin on one track, no clock beside an analog node and only supplies beside xp and xn (4.1
  and 2.5 fF; halves within 1.2 fF).
- **Import cycle between the drawing script and int1sw's module.** Fix: the dispatch imports the
  module only when it draws int1sw.
- **The drawing scripts imported each other in a circle** (draw.py, int1.py and int1sw.py). Fix:
  the drawing primitives (layers, devices, vias, Cell) in layout/primitives.py, ota1 and bootsw
  in their own modules, and draw.py the script that draws them; the four GDS compare equal
  before and after.

## The model of the loop (model/; design review, findings R5, R8, R18, R19)

- **The ideal loop picked decisions by rounding.** On a rational DC input (+0.3 FS) the exact loop
  lands on s = 0 in 5,050 of 101,000 cycles, where float rounding left |s| of 1e-13 to 1.4e-8 V
  and chose the sign: y1 swung 0.280 V and y2 0.080 V. Fix: |s| under 1 uV on y1's scale decides
  +1 (model/loop.py, TIE; several hundred times under the adder's kT/C and the comparator's
  offset); the ideal loop then swings 0.300 V and 0.076 V, the design review's figures, and its
  DR is 104.0 dB and SNDR 98.1 dB (tests/test_model_loop.py).
- **The kit's MIM subcircuit ignores MF.** sky130_fd_pr__cap_mim_m3_1 takes w, l and mult, and
  mult enters only its mismatch term; an instance with MF=5 is one unit in ngspice (an .ac of a
  10 x 10 um MIM at tt: MF=5 drew the current of one unit, m=5 five times it). Every cell writes
  MF=1 and places one instance a unit, so no circuit was wrong; the model's capacitor reader
  multiplies by ngspice's m only, and the slip is the circuit fault int2sw_ci2_as_mf5.
- **y2 lost 3.9% of itself a cycle** (the model bench's int2_tran block run at tt, Ci2 0.5 pF,
  addnet with l2 on Xl2y's in side; 6.2% with y2 on the in side, as committed), and the model's
  dynamic range was 84.8 dB at tt against 86 dB. Cause, read from the same deck every 2 ns
  about the end of phase 1: as p1 and p1a fall together, y2 and x2 float on Ci2 and both drop
  about 0.1 V within 2 ns; the drop is about 5.5% of (y2's level + 0.88 V) on each half, so the
  halves differ by 5.5% of y2: the bootstrapped gates of Xop and Xl2y, which swing by the level
  plus VDD, kick the floating pair, and x2's reset at p2 keeps the difference. It behaves as a
  fixed 20 fF reset each cycle: doubling Cs2 and Ci2 halved it (2.1% a cycle). The model without
  this leak reads 89.6 dB at tt. Attempts, each a model bench run: 1, l2 on Xl2y's in side
  (R19): 6.2% to 3.9% a cycle at tt, but adder_weights fell under 2 at ss_cold and the change
  was taken back (see R19 below); 2, Cs2 and Ci2 doubled (0.2 and 1 pF): tt 88.51 dB, ss_hot
  88.12 dB, ff_hot 85.39 dB (leak 3.2%); 3, three times (0.3 and 1.5 pF, int2sw's 0.3 pF unit,
  y2 on Xl2y's in side): tt 87.88 dB, ff_hot 87.13 dB (leak 2.2% at both). INT2's loop at tt
  after the change: 85.3 degrees (int2_loop, schematic).
- **What limits the model's dynamic range.** At ff_hot after the change (model bench, one term
  turned off at a time, the same seed): ota1's noise (an estimate from .noise) costs 3.5 dB, y2's
  leak 2.5 dB and y1's 1.3 dB; without any noise the loop reads 90.4 dB, and the ideal loop 104.0.
- **A post has no header file.** signoff sets SIGNOFF_HEADER for a deck's post, but in the run's
  folder the file it names is not written: the header is in the deck (run.sp), ahead of
  `.include cells.spice`. The agreement post takes those lines of its own run's deck.
- **The conversion's netlist holds no ota1.** int1 is extracted flat, so the post's ota1_dc block
  run found no ota1 subcircuit (ngspice: unknown subckt). Fix: conv and conv_tt place one ota1
  with every port on ground, so that signoff gives their runs the extracted ota1 as the model
  bench has it; it draws no current and takes no part in the conversion.
- **conv_tt's power counted the bench's own inverters and netted sunk power.** The kit inverters
  that drive clk and load bs ran from vdd, and vcm's and the references' powers were summed with
  their signs. Fix: the two inverters on vddb, a source of the bench's own, and each source's
  average power counted by its magnitude; power_vdd_uw, power_refs_uw and power_vcm_uw printed.
- **INT1's steps down fell short at ss_cold in the model's int1 run.** The block run (no DAC:
  both references at vcm, d held at 1, the input alone making the steps) read its steps down at
  64% of c1 u (-2/3 V differential) and 70% (-1/3 V), its steps up at 97%, and 98.7% both ways at
  tt (extracted int1); the fit's residual was 8.9 mV and the model, fed a held y1 that the fit
  made grow 0.085% a cycle, read 4 dB. With the references at their own levels and D from the
  bench, the fit's residual was 0.8 mV and it read a loss of 0.9% a cycle, the regressors nearly
  in line (D follows y1's sign). Cause, as the runs show it: vrefn reaches its plate through a
  plain nfet (int1sw's Xrnp, Xrnn), which at vcm has only VDD - vcm of gate drive, 0.81 V at
  ss_cold; the loop puts vrefn at vcm - 0.4 V (1.2 V of drive). Fix: in the block run d follows
  the step's sign, so that the nfet only raises its plate to vcm: the steps then read 96.2% up
  and 97.3% down at ss_cold (fit residual 270 uV) and 98.6% both ways at tt (33 uV); the model
  takes their common share (3.2% still to come at ss_cold, 1.4% at tt), since up and down here
  take different reference paths where the loop's steps take both, and a fit whose rms residual
  is more than 1 % of the rms step it fits fails the run.
- **The CI run of 7574148 ended SIGNOFF FAIL on its two planted faults**, with every failed row
  on the open items. adder_y2_uncrossed's patch no longer applied: addnet's comment above the
  lines it changes had grown (R19). int2sw_ci2_as_mf5 was aimed at dynamic_range, which fails
  without the fault at ss_cold, so it could catch nothing. Fix: the patch made again against
  addnet as it stands, and the MF fault aimed at sndr (met at every corner without it; 61.6 dB
  at tt with it, a model bench run on a patched copy). The same run took 94 minutes: conv_tt
  4744 s beside the five conv runs (3282 to 3882 s), the model bench 4.6 to 9.3 minutes a corner
  and the agreement posts 4 to 6 minutes; the benches' summed run time was 640 minutes (open
  item speed_conv_ff_cold).
- **The faults check after the fix, on a clean clone of a9a6b26** (`signoff run
  signoff/metermodulator.toml --only faults`). Each fault's own run failed the row it is aimed
  at: adder_y2_uncrossed took adder_weights to -2.52 to -2.44 at every corner; under
  int2sw_ci2_as_mf5 the model read sndr 60.98 to 62.63 dB at three corners (limit 78 dB) and
  gave no value at two, where int2's steps with c2 = 1 no longer fit the model's equation
  (residual 1.07 and 1.85 mV, over the 1 mV bound). signoff's verdict on the faults also needs
  its clean baseline of every row, the conversions included (about 80 minutes); that run was
  stopped unfinished when the session's time ran out, so the verdict is not in, and no whole CI
  run of a9a6b26 or later has been made.
- **The CI run of 92ccf48 (99 minutes) ended SIGNOFF FAIL on the fault int2sw_ci2_as_mf5
  alone**; adder_y2_uncrossed was caught. Under the MF fault the model bench gave no value at
  ss_cold and ss_hot, so sndr went from pass to no value there, not to fail. Cause: the model's
  check that int2's steps follow its equation was a fixed 1 mV of rms residual, sized on the
  designed steps (46 mV rms); with c2 = 1 the steps are five times that (228 mV rms) and the
  residual 1.85 mV, 0.8 % of them, so the equation held but the check turned the run away. Fix:
  the bound is now 1 % of the rms ideal step the fit describes, for int1 and int2 alike (0.67 mV
  on int1's steps and 0.46 mV on int2's, both under the old 1 mV; the design's runs fit within
  0.4 %, the mid-rail reference-switch failure left 13 %). Model bench runs after the fix
  (`signoff sim ... model`, schematic): the design at ss_cold unchanged (dr_db 83.21, sndr_db
  81.85); a copy with the fault's patch at ss_cold sndr 61.58 dB, at ss_hot 60.93 dB (limit
  78 dB), with fit residuals 1.85 and 1.07 mV on 228 mV steps.
- **The CI run of 2378948 (`.ci/run` on a clean clone, 8 cores, empty HOME) exited 0 after 85
  minutes**: SIGNOFF PASS for ota1, bootsw, int1 and int1sw, SIGNOFF OPEN for metermodulator
  (37 of 46 rows passed, every failed row on the open items; both planted faults caught, each
  taking its row from pass to fail). The worst figures are those of the CI run of 7574148 row
  for row. conv took 2929 to 3769 s a corner and conv_tt 4251 s, all six side by side; the
  benches' summed run time, read from the file times of their run folders, was about 520
  minutes. Both run times stay over their limits (open item speed_conv_ff_cold).
- **The fit's window in one place.** The check that a block's steps follow the model's
  equation took its rms step from its own slice of the ideal steps, a second copy of the window
  that fit_steps fits. Fix: fit_steps returns the rms ideal step over the cycles it fits, and the
  check and the printed source lines (now with the residual as a share of that step) use it. Model
  bench at ss_cold after the change (`signoff sim ... model --corner ss_cold`, schematic): dr_db
  83.21, sndr_db 81.85, as before; int1's residual 270.1 uV, 0.40 % of its rms step.
- **The CI run of 6af36f9 (`.ci/run` on a clean clone, 8 cores, empty HOME) exited 0 after 96
  minutes**: SIGNOFF PASS for ota1, bootsw, int1 and int1sw, SIGNOFF OPEN for metermodulator
  (37 of 46 rows passed, every failed row on the open items; both planted faults caught). Every
  figure in its report equals that of the CI run of 2378948. conv took 3007 to 4131 s a corner
  (ff_cold the longest) and conv_tt 4657 s, all six side by side; the model bench 5.0 to 6.8
  minutes a corner and each agreement post 4.8 to 7.7 minutes. The benches' summed run time,
  read from the file times of each run folder (first file to last, the conversions' posts
  included), was about 600 minutes (conv 320, conv_tt 83, comp_t 60, offset_t 60, model 30).
  The last four CI runs (7574148, 92ccf48, 2378948, 6af36f9) took 85 to 99 minutes; both run
  times stay over their limits (open item speed_conv_ff_cold). The README now names this run
  alone, its figures checked row by row against this run's reports; the runs before it are
  here.
- **The CI run of c2692d9 (`.ci/run` on a clean clone, 8 cores, empty HOME) failed, exit 2, after
  109 minutes.** What failed: conv_tt (tt) and conv at ff_cold had not finished after their
  90-minute time-out, so conversion_tt, conversion, integrator_swing, agreement, agreement_tt,
  power, the decision counts and y1_cm and y2_cm had no value there (SIGNOFF FAIL for
  metermodulator; the four drawn cells' configurations passed, and both planted faults were
  caught). The commits since 6af36f9 change documents only, and every bench ran slower than in
  that run: conv 4612 to 5059 s at the other four corners (3007 to 3397 s there), the model
  bench 40.6 minutes summed over its corners (30.0), offset_t 80.2 (60.3), by run-folder file
  times. Cause: the conversions have no margin against their time-out (conv_tt took 78 of its
  90 minutes in the green run), so a slower machine fails them. Part of the load is the
  project's own: the model bench and the conversions' agreement posts each start up to three
  ngspice runs at once (model/blocks.py, MAX_PARALLEL), which signoff's count of cores does not
  see, beside the six conversions and the comparator's and the offset's samples. Fix: not made;
  the conversions' speed is the open item speed_conv_ff_cold, and until it is met a CI run can
  time out on a slow machine.
- **The CI run of 26a81d4 (`.ci/run` on a clean clone, 8 cores, empty HOME) exited 0 after 87
  minutes**, with the time-step guide by supply over every phase edge: SIGNOFF PASS for ota1,
  bootsw, int1 and int1sw, SIGNOFF OPEN for metermodulator (37 of 46 rows passed, every failed row
  on the open items; both planted faults caught). conv took 2550 to 4154 s (ff_hot the shortest,
  ss_cold the longest; ff_cold 2818 s against 4131 s in the run of 6af36f9) and conv_tt 3608 s
  (4657 s); each agreement post 4.5 to 6.5 minutes, the model bench 5.6 to 7.8 minutes a
  corner. The benches' summed run time, by run-folder file times, was about 550 minutes (conv 297
  with its posts, conv_tt 66, comp_t 59, offset_t 47, model 34). Figures that moved against the
  run of 6af36f9: agreement 0.010 FS at ss_cold to 0 at every corner; y1_cm's worst 30.3 mV
  (ff_cold) to 21.8 mV (ss_cold), y2_cm's 36.0 mV (ss_cold) to 35.7 mV (ff_cold); conversion
  0.0095 to 0.0099 FS at ss_cold; offset_t's mean 0.11 to -0.23 mV and sigma 1.11 to 1.96 mV
  (10 samples at tt; its deck runs on the guide too, now over p2d's fall at tt). The decision
  records (tools/decisions.py on each run's decisions.txt): 0 of 200 against the sign of s
  outside +/-2 mV at tt, ss_cold, ff_cold and ff_hot, 0 of 300 in conv_tt, 2 of 200 at ss_hot
  (above). Both run times stay over their limits (open item speed_conv_ff_cold).

- **The CI run of 44ea3da (`.ci/run` on a clean clone, 8 cores, empty HOME) exited 0 after 67
  minutes**, the first inside the 80-minute limit, with the decimator and its two benches and the
  guide's spacing by supply: SIGNOFF PASS for ota1, bootsw, int1 and int1sw, SIGNOFF OPEN for
  metermodulator (42 of 46 rows passed, every failed row on the open items; the three planted
  faults caught, 704 s). The spec check took 3270 s: conv 1714 (tt) to 2611 s (ss_cold), conv_tt
  2532 s, each agreement post 4.9 to 7.8 minutes; conv at ff_cold and ff_hot, still at 0.5 ns,
  took 2399 and 2174 s against 3640 and 3453 s in the run of ed68650, with less load beside them.
  The benches' summed run time, by run-folder file times, was 432 minutes (about 550 before):
  conv 218, comp_t 49, conv_tt 48, offset_t 43, model 29, sinc3_flow 3.7. Figures that moved
  against the run of ed68650: conversion at ss_cold 0.0099 to 0.00013 FS (the worst now 0.00028
  FS at tt), y1_cm's worst 21.8 mV (ss_cold) to 20.9 mV (tt), headroom 0.536 to 0.554 V (ss_cold),
  power 73.3 to 73.5 uW, offset_t's mean -0.23 to -0.34 mV and sigma 1.96 to 2.78 mV (its deck runs
  on the guide, now at 1 ns at tt); the decision records: 0 against the sign of s at tt, ss_cold,
  ff_cold, ff_hot and in conv_tt, 3 of 200 at ss_hot (|s| 2.05 to 2.20 mV, the same cycles as the
  signoff sim run). The decimator's rows: failures 0 of 363 words, reset_unknowns 0, violations 0,
  setup slack 8.912 ns, hold slack 0.149 ns, as in the runs before it.

- **The CI run of 680c2a3 (`.ci/run` on a clean clone, 8 cores, empty HOME) exited 0 after 68
  minutes**, after commits of documents and the open items' text only: the same verdicts and the
  same failed rows as the run of 44ea3da (42 of 46; three planted faults caught, 655 s); conv took
  1981 (tt) to 2645 s (ss_cold) and conv_tt 2779 s; the benches' summed run time 438 minutes.

## The decimator (rtl/sinc3.sv, its benches sinc3_tb and sinc3_flow)

- **The sinc3's bench compares words with the model's own filter, not with a copy of the RTL.**
  model/sinc3.py builds the 766 coefficients as three boxcars of 256 ones convolved and makes
  each word by a direct convolution (int64); the RTL computes it with integrators and combs that
  wrap modulo 2^26. The alignment (two edges through the reset synchroniser, three edges from the
  newest sample to the word) is a constant of the model that the bench reads, not searched for.
  Slips tried on scratch copies while writing the bench, each caught: a latency of 2 in place of
  3 (328 of 363 words wrong), one synchroniser flop (363 wrong, and x from bs getting in), bs
  mapped to 0/+1 (350), the second comb's delay from the wrong word (353), dvalid one clock too
  long (712 failures), dout not reset (13,598 unknown bits), a synchronous-only reset (54). The
  planted one, the third comb's delay register one bit short, makes 118 of 363 words wrong: only
  words after a second-comb output outside 25 bits move, so the tone and the DC segments catch
  it and the seeded random segment does not.
- **Icarus 12 (/usr/bin) cannot initialise a whole unpacked array in its declaration**; the
  bench's reset timings are functions, so it runs under Icarus 12 and 13 alike.
- **The stock flow read the SDC's -period 1000 (ns) as picoseconds for ABC**, which then mapped
  for a 1 GHz clock. Fix: ABC_CLOCK_PERIOD_IN_PS = 1000000 in flow/config.mk (and ABC_AREA).
- **SDC_FILE is unset by the flow's clock-tree step**, so the post-CTS hook (flow/post_cts.tcl),
  which sources the SDC again with the tree built (port budgets from the registers' mean clock
  arrival), finds it under SINC3_SDC.
- **The router's 5_route_drc.rpt is empty when routing is clean**, so an empty or missing report
  could read as 0: flow/sinc3_flow.sh requires the report to exist and its count to equal the
  route log's last "Number of violations".
- **The flow's 6_final.spef is at nominal RC**: the script extracts each corner again with the
  kit's maximum (slow) and minimum (fast) OpenRCX rules; against the nominal SPEF the slacks
  moved by at most 46 ps. openroad reports a Tcl error as `Error:`, not `[ERROR`: the script
  checks the exit status and both.
- **What sets the slacks** (sinc3_flow, signoff sim in the working tree before the CI run): the
  worst setup slack, 8.91 ns, is rst_n's path to the synchroniser's clear pins, bounded at 10 ns
  by the constraints (the reset is asynchronous: no recovery check against a clock it has no
  relation to); the clocked paths have hundreds of ns (bs into the first integrator 390 ns at the
  slow corner). The worst hold slack, 0.149 ns, is the synchronised reset's removal check at the
  fast corner, with the flow's hold margin at 0.1 ns.
