# bootdrv_stress_edges: attempt 3

Gate resistors against the clock lines' bump, a trial on the schematic: 10 kOhm into Mcb's gate took it to 1.9809 V, but with resistors on ck's entry n's rise pulled Mpn's gate to -92 mV (Mpn 2.07 V); not adopted.

The row stays pending, measured and unmet; the open items (signoff/pending) give the best figure and the cause.
