# metermodulator: datasheet

**A second-order, single-bit, discrete-time delta-sigma modulator with its sinc3 decimator, on
SKY130 (sky130A), for the measurement channel of an industrial process transmitter.**
Specified for 86 dB of dynamic range in a 1.95 kHz band at a 1 MHz clock (OSR 256), from a 1.62
to 1.98 V supply over -40 to 125 C: the model reads 87.2 to 88.8 dB at four of the five corners
and 83.2 dB at ss_cold, which is an open item (below). Regular 1.8 V devices only (nfet_01v8, pfet_01v8) and the kit's MIM
capacitors. The first integrator is built on the output swing-enhanced gain-boost inverter: an
inverter with cascodes whose gates are driven by folded-cascode boosters through level-shift
branches. The decimator, synthesisable SystemVerilog, turns the bitstream into 26-bit words at
3.906 kHz.

Every figure below names the run that made it: the bench, the corner, the view (*extracted*
where the block is drawn: ota1, bootsw, int1sw and int1; *loop* for the whole modulator, drawn
cells extracted and the rest schematic; *schematic* where the block is not drawn; *model* for the
loop model with its parameters from block runs at the same corner; *logic* for the decimator),
and the CI run or the `signoff sim` run. The open items (`signoff/pending`) list what is not met,
each with its best figure; this page repeats them under Open items.

## Features

- Pseudo-differential switched-capacitor loop: INT1 (c1 = 1/4) on the gain-boost inverter with
  auto-zero and capacitive common-mode feedback, INT2 (c2 = 1/5) on a cascode inverter, a passive
  charge-sharing adder (y2's weight over y1's 2.5) and a StrongARM comparator with an SR latch:
  noise transfer function (1 - z^-1)^2.
- Bootstrapped input and reference switches: at most 0.62 kOhm over inputs 0.3 V to VDD-0.3 V
  at ss_cold (sw_ron, extracted bootsw) and 0.947 kOhm at ss_hot, the worst (signoff's bootsw
  configuration, extracted), and no device over VDD in steady state (on the clock's
  edges 1.9833 V at ff_hot against 1.98 V in sw_ron, whose clock lines come from kit inverters;
  in the running modulator the DAC gating and clock lines overshoot the rails on their edges, and
  devices on them exceed 1.98 V by more at ff_hot and ff_cold (failing): an open item).
- Every bias from one 1 uA input; every phase (p1, p1d, p1a, p2, p2d, p2h, pc) from one clk by an
  on-chip non-overlapping clock generator.
- 73.5 uW at 1.8 V, 27 C, converting -0.5 FS (conv_tt, tt, loop; CI run of 44ea3da).
- Decimator: sinc3 by 256 with exact 26-bit words (+/-2^24 at +/-1 FS, no overflow for any
  bitstream), asynchronous reset with synchronised release, 1,403 standard cells on sky130hd.

## Block diagram

```
                 ┌────────────── modulator (analog, transistor level) ───────────────┐
 vinp, vinn ──►[bootstrapped switches]─► INT1 ──y1──► INT2 ──y2──┐                    │
                │          (gain-boost inverter)  │  (cascode inverter)  │ y2 crossed   │
                │                                 └──────► ADDER ◄───────┘            │
                │ DAC: Cs1's bottom plate to vrefp or vrefn by D  │                   │
                │                                COMP (StrongARM + SR latch) ─► bs ───┼──┐
                │ BIAS: 1 uA in, every bias line     CLKGEN: non-overlapping phases   │  │
                └─────────────────────────────────────────────────────────────────────┘  │
                 ┌──────── decimator (logic, sky130hd) ─────────┐                          │
 clk (inverted) ►│ 3 integrators at 1 MHz ─► ÷256 ─► 3 combs    │◄── bs ───────────────────┘
 rst_n ─────────►│ at 3.906 kHz ─► dout[25:0], dvalid           │
                 └──────────────────────────────────────────────┘
```

The loop's equations (one update a cycle, the model's model/loop.py with every term ideal):
y1[n] = y1[n-1] + c1 (u[n] - v[n-1]), y2[n] = y2[n-1] + c2 y1[n-1], v[n] = sign(a1 y1[n] + a2 y2[n]).

## Pins

The modulator (cells/metermodulator.spice):

