* bootpass: the switch device of a bootstrapped switch whose gate line comes from a shared
* bootdrv: an NMOS from in (the common input, the source side) to out.
* Ports: in out g vss. Parameter w: the width in um (the parent's choice for its node's settling;
* the bootsw's switch is 2 um).
* The gate line g reaches every bootpass of its driver: each carries a wire estimate of 2 fF to
* vss for its run of that line.
.subckt bootpass in out g vss w=2
* switch: minimum L for the lowest Ron per gate charge; junctions for a single finger
Xsw out g in vss sky130_fd_pr__nfet_01v8 W={w} L=0.15 nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
* wire load estimate on this switch's run of the gate line: 2 fF
Cgw g vss 2f
.ends bootpass
