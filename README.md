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

Every figure is a transistor-level ngspice run through the decks that `signoff run` judges. The
drawn cells (ota1, bootsw, int1sw and int1, which holds the other three) are simulated from their
extracted netlists (Magic, capacitance only) wherever a bench places them; every other block
(bias, clkgen, int2, the adder with its shared bootstrap drivers, the comparator) from its
schematic. "View" says which: *extracted* where the figure's block is drawn, *loop* for the whole
modulator (drawn cells extracted, the rest schematic), *schematic* where the block is not drawn.
"Worst" is the worst of the corners run: tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and
125 C), ff_cold and ff_hot (1.98 V). The figures come from the CI run of commit 17d6db9 (`.ci/run` on a clean clone, 8 cores, ending SIGNOFF OPEN for metermodulator and SIGNOFF PASS for bootsw, int1, int1sw and ota1), whose circuits, benches and configurations this tree keeps; its conv and conv_tt figures repeat, digit for digit, single runs of the same tree; the drawn cells' rows from the cells' own configurations in the same CI run.

| row (specification) | limit | worst figure | at | bench, view | status |
|---|---|---|---|---|---|
| conversion_tt: \|mean + 0.5\|, 300 cycles | at most 0.02 FS | 0.00005 FS (0.0137 FS in the CI run of ad72a4b, whose latched bit changed state at the start of phase 2 in 6 of 300 cycles) | tt | conv_tt, loop | met |
| conversion: \|mean - 0.3\|, 200 cycles | at most 0.03 FS | 0.0098 FS | ff_cold | conv, loop | met at every corner (0.0001 to 0.0098 FS) |
| integrator_swing: least headroom of y1, y2 | at least 0.3 V | 0.533 V | ss_cold | conv, loop | met at every corner (0.533 to 0.752 V); y1 swings 0.29 to 0.33 V and y2 0.068 to 0.109 V differential (widest at ss_cold), against the ideal loop's 0.30 and 0.08 V |
| ota1_gain: 0.3 V to VDD-0.3 V, 20 mismatch samples | at least 60 dB | 105.26 dB | tt | ota1_dc, extracted | met |
| ota1_gain_wide (stretch): 0.2 V to VDD-0.2 V | at least 60 dB | 44.5 dB | ff_hot | ota1_dc, extracted | missed (stretch) |
| ota1_stability: INT1 loop, differential and common mode | at least 50 deg | 79.98 deg | ff_cold | int1_loop, extracted int1 | met |
| ota2_stability: INT2 loop | at least 50 deg | 82.5 deg | ff_cold | int2_loop, schematic | met |
| power at 1.8 V, 27 C | at most 120 uW | 72.8 uW | tt | conv_tt, loop | met |
| dynamic_range, sndr, agreement, dynamic_range_90 | 86 dB, 78 dB, 0.02 FS, 90 dB | none | | model, agree | not built (pending) |

The drawn cells' own configurations (kind analog: KLayout and Magic DRC, netgen LVS, rows on the
extracted netlist):

| configuration | DRC, LVS | rows on the extracted netlist | area | layout fault |
|---|---|---|---|---|
| ota1.toml | 0 errors, match | gain 94.8 dB worst (ff_hot), 105.26 to 108.99 dB in 20 samples | 1,684.8 um^2 | a finger typed on gn3: caught by LVS |
| int1.toml | 0 errors, match (196 devices) | stability 79.98 deg worst (ff_cold) | 48,139 um^2 | a missing via3 where the side channels turn: caught by LVS |
| int1sw.toml | 0 errors, match | Ci1/Cs1 3.998 both sides, all corners | 20,853 um^2 | a Ci1 unit on the other side's y1: caught by LVS |
| bootsw.toml | 0 errors, match | on-resistance 0.947 kOhm worst (ss_hot) against the project's 1.0 kOhm (bootsw_ron, extracted; this row from the cell's own run after Cb grew to about 140 fF) | 251.7 um^2 | none |

The first integrator as drawn (`make layout-plot`; doc/plots/int1_layout.png): int1sw's
common-centroid capacitor array in the middle, the two ota1 halves above it (one the mirror of
the other), a column of six bootstrapped switches on each side.

![int1 layout](doc/plots/int1_layout.png)

The project's own rows and figures shown but not locked:

