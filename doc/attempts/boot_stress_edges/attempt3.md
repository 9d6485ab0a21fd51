# boot_stress_edges: attempt 3

A dummy nfet on bb gated by ck against Mcb's channel charge, 0.84 to 3 um, a trial on the extracted cell: Mct's |Vgs| 1.9828 V to 1.9811 V, the peak stays 1.9833 V on the bench's ckb line, which its kit inverter drives 3.3 mV over VDD; not adopted.

The row stays pending, measured and unmet; the open items (signoff/pending) give the best figure and the cause.
