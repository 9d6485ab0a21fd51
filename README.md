# metermodulator

A second-order, single-bit, discrete-time delta-sigma modulator on SKY130 (sky130A, regular
1.8 V devices), for the measurement channel of an industrial process transmitter: 86 dB of dynamic
range in a 1.95 kHz band at a 1 MHz clock (OSR 256), from a 1.62 to 1.98 V supply over -40 to
125 C. Its first integrator uses the output swing-enhanced gain-boost inverter: an inverter with
cascodes whose gates are driven by folded-cascode boosters through level-shift branches, so that
regular-threshold nfet_01v8 and pfet_01v8 devices keep a wide output swing.

Everything is hand-written ngspice SPICE of the kit's devices: a bias cell (1 uA in), a
non-overlapping clock generator, bootstrapped switches, the pseudo-differential first integrator
with auto-zero and capacitive common-mode feedback, a second integrator on a plain cascode
inverter, a passive charge-sharing adder, and a StrongARM comparator with an SR latch.

```
 vin ─►[bootstrapped switches]─► INT1 ──y1──► INT2 ──y2──┐
                          (gain-boost inverter)  │  (cascode inverter)  │ y2 crossed
                                                 └──────► ADDER ◄────────┘
 DAC: Cs1's bottom plate to vrefp or vrefn by D          │
                                    COMP (StrongARM + SR latch) ─► bs = D
 BIAS: 1 uA in, every bias line out        CLKGEN: non-overlapping phases from clk
```

y1[n] = y1[n-1] + c1 (u[n] - v[n-1]), y2[n] = y2[n-1] + c2 y1[n-1], v[n] = sign(a1 y1[n] + a2 y2[n]),
with c1 = 1/4, c2 = 1/5 and the adder's weights in the ratio 2.5, so that the noise transfer
function is (1 - z^-1)^2.

## Results

Every figure is a transistor-level ngspice run through the decks that `signoff run` judges, or
the loop model (`model/`) with its parameters from block runs that its bench makes at the same
corner. The drawn cells (ota1, bootsw, int1sw and int1, which holds the other three) are simulated
from their extracted netlists (Magic, capacitance only) wherever a bench places them; every other
block (bias, clkgen, int2, the adder with its shared bootstrap drivers, the comparator) from its
schematic. "View" says which: *extracted* where the figure's block is drawn, *loop* for the whole
modulator (drawn cells extracted, the rest schematic), *schematic* where the block is not drawn,
*model* for the loop model. "Worst" is the worst of the corners run: tt (1.8 V, 27 C), ss_cold
and ss_hot (1.62 V, -40 and 125 C), ff_cold and ff_hot (1.98 V); the decimator's rows (*logic*)
run once, with no corner: Icarus on the RTL, and the kit's stock OpenROAD flow, whose script times
the routed block at the slow and the fast Liberty. The figures come from the CI run of commit
44ea3da (`.ci/run` on a clean clone, 8 cores, 67 minutes; SIGNOFF PASS for bootsw, int1, int1sw
and ota1, SIGNOFF OPEN for metermodulator with every failed row on the open items and all three
planted faults caught); the history of earlier runs is in the design notes (`doc/notes.md`).
**The datasheet, `doc/datasheet.md`, gives every row at every corner (least, typical, greatest),
the model's parameters, power by block, the areas, the decimator and the main curves.**

