# bootdrv_stress_edges: attempt 1

Mib 2 um and Mcb 6 um against bb's dip at the rising edge: 1.93 V to 1.89 V at ss_cold (bootdrv_t).

The row stays pending, measured and unmet; the open items (signoff/pending) give the best figure and the cause.
