* The adder with its ten bootstrapped switches (cells/addnet.spice, the cell that the top places)
* and the comparator on its nodes: the load of the integrators in the loop benches. The
* including deck drives the phase lines p1a p1ab p2h p2hb and pc. Its inner nodes are
* xadd.l1p, xadd.xl1yp.g and so on.
.include ../cells/addnet.spice
Xadd  y1p y1n y2p y2n vcm sp sn p1a p1ab p2h p2hb vdd 0 addnet
Xcomp sp sn pc dq dqb vdd 0 comp
