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

Every figure is a transistor-level ngspice run of the schematic (nothing is drawn yet, so
nothing is extracted), through `signoff sim signoff/metermodulator.toml BENCH --corner C`, the
same decks that `signoff run` judges. "Worst" is the worst corner of those run; the corners are
tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 125 C), ff_cold and ff_hot (1.98 V).

| row (specification) | limit | worst figure | at | bench | status |
|---|---|---|---|---|---|
| conversion_tt: \|mean + 0.5\|, 300 cycles | at most 0.02 FS | 0.0034 FS | tt | conv_tt | met |
| conversion: \|mean - 0.3\|, 200 cycles | at most 0.03 FS | 0.0120 FS | ff_cold | conv | met |
| integrator_swing: least headroom of y1, y2 | at least 0.3 V | 0.259 V | tt | conv | **missed**, pending |
| ota1_gain: 0.3 V to VDD-0.3 V, 20 mismatch samples | at least 60 dB | 104.6 dB | tt | ota1_dc | met |
| ota1_gain_wide (stretch): 0.2 V to VDD-0.2 V | at least 60 dB | 44.5 dB | ff_hot | ota1_dc | missed (stretch) |
| ota1_stability: INT1 loop, differential and common mode | at least 50 deg | 79.4 deg | ff_cold | int1_loop | met |
| ota2_stability: INT2 loop | at least 50 deg | 82.3 deg | ff_cold | int2_loop | met |
| power at 1.8 V, 27 C | at most 120 uW | 53.8 uW | tt | conv_tt | met |
| dynamic_range, sndr, agreement, dynamic_range_90 | 86 dB, 78 dB, 0.02 FS, 90 dB | none | | model, agree | not built (pending) |

The project's own rows (binding in its configuration) and figures shown but not locked:

| row | limit | worst figure | at | bench |
|---|---|---|---|---|
| ota1_gain_corners: ota1 gain at every corner | at least 60 dB | 94.6 dB | ff_hot | ota1_dc |
| bias_current: current into ibias against 1 uA | within 2% | +0.14% | ff_hot | ota1_dc |
| int1_boot_drive, int2_boot_drive: closed switches' gate drive in the loop benches | at least 0.9 VDD | 0.931 VDD | ff_hot | int1_loop |
| clk_gap12, clk_gap21: non-overlap | 5 to 30 ns | 7.20 ns | ff_cold | clkgen_t |
| clk_p1d_lag, clk_p2d_lag: bottom-plate delay | at least 2 ns | 4.40 ns | ff_cold | clkgen_t |
| clk_p1a_after_pc: adder reset after the decision | at least 20 ns | 28.6 ns | ff_hot | clkgen_t |
| clk_pc_before_p1a: comparator in reset before the adder's reset | at least 2 ns | 3.99 ns | ff_cold | clkgen_t |
| comp_delay: 1 mV decision | at most 20 ns | 2.88 ns | ss_cold | comp_t |
| comp_decisions: +/-1 mV | 0 wrong | 0 | every corner | comp_t |
| boost_n_margin, boost_p_margin (shown) | 60 deg | 68.3 deg | ss_cold | ota1_boost |
| int1_settling (shown): step left at 460 ns | 100 ppm | 204 ppm (missed; 27 at tt, 91 at ff_hot) | ss_cold | int1_step |
| switch_ron (shown): bootstrapped switch, 0.3 V to VDD-0.3 V | none | 0.65 kOhm | ss_cold | sw_ron |
| ota2_gain (shown): vcm +/- 0.4 V | none | 76.3 dB | ss_cold | ota2_dc |

Simulation speed (design review R11): the whole transistor loop (about 600 devices) runs at about
0.5 cycles a second at tt (conv_tt: 351 cycles in 680 s, one thread, eight runs side by side),
against the architecture's target of 5; a 250-cycle conv run takes 6.2 (ss_hot) to 25.7 (ff_cold)
minutes by corner. The loop's runs use ngspice's default tolerance (reltol 1e-3), at which some
comparator decisions are set by the solver (see the design notes); at 1e-4 they were all right
in a check, at about three times the run time. The whole CI (`.ci/run` on a clean clone, 8 cores): 2034 s, 34 minutes, over the 30-minute
target: the sign-off's benches took 1370 s, bounded by the 250-cycle conv run at ff_cold, and the
planted fault's conv_tt run 664 s; its last line was SIGNOFF OPEN. The open items are in `signoff/pending`.

## Commands

    make test      # the acceptance check: signoff run, whole, on each configuration in signoff/
    make demo      # the transistor modulator at tt on +0.3 FS: prints the bitstream mean,
                   # writes build/demo/demo.png (y1, y2 and the bitstream)

`make sim-BENCH CORNER=ss_cold` runs one bench at one corner while designing. CI (`.ci/run`)
prints the open items in `signoff/pending` and then runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`): it
runs the benches at every corner of the specification and holds each figure to the locked limits
in `signoff/metermodulator.limits.toml`. Its last line is the verdict, and only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`, each with its reason and best figure; nothing on that list is signed off.

## Layout of the project

- `cells/`: one block a file (bias, clkgen, bootsw, bootdrv, bootpass, ota1, int1sw, int1, ota2,
  int2sw, int2, adder, addnet, comp, and the top, metermodulator). Leaf blocks hold devices; int1,
  int2, addnet and the top hold instances. Ports and phases: `doc/interfaces.md`.
- `benches/`: plain ngspice decks, each printing `name = number` for its figures.
- `signoff/`: the configuration, the locked copy of the limits, and the open items.
- `tests/faults/`: deliberate-bug patches that signoff applies to a copy of the project.
- `docs/`: the datasheet (`docs/datasheet.md`), design notes (failures met, causes, fixes), the
  review table, the interfaces, and the plots with the scripts that draw them;
  `doc/design_review.rst`: the second review's cases.