| pin | direction | what |
|---|---|---|
| vinp, vinn | in | differential input; full scale vinp - vinn = +/-0.8 V, each side vcm +/- 0.4 V (the benches drive each through 500 Ohm) |
| vrefp, vrefn | in | DAC references, vcm + 0.4 V and vcm - 0.4 V (100 Ohm in the benches) |
| vcm | in | common mode, VDD/2 (100 Ohm in the benches) |
| ibias | in | 1 uA into a diode nfet |
| clk | in | 1 MHz, 50% duty, rail to rail; phase 1 while clk is high |
| bs | out | the bitstream, one bit a cycle, valid at clk's falling edge; bs = 1 counts +1 |
| vdd, vss | supply | 1.62 to 1.98 V |

The decimator (rtl/sinc3.sv):

| pin | direction | what |
|---|---|---|
| clk | in | 1 MHz; bs is sampled at its rising edge: at the top it is the modulator's clk inverted |
| rst_n | in | active low: clears every register at once; its release passes a two-flop synchroniser |
| bs | in | the modulator's bit: x = +1 for 1, -1 for 0 |
| dout[25:0] | out | signed word: the sum over k of h[k] x[n-k], h the 766 coefficients of ((1 - z^-256)/(1 - z^-1))^3: +/-2^24 at +/-1 FS |
| dvalid | out | high for one clk when dout takes a new word, every 256th clk |

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| clock | 1 MHz, 50% duty |
| oversampling ratio, signal band | 256, 1.95 kHz |
| references | vrefp = VDD/2 + 0.4 V, vrefn = VDD/2 - 0.4 V, vcm = VDD/2, from outside |
| bias | 1 uA into ibias |
| corners of every figure | tt (1.8 V, 27 C); ss_cold and ss_hot (slow devices, 1.62 V, -40 and 125 C); ff_cold and ff_hot (fast devices, 1.98 V, -40 and 125 C); mismatch samples where a row says so |
| decimator timing | the kit's standard cells at their slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, 5% derate early and late |

## Electrical characteristics

Least, typical (tt) and greatest over the corners each row runs at. The rows with no colon in
their name are the specification's locked rows and the project's own; "open item" marks a row
listed in `signoff/pending`.

_Generated by tools/datasheet_table.py from the run folder /work/ci-check/build/signoff/metermodulator (CI run of 44ea3da), limits from signoff/metermodulator.toml; rerun the tool rather than edit it._

Rows held to their limits (CI run of 44ea3da):

