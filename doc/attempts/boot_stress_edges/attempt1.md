# boot_stress_edges: attempt 1

The gate discharges into the capacitor's bottom plate, no device from g to vss: 2.10 V to 1.985 V at ff_hot (sw_ron).

The row stays pending, measured and unmet; the open items (signoff/pending) give the best figure and the cause.
