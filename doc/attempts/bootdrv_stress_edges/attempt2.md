# bootdrv_stress_edges: attempt 2

The dummy pfet Mdn on n, as in bootsw: n - bb 1.9846 V to 1.9812 V, peak 1.9846 V to 1.9830 V at ff_hot (bootdrv_t).

The row stays pending, measured and unmet; the open items (signoff/pending) give the best figure and the cause.
