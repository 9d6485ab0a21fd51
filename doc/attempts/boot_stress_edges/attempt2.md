# boot_stress_edges: attempt 2

A dummy pfet Mdn on n gated by ckb takes Mpn's channel charge, Cb about 140 fF, ckb's track kept off g: peak 1.9871 V to 1.9833 V at ff_hot (sw_ron, extracted bootsw).

The row stays pending, measured and unmet; the open items (signoff/pending) give the best figure and the cause.