| row | limit | worst figure | at | bench, view |
|---|---|---|---|---|
| loop_missed_decisions: pc pulses that do not regenerate | 0 | 0 | every corner | conv, conv_tt, loop |
| loop_latch_upsets: cycles in which bs crosses VDD/2 after the decision | 0 | 0 (6 of 300 in conv_tt before the time-step guide covered phase 2's start) | every corner | conv, conv_tt, loop |
| y1_cm, y2_cm: integrators' common mode against vcm | 50 mV | y1 33.3 mV (tt 15.3, ss_hot 7.3, ff_cold 32.8, ff_hot 4.2; 98.0 mV at ff_cold in the CI run of 856656e, before the fix); y2 21.3 mV | ss_cold | conv, loop |
| comp_missed, comp_decisions: comparator on the adder network, +/-1 mV | 0 | 0 missed, 0 wrong | every corner | comp_t, schematic |
| comp_missed_mismatch, comp_offset_sigma: 10 samples at tt | 0; shown | 0 missed; offset sigma 11.6 mV | tt | comp_t, schematic |
| offset_mean, offset_sigma (shown): input-referred offset after auto-zero, 10 samples | none | 0.52 mV mean, 1.37 mV sigma | tt | offset_t, loop |
| adder_weights: y2's weight over y1's | 2 to 3 | 2.40 | ss_cold | adder_t, schematic |
| int1_noise_dr (shown, an estimate): DR implied by INT1's noise and kT/C | 89 dB | 87.9 dB (missed; 88.96 dB on the schematic) | ff_hot | int1_noise, extracted int1 |
| ota1_gain_corners: ota1 gain at every corner | 60 dB | 94.8 dB | ff_hot | ota1_dc, extracted |
| bias_current: current into ibias against 1 uA | within 2% | +0.14% | ff_hot | ota1_dc |
| int1_boot_drive, int2_boot_drive | 0.9 VDD | 0.932 VDD | ff_hot | int1_loop, extracted int1 |
| boot_stress_steady, bootdrv_stress_steady: largest device voltage, steady | 1.0 VDD | 1.0 VDD | ss_cold | sw_ron, bootdrv_t |
| boot_stress_edges, bootdrv_stress_edges: largest device voltage, edges | 1.98 V | 1.9833 V, 1.9830 V (missed, pending: Mcb's gate on the bench's ckb line; inside the cells 1.9828 V and 1.9827 V) | ff_hot | sw_ron (extracted bootsw), bootdrv_t (single runs after the dummy Mdn) |
| clk_gap12, clk_gap21: non-overlap | 5 to 30 ns | 7.20 ns | ff_cold | clkgen_t, schematic |
| clk_pc_before_p2h, clk_p2h_before_p1a: the adder's plates held through the decision | 0.5 ns, 2 ns | 1.41 ns, 5.38 ns | ff_cold | clkgen_t, schematic |
| comp_delay: 1 mV decision | at most 20 ns | 2.24 ns | ss_cold | comp_t, schematic |
| boost_n_margin, boost_p_margin (shown) | 60 deg | 89.7 deg | ff_hot | ota1_boost, extracted |
| int1_settling (shown, a stretch row): step left at 460 ns | 100 ppm | 131 ppm (missed; 3.6 ppm at tt, 3.2 ppm at ss_cold); at ff_hot the step is over by 0.5 us, and what is left is a drift of the held phase, 31 ppm/us (hold_drift_ppm_us), that a 500 ns phase has no time to show; its source is not found | ff_hot | int1_step, loop |
| ota2_gain (shown): vcm +/- 0.4 V | none | 76.3 dB | ss_cold | ota2_dc, schematic |

Simulation speed and CI time (design review, finding R11). The transistor loop (the drawn cells extracted) runs at about 0.12 cycles a second at tt with the CI's runs side by side (conv: 251 cycles in 2090 s), against the architecture's target of 5. By corner a 251-cycle conv run took 2090 s (tt) to 2791 s (ff_cold) in the CI run of 17d6db9, and conv_tt 3105 s. The time-step guide (design review, finding R13), now with a third window over the start of phase 2, costs about 1.2 times its former two windows' run time. The whole CI (`.ci/run` on a clean clone, 8 cores) took 3203 s, 53 minutes, over the 30-minute aim, and conv_tt ran 52 minutes and conv at ff_cold 47 against the 20-minute aim for any bench: both are on the pending list (speed_conv_ff_cold).

The solver check (design review, finding R13; `make solver-check`) compares the decisions of
conv_tt at the benches' settings with a run at reltol 1e-4, steps of at most 2 ns and the
time-step guide twice as dense. With the drawn cells (commit ba7deca) the benches' settings decided 4 of 300 against the sign of the adder's output s outside +/-2 mV, all with |s| under 5 mV, and the fine settings 0 of 300 (2247 s against 6474 s). Those runs had another fault of the solver's: the comparator's SR latch changed state within a 1 to 2.5 ns step at the start of phase 2, in 6 of 300 cycles of conv_tt (design notes, Decision path and the solver). With the guide's third window over that edge, the CI run of 17d6db9 decided 0 of 300 against s in conv_tt, 0 of 200 in conv at tt, ss_cold, ss_hot and ff_cold and 1 of 200 at ff_hot (s = -3.26 mV), with no latch upset at any corner. The fine-settings comparison has not been rerun with the third window.

## Commands

    make test          # the acceptance check: the measurement code's tests, the drawn cells' GDS,
                       # then signoff run, whole, on each configuration in signoff/
    make layout        # draws ota1, bootsw, int1sw and int1 into build/gds/ (never committed)
    make layout-plot   # redraws the committed layout pictures in doc/plots/
    make solver-check  # the solver check of the design review's finding R13 (over an hour)
    make demo          # the modulator at tt on +0.3 FS: build/demo/demo.png (y1, y2, bitstream)
    make plots         # the datasheet's curves in doc/plots/

`make sim-BENCH CORNER=ss_cold` runs one bench at one corner while designing. CI (`.ci/run`)
installs what it needs, prints the open items in `signoff/pending` and then runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`): it
runs the benches at every corner of the specification and holds each figure to the locked limits
in `signoff/metermodulator.limits.toml`, `signoff/ota1.limits.toml` and `signoff/int1.limits.toml`. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, each with its reason and best figure; nothing on that list is signed off.

## Layout of the project

- `cells/`: one block a file (bias, clkgen, bootsw, bootdrv, bootpass, ota1, int1sw, int1, ota2,
  int2sw, int2, adder, addnet, comp, and the top, metermodulator). Leaf blocks hold devices; int1,
  int2, addnet and the top hold instances. Ports and phases: `doc/interfaces.md`.
- `benches/`: plain ngspice decks, each printing `name = number` for its figures.
- `model/`: the loop model (numpy and scipy): `loop.py` (one update a cycle, each non-ideality a
  term), `blocks.py` (the block runs that give its parameters at a corner, and their decks in
  `model/decks/`), `spectrum.py` (DR and SNDR), `bench.py` (the bench `model`) and `agree.py`
  (the conversion benches' agreement post).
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
