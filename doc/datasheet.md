# metermodulator: datasheet

Second-order, single-bit, discrete-time delta-sigma modulator, SKY130 (sky130A), regular 1.8 V
devices only. Every figure here is a transistor-level ngspice run through the bench named beside
it, with the drawn cells (ota1, bootsw, int1sw, int1) from their extracted netlists and every
other block from its schematic, or, where it says so, the loop model (model/) with its
parameters from block runs at the same corner; the results table in the README gives the worst
corner of each row.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 125 C |
| clock | 1 MHz, 50% duty, from outside (phase 1 while clk is high) |
| oversampling ratio, band | 256, 1.95 kHz |
| references | vrefp = VDD/2 + 0.4 V, vrefn = VDD/2 - 0.4 V, vcm = VDD/2, from outside |
| full scale | vinp - vinn = +/-0.8 V (each side vcm +/- 0.4 V) |
| bias | 1 uA into ibias |
| output | bs, one bit a cycle, valid at clk's falling edge; bs = 1 counts +1 |

## Pins

| pin | direction | meaning |
|---|---|---|
| vinp, vinn | in | differential input (source impedance in the benches: 500 Ohm a side) |
| vrefp, vrefn, vcm | in | references and common mode (100 Ohm in the benches) |
| ibias | in | 1 uA bias current, into a diode nfet |
| clk | in | 1 MHz clock, rail to rail |
| bs | out | bitstream |
| vdd, vss | supply | |

## Main figures

| figure | value | bench, corner, view |
|---|---|---|
| dynamic range, 1.95 kHz (-60 dBFS tone; full-scale sine 0.32 V^2) | 88.10 dB at tt; 83.21 dB at ss_cold (limit 86 dB, missed there), 87.19 to 88.75 dB at the other corners | model, with its block runs at each corner (CI run of 7574148) |
| SNDR, -6 dBFS at 490 Hz | 82.79 dB at tt; 81.65 dB worst (ff_hot) | model (CI run of 7574148) |
| model against transistors, bitstream mean | 0 FS at tt (conv_tt and conv), 0.010 FS worst (conv, ss_cold) | conv, conv_tt and their agreement post (CI run of 7574148) |
| bitstream mean error, -0.5 FS DC, 300 cycles | 0.00004 FS | conv_tt, tt, loop (CI run of 7574148) |
| bitstream mean error, +0.3 FS DC, 200 cycles | 0.0095 FS at most, at ss_cold (0.00006 to 0.0095 FS at the five corners) | conv, loop (CI run of 7574148) |
| least headroom of y1, y2 (+0.3 FS) | 0.536 V at ss_cold (limit 0.3 V) | conv, loop (CI run of 7574148) |
| integrators' differential swing (+0.3 FS; ideal loop 0.30 V and 0.076 V) | y1 0.29 to 0.32 V, y2 0.072 to 0.090 V | conv, loop (CI run of 7574148) |
| power, converting -0.5 FS | 73.4 uW (supply 71.5, references 0.70, vcm 0.76 uW) | conv_tt, tt, loop (CI run of 7574148) |
| input-referred offset after auto-zero, 10 mismatch samples | 0.11 mV mean, 1.11 mV sigma | offset_t, tt, loop (CI run of 7574148) |
| first-integrator OTA DC gain, 0.3 V to VDD-0.3 V | 94.7 dB worst (ff_hot); 105.3 dB least of 20 mismatch samples at tt, 91.2 dB at ff_hot | ota1_dc, extracted (CI run of 7574148) |
| INT1 loop phase margin, integrating phase | 80.84 deg worst (ff_cold, common mode) | int1_loop, extracted int1 (CI run of 7574148) |
| INT1 auto-zero loop phase margin | 73.7 deg worst (ss_cold) | az_loop, extracted int1 (CI run of 7574148) |
| INT2 loop phase margin | 84.4 deg worst (ff_cold) | int2_loop, schematic (CI run of 7574148) |
| INT1 settling, step left after 460 ns | 3.3 ppm (tt, ss_cold), 125.7 ppm (ff_hot: the step is over by 0.5 us, the rest a drift of the held phase) | int1_step, loop (CI run of 7574148) |
| DR implied by INT1's noise and Cs1's kT/C at 125 C (an estimate) | 87.95 dB at ff_hot | int1_noise, extracted int1 (CI run of 7574148) |
| comparator decision for 1 mV | 2.30 ns (ss_cold) | comp_t, schematic (CI run of 7574148) |
| comparator offset, 10 mismatch samples at tt | 11.7 mV sigma (the loop shapes it like quantization error) | comp_t, schematic |
| clock non-overlap | 7.2 ns (ff_cold) to 16.0 ns (ss_cold) | clkgen_t, schematic |
| bootstrapped switch on-resistance, 0.3 V to VDD-0.3 V | 0.62 kOhm (ss_cold, extracted); 0.947 kOhm (ss_hot, extracted) | sw_ron, bootsw_ron |
| area: ota1 (one half of INT1's OTA) | 1,684.8 um^2 (36.8 x 45.8 um) | drawn outline |
| area: INT1 (both ota1 halves, switches, capacitor array) | 48,138 um^2 (124.0 x 388.2 um) | drawn outline |

Not drawn: bias, clkgen, INT2, the adder, the comparator. The model's figures are those of one
seeded noise record and one seeded draw of capacitor mismatch a corner; its OTA noise term is an
estimate from .noise of the held phase.

## Curves

Both plots are generated files: `make plots` remakes them (tools/plot_gain.py and
tools/plot_demo.py draw them from the runs; the numbers are ngspice's).

ota1's DC gain against its output level at the five corners (ota1_dc, ota1 extracted from its drawn layout, the bias cell on its schematic; nominal devices at each corner). The
requirement is 60 dB from 0.3 V to VDD-0.3 V; the stretch goal, from 0.2 V to VDD-0.2 V, is missed
at ss_hot and ff_hot.

![ota1 gain against output level](plots/ota1_gain.png)

The modulator converting +0.3 FS at tt (bench demo, loop, `make demo` at commit 17d6db9): y1 and
y2 (differential) and the bitstream, from the supply ramp on. The bitstream's mean over cycles 21
to 120 is 0.3001, and bs changes state only at the decisions (no edge later than 200 ns into a
cycle).

![demo run](plots/demo.png)

The first integrator's layout (layout/int1.py with int1sw.py, ota1.py, bootsw.py and primitives.py; `make layout-plot`).

![int1 layout](plots/int1_layout.png)
