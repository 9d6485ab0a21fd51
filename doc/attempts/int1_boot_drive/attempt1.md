# int1_boot_drive: attempt 1

A larger bootstrap capacitor in bootsw, drawn: Cb from about 140 fF (MIM 6.4 x 10.4 um) to about
510 fF (24 x 10.4 um), and the top plate's recharge device Mct from 0.5/0.15 um to 2/0.3 um (with
0.5 um the larger Cb was still recharging 50 ns after ck fell and held n 19 nV over VDD, which
failed boot_stress_steady at ss_cold at reltol 1e-5 and 1e-6 alike; 1 and 2 um at 0.15 um leaked
Cb while on). bootsw grew from 20.62 x 12.21 um to 38.22 x 13.21 um and int1 from 124.0 to
126.0 um wide; signoff's bootsw, int1sw and int1 configurations passed (DRC, LVS, extraction,
their rows and int1's layout fault). Runs: int1_loop at the five corners, sw_ron at ss_cold and
ff_hot, bootsw_ron, int2_loop, adder_t, comp_t at ss_cold, clkgen_t at ss_cold and ff_cold,
signoff sim, drawn cells extracted.

- boot_drive_min: 0.853 (ff_hot) to 0.898 VDD (ss_cold), from 0.806 to 0.876: still under 0.9
  at every corner. The bootsw switches now keep 0.938 to 0.957 VDD of their capacitor (0.811 to
  0.876 before); the least drive now belongs to the shared bootstrap drivers of INT2 and the
  adder (bootdrv, nc = 4 and 3, not changed), 0.853 VDD at ff_hot.
- Worse: boot_stress_edges at ff_hot 1.9833 to 2.0288 V (Mgt's |Vgs| at turn-on with a high
  input: Mib lifts bb faster than n follows, on top of Cb's larger voltage); the switch's charge
  injection -4.85 to -6.10 mV at ff_hot (sw_ron); y2's held step in the adder -7.42 to -9.09%
  at ss_cold (adder_t), which bears on the dynamic range there, already missed.
- Much worse, found in the second attempt's runs: the model bench (block runs on this bootsw)
  read the dynamic range at ss_cold 68.75 dB (83.21 dB before; 86 dB row) and the SNDR 73.80 dB
  (81.85; 78 dB row), with INT2's loss a cycle 0.059 to 0.111 and INT1's 0.0013 to about 0.011;
  86.59 dB at tt (88.10). The loss is the circuit's: 0.1146 at reltol 1e-5 and 1 ns steps against
  0.1117 at the deck's settings. Its mechanism is not yet shown (more charge from the larger
  capacitor's plates at turn-off is a guess).
- Better: Ron at ss_hot 0.947 to 0.812 kOhm (bootsw_ron); int2_boot_drive 0.971 to 0.999 at
  ff_hot. Unchanged within 0.4 degrees: the INT1 and INT2 loops' phase margins; comp_delay.

Not adopted: the row is still missed, the dynamic range and the SNDR at ss_cold fall far under
their rows, and the stress at the clock's edges and y2's held step get worse. The next step is larger bootdrv capacitors (nc 12 and 8) with this Cb.
The row stays pending, measured and unmet; the open items (signoff/pending) give the best figure and the cause.