| row (specification) | limit | worst figure | at | bench, view | status |
|---|---|---|---|---|---|
| conversion_tt: \|mean + 0.5\|, 300 cycles | at most 0.02 FS | 0.00003 FS | tt | conv_tt, loop | met |
| conversion: \|mean - 0.3\|, 200 cycles | at most 0.03 FS | 0.00028 FS | tt | conv, loop | met at every corner (0.00013 to 0.00028 FS) |
| integrator_swing: least headroom of y1, y2 | at least 0.3 V | 0.554 V | ss_cold | conv, loop | met at every corner (0.554 to 0.732 V); y1 swings 0.29 to 0.32 V and y2 0.071 to 0.090 V differential, against the ideal loop's 0.30 and 0.076 V |
| ota1_gain: 0.3 V to VDD-0.3 V, 20 mismatch samples | at least 60 dB | 105.29 dB | tt | ota1_dc, extracted | met |
| ota1_gain_wide (stretch): 0.2 V to VDD-0.2 V | at least 60 dB | 44.5 dB | ff_hot | ota1_dc, extracted | missed (stretch) |
| ota1_stability: INT1 loop, differential and common mode | at least 50 deg | 80.84 deg | ff_cold | int1_loop, extracted int1 | met |
| ota2_stability: INT2 loop | at least 50 deg | 84.4 deg | ff_cold | int2_loop, schematic (its bootsw extracted) | met |
| power at 1.8 V, 27 C | at most 120 uW | 73.5 uW (supply 71.5, references 0.70, vcm 0.75) | tt | conv_tt, loop | met |
| dynamic_range: -60 dBFS tone, full-scale sine over in-band noise and distortion | at least 86 dB | 83.21 dB | ss_cold | model | missed at ss_cold (pending); tt 88.10, ss_hot 88.75, ff_cold 87.22, ff_hot 87.19 dB |
| dynamic_range_90 (stretch) | at least 90 dB | 83.21 dB | ss_cold | model | missed (stretch) |
| sndr: -6 dBFS at 490 Hz | at least 78 dB | 81.65 dB | ff_hot | model | met at every corner (81.65 to 83.09 dB) |
| agreement: \|model mean - transistor mean\|, conv's 200 cycles | at most 0.02 FS | 0 FS | every corner | conv and its post, loop and model | met |
| agreement_tt: the same over conv_tt's 300 cycles | at most 0.02 FS | 0 FS | tt | conv_tt and its post, loop and model | met |
| decimator_bench: words that differ from the model's (363 words, five segments) | 0 | 0 | no corner | sinc3_tb, logic (Icarus) | met |
| decimator_reset: output bits x or z from the first reset on | 0 | 0 | no corner | sinc3_tb, logic (Icarus) | met |
| decimator_routed: detailed-route DRC, antenna and unrouted nets | 0 | 0 | no corner | sinc3_flow, stock OpenROAD flow on sky130hd | met |
| decimator_setup_slack: worst of the slow and fast Liberty, 5% derate | at least 0 ns | 8.912 ns (rst_n's 10 ns bound; clocked paths 390 ns and more) | slow | sinc3_flow, routed, RC extracted | met |
| decimator_hold_slack: the same | at least 0 ns | 0.149 ns (the synchronised reset's removal) | fast | sinc3_flow, routed, RC extracted | met |

The drawn cells' own configurations (kind analog: KLayout and Magic DRC, netgen LVS, rows on the
extracted netlist):

| configuration | DRC, LVS | rows on the extracted netlist | area | layout fault |
|---|---|---|---|---|
| ota1.toml | 0 errors, match | gain 94.7 dB worst (ff_hot), 105.29 to 109.03 dB in 20 samples at tt | 1,684.8 um^2 | a finger typed on gn3: caught by LVS |
| int1.toml | 0 errors, match | stability 80.84 deg worst (ff_cold, common mode; Cb held at the loop's voltage) | 48,138 um^2 | a missing via3 where the side channels turn: caught by LVS |
| int1sw.toml | 0 errors, match | Ci1/Cs1 3.9979 to 3.9983 both sides, all corners | 20,853 um^2 | a Ci1 unit on the other side's y1: caught by LVS |
| bootsw.toml | 0 errors, match | on-resistance 0.947 kOhm worst (ss_hot) against the project's 1.0 kOhm | 251.7 um^2 | none |

The first integrator as drawn (`make layout-plot`; doc/plots/int1_layout.png): int1sw's
common-centroid capacitor array in the middle, the two ota1 halves above it (one the mirror of
the other), a column of six bootstrapped switches on each side.

![int1 layout](doc/plots/int1_layout.png)

The project's own rows and figures shown but not locked:

| row | limit | worst figure | at | bench, view |
|---|---|---|---|---|
| loop_missed_decisions: pc pulses that do not regenerate | 0 | 0 | every corner | conv, conv_tt, loop |
| loop_latch_upsets: cycles in which bs crosses VDD/2 after the decision | 0 | 0 | every corner | conv, conv_tt, loop |
| y1_cm, y2_cm: integrators' common mode against vcm | 50 mV | y1 20.9 mV (tt), y2 35.7 mV (ff_cold) | | conv, loop |
| comp_missed, comp_decisions: comparator on the adder network, +/-1 mV | 0 | 0 missed, 0 wrong | every corner | comp_t, schematic (the adder's bootsw extracted) |
| comp_missed_mismatch, comp_offset_sigma: 10 samples at tt | 0; shown | 0 missed; offset sigma 11.7 mV | tt | comp_t, schematic (the adder's bootsw extracted) |
| offset_mean, offset_sigma (shown): input-referred offset after auto-zero, 10 samples | none | -0.34 mV mean, 2.78 mV sigma (they move with the time-step guide: open items) | tt | offset_t, loop |
| adder_weights: y2's weight over y1's | 2 to 3 | 2.44 | ss_cold | adder_t, schematic, its bootsw extracted (y2's held loss from Ca2's switches, y2_hold_step_pct, printed) |
| int1_noise_dr (shown, an estimate): DR implied by INT1's noise and kT/C | 89 dB | 87.95 dB (missed) | ff_hot | int1_noise, extracted int1 |
| ota1_gain_corners: ota1 gain at every corner | 60 dB | 94.7 dB | ff_hot | ota1_dc, extracted |
| ota1_gain_hot_mismatch (shown): 20 samples at ss_hot and ff_hot | 60 dB | 91.2 dB | ff_hot | ota1_dc, extracted |
| bias_current: current into ibias against 1 uA (1 uA with 100 MOhm across it) | within 2% | +1.41% | ff_hot | ota1_dc |
| int1_boot_drive: gate drive of the closed switches, Cb held at the loop's voltage | 0.9 VDD | 0.806 VDD (missed at every corner, pending; two attempts in doc/attempts/, not adopted) | ff_hot | int1_loop, extracted int1 |
| int2_boot_drive: the same, Cb held at VDD | 0.9 VDD | 0.971 VDD | ff_hot | int2_loop, schematic (its bootsw extracted) |
| az_stability: each OTA's auto-zero loop, phase 1 | 50 deg | 73.7 deg | ss_cold | az_loop, extracted int1 |
| boost_n_margin, boost_p_margin (shown): worst over every crossing, int1 held in phase 2 | 60 deg | 59.92, 59.69 deg (missed) | ff_cold | ota1_boost, extracted int1 |
| int1_settling (shown): step left at 460 ns | 100 ppm | 126.1 ppm (missed; 3.5 ppm at ss_cold, 4.3 ppm at tt): at ff_hot the step is over by 0.5 us and the rest is a drift of the held phase | ff_hot | int1_step, loop |
| boot_stress_steady, bootdrv_stress_steady: largest device voltage, steady | 1.0 VDD | 1.0 VDD | ss_cold | sw_ron, bootdrv_t |
| boot_stress_edges, bootdrv_stress_edges: largest device voltage, edges | 1.98 V | 1.9833 V, 1.9830 V (missed, pending, three attempts in doc/attempts/): sw_ron's and bootdrv_t's clock lines; exceeded by more in the running modulator at the fast corners (failing) | ff_hot | sw_ron (extracted bootsw), bootdrv_t |
| clk_gap12, clk_gap21: non-overlap | 5 to 30 ns | 7.20 ns | ff_cold | clkgen_t, schematic |
| clk_pc_before_p2h, clk_p2h_before_p1a: the adder's plates held through the decision | 0.5 ns, 2 ns | 1.41 ns, 5.38 ns | ff_cold | clkgen_t, schematic |
| comp_delay: 1 mV decision | at most 20 ns | 2.30 ns | ss_cold | comp_t, schematic (the adder's bootsw extracted) |
| ota2_gain (shown): vcm +/- 0.4 V | none | 76.3 dB | | ota2_dc, schematic |

The loop's run time, in the CI run of 44ea3da: a 251-cycle conv run took 1714 s (tt) to 2611 s
(ss_cold) and conv_tt (351 cycles) 2532 s, as printed by each run, all six started together beside
the other benches; each agreement post took 4.9 to 7.8 minutes and the model bench up to 6.2
minutes a corner (run-folder file times). The time-step guide's spacing now follows the supply
too, 1 ns at 1.62 and 1.8 V and 0.5 ns at 1.98 V (design notes, Speed): conv_tt and conv at tt
and at the slow corners took 29 to 44 minutes against 60 to 80 in the CI run of ed68650. The whole
CI took 67 minutes, inside its 80-minute limit (87 and 96 minutes in the runs of 26a81d4 and
ed68650); the benches' summed run time, read from the file times of their run folders, was 432
minutes, over the 200 a 2-core machine allows, and each conversion took over the 20 minutes aimed
at for any bench: both stay on the open items (speed_conv_ff_cold).

## Commands

    make test          # the acceptance check: the measurement code's tests, the drawn cells' GDS,
                       # then signoff run, whole, on each configuration in signoff/
    make layout        # draws ota1, bootsw, int1sw and int1 into build/gds/ (never committed)
    make layout-plot   # redraws the committed layout pictures in doc/plots/
    make solver-check  # the solver check of the design review's finding R13 (over an hour)
    make demo          # the modulator at tt on +0.3 FS: build/demo/demo.png (y1, y2, bitstream)
    make plots         # the datasheet's curves in doc/plots/ (make plots-model: the model's alone)
    make flow          # the decimator through the stock OpenROAD flow into build/flow/
    make flow-plot     # the routed decimator's picture, doc/plots/sinc3_routed.png

`make sim-BENCH CORNER=ss_cold` runs one bench at one corner while designing. CI (`.ci/run`)
installs what it needs, prints the open items in `signoff/pending` and then runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`): it
runs the benches at every corner of the specification and holds each figure to the locked limits
in `signoff/metermodulator.limits.toml`, `signoff/ota1.limits.toml` and `signoff/int1.limits.toml`. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, each with its reason and best figure; nothing on that list is signed off.

The last CI run on record, of commit 44ea3da on a clean clone of 8 cores (67 minutes), exited 0:
SIGNOFF PASS for ota1, bootsw, int1 and int1sw, and SIGNOFF OPEN for metermodulator (42 of 46
rows passed): every row that failed there is on the open items (dynamic_range at ss_cold, 83.21
dB; int1_boot_drive; boot_stress_edges and bootdrv_stress_edges), and the three planted faults
(adder_y2_uncrossed, int2sw_ci2_as_mf5, sinc3_d3_short) were caught. The CI runs of 26a81d4 and
ed68650 before it took 87 and 96 minutes, and that of c2692d9 (109 minutes) failed, exit 2, when
conv_tt at tt and conv at ff_cold ran past their 90-minute time-out. The earlier runs are in the
design notes (The model of the loop).
Only SIGNOFF PASS is signed off.

## Layout of the project

- `cells/`: one block a file (bias, clkgen, bootsw, bootdrv, bootpass, ota1, int1sw, int1, ota2,
  int2sw, int2, adder, addnet, comp, and the top, metermodulator). Leaf blocks hold devices; int1,
  int2, addnet and the top hold instances. Ports and phases: `doc/interfaces.md`.
- `benches/`: plain ngspice decks, each printing `name = number` for its figures.
- `model/`: the loop model (numpy and scipy): `loop.py` (one update a cycle, each non-ideality a
  term), `blocks.py` (the block runs that give its parameters at a corner, and their decks in
  `model/decks/`), `spectrum.py` (DR and SNDR), `bench.py` (the bench `model`) and `agree.py`
  (the conversion benches' agreement post), `sinc3.py` (the decimator's reference) and
  `sinc3_tb.py` (its bench).
- `rtl/`: the decimator, `sinc3.sv` (synthesisable SystemVerilog), and its Icarus bench
  `sinc3_tb.sv`, which `model/sinc3_tb.py` (the bench `sinc3_tb`) feeds with the model's
  bitstreams and the model's own words (`model/sinc3.py`, a direct convolution).
- `flow/`: the decimator's configuration and constraints for the kit's stock OpenROAD flow on
  sky130hd, and `sinc3_flow.sh`, the script (the bench `sinc3_flow`) that runs it and times the
  routed block at the slow and the fast Liberty.
- `signoff/`: the configurations, the locked copies of the limits, and the open items.
- `tests/`: the tests of the project's own code (`make unit`); `tests/cases/`, their small
  inputs, written by the project; `tests/faults/`, deliberate-bug patches that signoff applies to
  a copy of the project.
- `layout/`: the drawing scripts (klayout.db, every device placed and wired by hand):
  `primitives.py` (layers, devices, vias, the Cell), `ota1.py`, `bootsw.py`, `int1sw.py`,
  `int1.py`, and `draw.py`, the script that draws them; `plot_layout.py` draws the pictures.
- `tools/`: the project's own measurement code (decision records, the time-step guide's
  generator, the plots' scripts), tested by `make unit`.
- `doc/`: the datasheet (`doc/datasheet.md`), the design notes (`doc/notes.md`: failures met,
  causes, fixes, and the history of earlier runs), the review table (`doc/design_review.rst`),
  the interfaces (`doc/interfaces.md`) and the plots.
