# metermodulator: datasheet

Second-order, single-bit, discrete-time delta-sigma modulator, SKY130 (sky130A), regular 1.8 V
devices only. Every figure here is a transistor-level ngspice run of the schematic (no layout
yet), through the bench named beside it; the results table in the README gives the worst corner
of each row. Nothing here comes from a model: the Python model is not built yet.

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

## Main figures (schematic)

| figure | value | bench, corner |
|---|---|---|
| bitstream mean error, -0.5 FS DC, 300 cycles | 0.0034 FS | conv_tt, tt |
| bitstream mean error, +0.3 FS DC, 200 cycles | 0.0120 FS at most, at ff_cold (five corners) | conv |
| least headroom of y1, y2 (+0.3 FS) | 0.259 V at tt (limit 0.3 V, missed); 0.441 V at ss_cold | conv |
| power, converting -0.5 FS | 53.8 uW | conv_tt, tt |
| first-integrator OTA DC gain, 0.3 V to VDD-0.3 V | 94.6 dB worst (ff_hot); 104.6 dB least of 20 mismatch samples at tt | ota1_dc |
| first-integrator OTA, main-branch current, gm | 6.1 uA, 233 uS (tt) | ota1_dc |
| INT1 loop phase margin, integrating phase | 79.4 deg worst (ff_cold), crossover 7.8 MHz at tt | int1_loop |
| INT2 loop phase margin | 82.3 deg worst (ff_cold) | int2_loop |
| INT1 settling, step left after 460 ns | 27 ppm (tt), 204 ppm (ss_cold), 91 ppm (ff_hot) | int1_step |
| comparator decision for 1 mV | 2.9 ns (ss_cold), 1.0 ns (tt) | comp_t |
| clock non-overlap | 7.2 ns (ff_cold) to 16.0 ns (ss_cold) | clkgen_t |
| comparator window (pc), ends before the adder's reset | 4.0 ns (ff_cold) to 8.3 ns (ss_cold) ahead | clkgen_t |
| bootstrapped switch on-resistance, 0.3 V to VDD-0.3 V | 0.65 kOhm at most (ss_cold) | sw_ron |

Not yet measured: dynamic range, SNDR (they need the model), noise, and anything extracted.

## Curves

Both plots are generated files: `make plots` remakes them (tools/plot_gain.py and
tools/plot_demo.py draw them from the runs; the numbers are ngspice's).

ota1's DC gain against its output level at the five corners (ota1_dc, schematic). The
requirement is 60 dB from 0.3 V to VDD-0.3 V; the stretch goal, from 0.2 V to VDD-0.2 V, is missed
at ss_hot and ff_hot.

![ota1 gain against output level](plots/ota1_gain.png)

The modulator converting +0.3 FS at tt (bench demo, schematic): y1 and y2 (differential) and the
bitstream, from the supply ramp on.

![demo run](plots/demo.png)