| row | what it is | limit | least | tt | greatest | worst at | status | view | run |
|---|---|---|---|---|---|---|---|---|---|
| conversion_tt | \|bitstream mean + 0.5\| over 300 cycles, DC input -0.5 full scale (at tt only) | at most 0.02 FS | 3.3556e-05 FS | 3.3556e-05 FS | 3.3556e-05 FS | tt | met | loop: drawn cells extracted, the rest schematic | CI run of 44ea3da |
| conversion | \|bitstream mean - 0.3\| over 200 cycles, DC input +0.3 full scale | at most 0.03 FS | 0.00012593 FS | 0.00027556 FS | 0.00027556 FS | tt | met | loop: drawn cells extracted, the rest schematic | CI run of 44ea3da |
| integrator_swing | least distance from either rail of both integrator outputs, both sides, in the +0.3 FS run | at least 0.3 V | 0.55385 V | 0.65203 V | 0.73178 V | ss_cold | met | loop: drawn cells extracted, the rest schematic | CI run of 44ea3da |
| ota1_gain | least DC gain of the first-integrator OTA for outputs 0.3 V to VDD-0.3 V (20 mismatch samples at tt, each judged) | at least 60 dB | 105.29 dB | 105.29 to 109.03 dB | 109.03 dB | tt sample 1 | met | extracted ota1 (bias cell schematic) | CI run of 44ea3da |
| ota1_stability | phase margin of the first OTA's loop in the integrating phase, own capacitors, second integrator as ... | at least 50 deg | 80.841 deg | 82.809 / 84.98 deg | 85.85 deg | ff_cold | met | extracted int1 (load: int2, adder, comp schematic) | CI run of 44ea3da |
| ota2_stability | phase margin of the second OTA's loop in its integrating phase, own capacitors, adder and ... | at least 50 deg | 84.405 deg | 85.336 / 88.319 deg | 89.244 deg | ff_cold | met | schematic (int2, adder, comp), bootsw extracted | CI run of 44ea3da |
| dynamic_range | dynamic range in 1.95 kHz | at least 86 dB | 83.21 dB | 88.1 dB | 88.75 dB | ss_cold | missed (open item) | model (block runs: drawn cells extracted, the rest schematic) | CI run of 44ea3da |
| sndr | SNDR in 1.95 kHz for a -6 dBFS tone at 490 Hz | at least 78 dB | 81.65 dB | 82.79 dB | 83.09 dB | ff_hot | met | model (block runs: drawn cells extracted, the rest schematic) | CI run of 44ea3da |
| agreement | \|model mean - transistor mean\| over the 200 cycles of the +0.3 full-scale conversion | at most 0.02 FS | 0 FS | 0 FS | 0 FS | tt | met | loop against model (conv's agreement post) | CI run of 44ea3da |
| agreement_tt | \|model mean - transistor mean\| over the 300 cycles of the -0.5 full-scale conversion (at tt only) | at most 0.02 FS | 0 FS | 0 FS | 0 FS | tt | met | loop against model (conv_tt's agreement post) | CI run of 44ea3da |
| power | power drawn from the supply, references, common mode and bias while converting -0.5 FS (at tt only) | at most 120 uW | 73.467 uW | 73.467 uW | 73.467 uW | tt | met | loop: drawn cells extracted, the rest schematic | CI run of 44ea3da |
| decimator_bench | output words that differ from the model's, self-checking bench (one run, no corner applies) | at most 0 count | 0 count | 0 count | 0 count | tt | met | logic: RTL in Icarus | CI run of 44ea3da |
| decimator_reset | output bits unknown (x or z) after reset, Icarus (one run, no corner applies) | at most 0 count | 0 count | 0 count | 0 count | tt | met | logic: RTL in Icarus | CI run of 44ea3da |
| decimator_routed | detailed-routing DRC, antenna and unrouted-net violations of the routed decimator (one run, no corner applies) | at most 0 count | 0 count | 0 count | 0 count | tt | met | logic: routed block (OpenROAD, sky130hd) | CI run of 44ea3da |
| decimator_setup_slack | worst setup slack of the routed decimator at the slow and fast corners, 5% derate (one run, no corner applies) | at least 0 ns | 8.912 ns | 8.912 ns | 8.912 ns | tt | met | logic: routed block (OpenROAD, sky130hd) | CI run of 44ea3da |
| decimator_hold_slack | worst hold slack of the routed decimator at the slow and fast corners, 5% derate (one run, no corner applies) | at least 0 ns | 0.149 ns | 0.149 ns | 0.149 ns | tt | met | logic: routed block (OpenROAD, sky130hd) | CI run of 44ea3da |
| ota1_gain_corners | least DC gain of the first-integrator OTA for outputs 0.3 V to VDD-0.3 V, at every corner | at least 60 dB | 94.738 dB | 107.48 dB | 114.65 dB | ff_hot | met | extracted ota1 (bias cell schematic) | CI run of 44ea3da |
| loop_missed_decisions | pc pulses in cycles 51 to 250 of the +0.3 FS run in which neither StrongARM output falls through ... | at most 0 count | 0 count | 0 count | 0 count | tt | met | loop: drawn cells extracted, the rest schematic | CI run of 44ea3da |
| loop_missed_decisions_tt | pc pulses in cycles 51 to 350 of the -0.5 FS run in which neither StrongARM output falls through ... (at tt only) | at most 0 count | 0 count | 0 count | 0 count | tt | met | loop: drawn cells extracted, the rest schematic | CI run of 44ea3da |
| loop_latch_upsets | cycles 51 to 250 of the +0.3 FS run in which bs crosses VDD/2 between 200 ns after the cycle's ... | at most 0 count | 0 count | 0 count | 0 count | tt | met | loop: drawn cells extracted, the rest schematic | CI run of 44ea3da |
| loop_latch_upsets_tt | cycles 51 to 350 of the -0.5 FS run in which bs crosses VDD/2 between 200 ns after the cycle's ... (at tt only) | at most 0 count | 0 count | 0 count | 0 count | tt | met | loop: drawn cells extracted, the rest schematic | CI run of 44ea3da |
| y1_cm | largest \|(y1p + y1n)/2 - vcm\| 2 ns before p2 falls (the end of INT1's integrating phase), cycles 51 ... | at most 50 mV | 6.4164 mV | 20.892 mV | 20.892 mV | tt | met | loop: drawn cells extracted, the rest schematic | CI run of 44ea3da |
| y2_cm | largest \|(y2p + y2n)/2 - vcm\| 2 ns before p1 falls (the end of INT2's integrating phase), cycles 51 ... | at most 50 mV | 15.996 mV | 25.876 mV | 35.738 mV | ff_cold | met | loop: drawn cells extracted, the rest schematic | CI run of 44ea3da |
| bias_current | current entering ibias against 1 uA, at every corner | -2 to 2 % | 0.91905 % | 1.1596 % | 1.4142 % | ff_hot | met | extracted ota1 (bias cell schematic) | CI run of 44ea3da |
| int1_boot_drive | least gate drive of the closed bootstrapped switches in int1_loop, as a share of VDD | at least 0.9 VDD | 0.80581 VDD | 0.86283 VDD | 0.8761 VDD | ff_hot | missed (open item) | extracted int1 (load: int2, adder, comp schematic) | CI run of 44ea3da |
| int2_boot_drive | least gate drive of the closed bootstrapped switches in int2_loop, as a share of VDD | at least 0.9 VDD | 0.9714 VDD | 0.99995 VDD | 0.99998 VDD | ff_hot | met | schematic (int2, adder, comp), bootsw extracted | CI run of 44ea3da |
| az_stability | phase margin of each OTA's auto-zero loop (phase 1, NMOS gate on the output through the auto-zero ... | at least 50 deg | 73.702 deg | 77.264 / 78.342 deg | 80.355 deg | ss_cold | met | extracted int1 | CI run of 44ea3da |
| boot_stress_steady | largest steady \|Vds\|, \|Vgs\| or \|Vgd\| of any device of the bootstrapped switch, clocked at inputs ... (at ss_cold, ff_hot only) | at most 1 VDD | 1 VDD | not run | 1 VDD | ss_cold | met | extracted bootsw | CI run of 44ea3da |
| boot_stress_edges | largest \|Vds\|, \|Vgs\| or \|Vgd\| of any device of the bootstrapped switch at any instant, clock edges ... (at ss_cold, ff_hot only) | at most 1.98 V | 1.7297 V | not run | 1.9833 V | ff_hot | missed (out of reach) | extracted bootsw | CI run of 44ea3da |
| bootdrv_stress_steady | largest steady \|Vds\|, \|Vgs\| or \|Vgd\| of any device of the shared bootstrap driver or its pass ... (at ss_cold, ff_hot only) | at most 1 VDD | 1 VDD | not run | 1 VDD | ss_cold | met | schematic bootdrv, bootpass | CI run of 44ea3da |
| bootdrv_stress_edges | largest \|Vds\|, \|Vgs\| or \|Vgd\| of any device of the shared bootstrap driver or its pass devices at ... (at ss_cold, ff_hot only) | at most 1.98 V | 1.8586 V | not run | 1.983 V | ff_hot | missed (out of reach) | schematic bootdrv, bootpass | CI run of 44ea3da |
| clk_gap12 | non-overlap from phase 1 (p1, p1d) falling to phase 2 (p2, p2d) rising, 10% of VDD | 5 to 30 ns | 7.2 ns | 10.716 ns | 15.973 ns | ff_cold | met | schematic clkgen | CI run of 44ea3da |
| clk_gap21 | non-overlap from phase 2 falling to phase 1 rising, 10% of VDD | 5 to 30 ns | 7.27 ns | 10.781 ns | 15.996 ns | ff_cold | met | schematic clkgen | CI run of 44ea3da |
| clk_p1d_lag | p1d falls this long after p1 (bottom-plate sampling) | at least 2 ns | 4.398 ns | 6.505 ns | 9.614 ns | ff_cold | met | schematic clkgen | CI run of 44ea3da |
| clk_p2d_lag | p2d falls this long after p2 (bottom-plate sampling) | at least 2 ns | 4.414 ns | 6.505 ns | 9.604 ns | ff_cold | met | schematic clkgen | CI run of 44ea3da |
| clk_p1a_after_pc | the adder's reset (p1a) waits this long after the comparator's clock rises | at least 20 ns | 39.311 ns | 57.971 ns | 91.098 ns | ff_hot | met | schematic clkgen | CI run of 44ea3da |
| clk_pc_before_p1a | the comparator is back in reset (pc at 10% of VDD) before p1a starts to reset its inputs | at least 2 ns | 7.092 ns | 10.29 ns | 14.64 ns | ff_cold | met | schematic clkgen | CI run of 44ea3da |
| clk_pc_before_p2h | the adder's plates stay driven (p2h above 90% of VDD) until the comparator is back in reset (pc at ... | at least 0.5 ns | 1.406 ns | 2.269 ns | 3.858 ns | ff_cold | met | schematic clkgen | CI run of 44ea3da |
| clk_p2h_before_p1a | non-overlap from p2h falling to p1a rising, 10% of VDD (the adder's plates never see y1 and vcm at ... | at least 2 ns | 5.383 ns | 7.481 ns | 10.36 ns | ff_cold | met | schematic clkgen | CI run of 44ea3da |
| clk_p1a_before_p2h | non-overlap from p1a falling at the end of phase 1 to p2h rising, 10% of VDD | at least 2 ns | 11.415 ns | 19.207 ns | 29.955 ns | ff_cold | met | schematic clkgen | CI run of 44ea3da |
| clk_p2h_in_p2 | p2h is fully on (90% of VDD) this long before phase 2 ends, so Ca1 tracks y1 and Ca2 reaches vcm | at least 400 ns | 468.22 ns | 479.64 ns | 487.93 ns | ss_hot | met | schematic clkgen | CI run of 44ea3da |
| comp_delay | pc rising to d or db at half VDD for a 1 mV input, the slower sign (at ss_cold only) | at most 20 ns | 2.297 ns | not run | 2.297 ns | ss_cold | met | schematic (clkgen, adder, comp), bootsw extracted | CI run of 44ea3da |
| comp_decisions | wrong decisions for +1 mV and -1 mV inputs | at most 0 count | 0 count | 0 count | 0 count | tt | met | schematic (clkgen, adder, comp), bootsw extracted | CI run of 44ea3da |
| comp_missed | pc pulses (decisions 2 to 39) in which neither StrongARM output falls through VDD/2 while pc is high | at most 0 count | 0 count | 0 count | 0 count | tt | met | schematic (clkgen, adder, comp), bootsw extracted | CI run of 44ea3da |
| comp_missed_mismatch | pc pulses in which neither StrongARM output regenerates (an offset may decide a 1 mV input wrong ... (10 mismatch samples at tt, each judged) | at most 0 count | 0 count | 0 count | 0 count | tt sample 1 | met | schematic (clkgen, adder, comp), bootsw extracted | CI run of 44ea3da |
| adder_weights | y2's weight over y1's at the adder's frozen output, read at the comparator's decision (2.5 by the ... | 2 to 3 ratio | 2.4448 ratio | 2.493 ratio | 2.5201 ratio | ss_cold | met | schematic (clkgen, adder, comp), bootsw extracted | CI run of 44ea3da |

Stretch rows, shown and gating nothing (CI run of 44ea3da):

| row | what it is | limit | least | tt | greatest | worst at | status | view | run |
|---|---|---|---|---|---|---|---|---|---|
| ota1_gain_wide | least DC gain for outputs 0.2 V to VDD-0.2 V | at least 60 dB | 44.48 dB | 84.815 dB | 103.36 dB | ff_hot | missed | extracted ota1 (bias cell schematic) | CI run of 44ea3da |
| dynamic_range_90 | dynamic range in 1.95 kHz | at least 90 dB | 83.21 dB | 88.1 dB | 88.75 dB | ss_cold | missed | model (block runs: drawn cells extracted, the rest schematic) | CI run of 44ea3da |
| ota1_gain_hot_mismatch | least DC gain for outputs 0.3 V to VDD-0.3 V, 20 mismatch samples at ss_hot and ff_hot | at least 60 dB | 91.155 dB | not run | 103.53 dB | ff_hot sample 7 | met | extracted ota1 (bias cell schematic) | CI run of 44ea3da |
| boost_n_margin | phase margin of ota1's NMOS-cascode booster loop (target of the architecture's Budgets) | at least 60 deg | 59.918 deg | 62.112 deg | 63.908 deg | ff_cold | missed | extracted int1 (load: int2, adder, comp schematic) | CI run of 44ea3da |
| boost_p_margin | phase margin of ota1's PMOS-cascode booster loop (target of the architecture's Budgets) | at least 60 deg | 59.691 deg | 62.601 deg | 65.687 deg | ff_cold | missed | extracted int1 (load: int2, adder, comp schematic) | CI run of 44ea3da |
| int1_settling | share of an integrating step still to come after 460 ns, in the running modulator (at tt, ss_cold, ff_hot only) | at most 100 ppm | 3.5044 ppm | 4.3207 ppm | 126.14 ppm | ff_hot | missed | loop: drawn cells extracted, the rest schematic | CI run of 44ea3da |
| switch_ron | largest on-resistance of the bootstrapped switch over 0.3 V to VDD-0.3 V (at ss_cold only) | none | 0.62082 kOhm | not run | 0.62082 kOhm | ss_cold | shown (no limit) | extracted bootsw | CI run of 44ea3da |
| int1_noise_dr | estimate: dynamic range that Cs1's kT/C and the first integrator's sampled noise (.noise, auto-zero ... | at least 89 dB | 87.955 dB | 89.567 dB | 90.832 dB | ff_hot | missed | extracted int1 (.noise of the held phase) | CI run of 44ea3da |
| offset_mean | input-referred offset after auto-zero, differential, mean of 10 mismatch samples | none | -0.33603 mV | -0.33603 mV | -0.33603 mV | tt, mean of 10 samples | shown (no limit) | loop: drawn cells extracted, the rest schematic | CI run of 44ea3da |
| offset_sigma | input-referred offset after auto-zero, differential, standard deviation over 10 mismatch samples | none | 2.7764 mV | 2.7764 mV | 2.7764 mV | tt, sigma of 10 samples | shown (no limit) | loop: drawn cells extracted, the rest schematic | CI run of 44ea3da |
| ota2_gain | least DC gain of the second-integrator OTA over vcm +/- 0.4 V | none | 76.302 dB | 79.354 dB | 79.354 dB | tt | shown (no limit) | schematic ota2 | CI run of 44ea3da |
| comp_offset_sigma | spread of the comparator's offset at the adder's node (shown; the loop suppresses it) (sigma of 10 mismatch samples at tt) | none | 11.691 mV | 11.691 mV | 11.691 mV | tt, sigma of 10 samples | shown (no limit) | schematic (clkgen, adder, comp), bootsw extracted | CI run of 44ea3da |

Least, tt and greatest: over the corners and samples the row runs at (values.csv); worst at and status: signoff's table.md. View: the cells each bench simulates (the drawn cells ota1, bootsw, int1sw and int1 always from their extracted netlists); signoff's own label in values.csv's netlist column: configured (5 figures), schematic (281 figures).

## The loop model's parameters at each corner

The model (model/) is the loop's equations with each non-ideality a term; its bench measures
every parameter by block runs at the corner (ngspice, the drawn cells extracted) and prints it
with the run behind it. One seeded noise record and one seeded draw of capacitor mismatch a
corner: over noise seeds 1 to 6 the dynamic range read 88.10 to 89.04 dB at tt and 81.16 to
83.21 dB at ss_cold (tools/plot_model.py on the model bench's runs at those corners,
`make plots-model`), so the bench's seed is the best of the six at ss_cold. ota1's noise term is
an estimate from .noise of the held phase.

_Generated by tools/datasheet_params.py from the model bench's output in the CI run of 44ea3da; rerun the tool rather than edit it._

| parameter | what it is | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| c1p | INT1 coefficient Cs1/Ci1, p half | 0.25001 | 0.25001 | 0.25001 | 0.25001 | 0.25001 |
| c1n | INT1 coefficient, n half | 0.25006 | 0.25006 | 0.25006 | 0.25006 | 0.25006 |
| c2p | INT2 coefficient Cs2/Ci2, p half | 0.20009 | 0.20009 | 0.20009 | 0.20009 | 0.20009 |
| c2n | INT2 coefficient, n half | 0.20001 | 0.20001 | 0.20001 | 0.20001 | 0.20001 |
| a_ratio | adder: y2's weight over y1's | 2.5004 | 2.4760 | 2.4760 | 2.5255 | 2.5255 |
| a1 | adder: gain from y1 to s | 0.2833 | 0.2855 | 0.2855 | 0.2809 | 0.2809 |
| gain1_min | ota1 DC gain, least over its output levels (V/V) | 17408 | 147299 | 170 | 30402 | 167 |
| gain2 | ota2 DC gain at vcm (V/V) | 10687 | 7906 | 12053 | 8440 | 10832 |
| settle1 | INT1 step still to come at the end of phase 2 (share) | 0.0143 | 0.0316 | 0.0129 | 0.0158 | 0.0180 |
| leak1 | INT1 held output lost a cycle (share) | 0.00127 | 0.00133 | 0.00200 | 0.00132 | 0.00541 |
| leak2 | INT2 held output lost a cycle (share) | 0.0223 | 0.0591 | 0.0162 | 0.0291 | 0.0223 |
| comp_offset | comparator offset at s (V) | -5.40e-09 | -1.04e-07 | -5.40e-09 | -7.35e-09 | -4.90e-09 |
| var_in1 | noise at INT1's input, 4kT/Cs1 (V^2) | 1.105e-08 | 7.643e-09 | 1.305e-08 | 9.708e-09 | 1.658e-08 |
| var_ota1 | ota1's sampled noise, input-referred (V^2, an estimate) | 7.946e-08 | 5.905e-08 | 9.223e-08 | 7.169e-08 | 1.165e-07 |
| var_in2 | noise at INT2's input, 4kT/Cs2 (V^2) | 5.522e-08 | 3.788e-08 | 6.468e-08 | 4.895e-08 | 8.359e-08 |
| var_s | noise at the comparator's input (V^2) | 2.348e-08 | 1.605e-08 | 2.741e-08 | 2.088e-08 | 3.565e-08 |
| dr_db | dynamic range (dB, the bench's -60 dBFS run) | 88.10 | 83.21 | 88.75 | 87.22 | 87.19 |
| sndr_db | SNDR at -6 dBFS, 490 Hz (dB) | 82.79 | 81.85 | 82.70 | 83.09 | 81.65 |

## Power by block

At tt (1.8 V, 27 C), converting -0.5 FS, the whole modulator draws 73.5 uW: 71.5 uW from the
supply, 0.70 uW from the references and 0.75 uW from vcm (conv_tt, tt, loop; CI run of 44ea3da).
The blocks' shares come from their own benches at tt in the same CI run:

| block | power at tt | bench, view |
|---|---|---|
| INT1: two ota1 halves, 12.96 uA each | 46.7 uW | ota1_dc (supply current of one ota1 at vcm), extracted ota1 |
| INT2: two ota2 halves, 1.48 uA each | 5.3 uW | ota2_dc (supply current of one ota2 at vcm), schematic |
| clkgen, with its loads | 7.4 uW (2.5 uW inside, 4.9 uW into its bench loads) | clkgen_t, schematic |
| comparator | 0.15 uW | comp_t, schematic |
| the rest: the bias cell, the bootstrap drivers and switches | 12.0 uW | the supply's 71.5 uW less the rows above (conv_tt's supply power against block benches: an estimate) |

At ff_hot clkgen takes 18.1 uW and the comparator 1.30 uW (clkgen_t, comp_t, same CI run).

## Area

| block | area | source |
|---|---|---|
| ota1, one half of INT1's OTA | 1,684.8 um^2 (36.8 x 45.8 um) | drawn (layout/ota1.py), signoff's ota1 configuration |
| bootsw, one bootstrapped switch | 251.7 um^2 | drawn (layout/bootsw.py), signoff's bootsw configuration |
| int1sw, INT1's switches and common-centroid capacitor array | 20,853 um^2 | drawn (layout/int1sw.py), signoff's int1sw configuration |
| INT1, both ota1 halves, int1sw and twelve bootsw | 48,138 um^2 (124.0 x 388.2 um) | drawn (layout/int1.py), signoff's int1 configuration |
| the decimator, standard cells (taps and fill not counted) | 13,863 um^2, 1,403 cells; 14,408 um^2 with the taps; a 184 um square die at 40% utilisation | sinc3_flow (stock OpenROAD flow, sky130hd) |

Not drawn: bias, clkgen, INT2, the adder and the comparator.

## The decimator

- Response: H(f) = [sin(pi f 256 T) / (256 sin(pi f T))]^3, T = 1 us, unity at DC. Droop
  -0.68 dB at 490 Hz (0.925), -2.87 dB at 1 kHz and -11.73 dB at 1.95 kHz (0.259), the band's
  edge (the equation, model/sinc3.py's coefficients). Nulls at every multiple of 3.906 kHz, the
  output rate, where the modulator's noise would alias onto DC.
- Word format: dout[25:0], two's complement, +2^24 for a bitstream of all ones (+1 FS) and
  -2^24 for all zeros. Each register is 26 bits: the integrators wrap and the combs take back
  the exact word, since every output fits in 26 bits (Hogenauer's register growth, 2 + 3 log2(256)).
- Latency: a word holds the input up to the sample taken 3 clk edges before the edge at which
  dout takes it and dvalid rises; dvalid falls one clk later, where a reader clocked by clk takes
  the word. The filter's group delay is 382.5 samples (382.5 us) more. After rst_n is released the
  first two edges pass the synchroniser and take no sample; the first word's newest sample is the
  253rd, and the first word that holds no sample from before the reset is the fourth.
- Checks (the benches sinc3_tb and sinc3_flow in the CI run of 44ea3da; the same figures in
  `signoff sim` runs before it):
  - sinc3_tb (Icarus, RTL): 363 words over five segments (a -6 dBFS tone at 490 Hz and +0.3 FS DC
    from the model's ideal loop, seeded random bits, and runs of 2,048 ones and zeros that drive
    the words to exactly +/-2^24), each compared with the model's own word from a direct
    convolution with the 766 coefficients (model/sinc3.py): failures 0. rst_n asserted six times
    between clock edges: reset_unknowns 0 (output bits x or z at any clock from the first
    assertion on).
  - sinc3_flow (the stock flow on sky130hd, routed, then OpenSTA at the slow and the fast
    Liberty, each corner with the kit's maximum or minimum RC extraction, 5% derate): violations
    0 (detailed-route DRC, antenna, unrouted nets); worst setup slack 8.91 ns, on rst_n's path to
    the synchroniser's clear pins, which the constraints bound at 10 ns; the worst clocked setup
    path, bs into the first integrator, has 390 ns at the slow corner; worst hold slack 0.149 ns
    (the synchronised reset's removal check at the fast corner). The flow took 2.5 minutes alone
    and 3.7 minutes in the CI run, beside the other benches; the Icarus bench 6 seconds.
- A planted slip, the third comb's delay register one bit short (tests/faults/), makes 118 of
  the 363 words wrong in sinc3_tb (a copy of the project, run by hand); signoff's faults check
  caught it in the CI run of 44ea3da.

## Curves

All are generated files: `make plots` remakes them from runs (`make plots-model` the model's,
`make flow-plot` the routed decimator's, `make layout-plot` the layouts'); each names its run.

Output spectrum for a -6 dBFS tone at 490 Hz at ff_hot, the worst corner for SNDR (model, its
parameters from the model bench's block runs at ff_hot; tools/plot_model.py): 81.65 dB, as the
bench printed.

![spectrum at ff_hot](plots/spectrum_ff_hot.png)

SNDR against input level at tt and at ss_cold, the worst corner for dynamic range (model, block
runs at each corner). The bench reads the dynamic range from its -60 dBFS run (88.10 and 83.21
dB); the curves cross 0 dB at -88.8 and -78.8 dBFS. At ss_cold, at -88 dBFS and below, the
model's output is a fixed +1 +1 -1 -1 pattern that the input does not reach: INT2 loses 5.9% of
its held output a cycle there (leak2), a dead zone; with the leak at 0 a -100 dBFS tone comes
back at -99.5 dBFS. This is the open item on the dynamic range at ss_cold.

![SNDR against input level](plots/sndr_level.png)

ota1's DC gain against its output level at the five corners (ota1_dc, ota1 extracted, the bias
cell on its schematic). The specification asks 60 dB from 0.3 V to VDD-0.3 V; the stretch goal,
from 0.2 V to VDD-0.2 V, is missed at ss_hot and ff_hot.

![ota1 gain against output level](plots/ota1_gain.png)

The first integrator's layout (layout/int1.py with int1sw.py, ota1.py, bootsw.py and
primitives.py; `make layout-plot`): int1sw's common-centroid capacitor array in the middle, the
two ota1 halves above it, a column of six bootstrapped switches on each side.

![int1 layout](plots/int1_layout.png)

The decimator's routed block (the stock flow's final GDS, met1 to met5 and vias; flow/plot_routed.py).

![routed decimator](plots/sinc3_routed.png)

The modulator converting +0.3 FS at tt (bench demo, loop, `make demo` at commit 17d6db9): y1 and
y2 (differential) and the bitstream, from the supply ramp on.

![demo run](plots/demo.png)

## Open items

Each is in `signoff/pending` with its reason and attempts; every one is still run and printed.

- dynamic_range at ss_cold: 83.21 dB against 86 dB (model, CI run of 44ea3da), after three
  attempts; met at the other corners (87.19 to 88.75 dB). INT2 loses 5.9% of its held output a
  cycle at ss_cold as its output switch and the adder's Ca2 switch open; the fix needs clkgen to
  open s's reset, then Ca2's switches, then INT2's output switch.
- int1_boot_drive: 0.806 to 0.876 VDD against 0.9 VDD (int1_loop, extracted int1; CI run of
  44ea3da). Two attempts by capacitance (a 510 fF bootstrap capacitor in bootsw, drawn, then larger
  shared drivers) were not adopted: the larger capacitor took the model's dynamic range at
  ss_cold to 68.7 dB through both integrators' held loss, a cause still to be found.
- boot_stress_edges and bootdrv_stress_edges: 1.9833 and 1.9830 V against 1.98 V at ff_hot, out
  of reach after three attempts each: in sw_ron and bootdrv_t the gates sit on lines that a kit
  inverter takes a few mV past the rails; in the running modulator the DAC gating and clock lines
  go further past them, and devices there exceed 1.98 V by more at ff_hot and ff_cold (failing,
  not measured by either row).
- speed_conv_ff_cold: the CI run of 44ea3da took 67 minutes on 8 cores, inside its 80-minute
  limit, but the benches' summed run time, 432 minutes, is over the 200 minutes a 2-core machine
  allows, and the conversions take 29 to 49 minutes each against an aim of 20.
- Stretch rows, shown and gating nothing: ota1_gain_wide, int1_noise_dr, int1_settling,
  dynamic_range_90, boost_n_margin and boost_p_margin at ff_cold.
