comp block run: the comparator's offset on the adder network, a short ramp (model/blocks.py)
* The decision path of benches/comp_t.sp: clkgen's phases, the adder with its ten bootstrapped
* switches (addnet) and the comparator on its nodes, in a bench-only parent (dpath, instance
* xdut). clkgen takes an ideal clock (2 ns edges) in place of comp_t's kit inverter. y1 and y2 are
* the integrators' held outputs: a bench source through 500 Ohm and the integrator's output
* bootsw (on p2 for y1, p1 for y2) onto Ci1 (4 pF) and Ci2 (0.5 pF) to vcm, as in comp_t.
* clk rises, and phase 1 starts, at 0.1 us + k us; pc rises about 10 ns later: decision k. y1's
* sources change at 0.3 + (k-1) us (in phase 1, y1's switch open), so the level set then is
* decided at decision k. y2 stays at vcm; y1 = gy u with gy = 3.6 (comp_t's figure for the
* adder's y1 weight), u the wanted input at the nodes:
*   decisions 1 and 2: u = +1 mV, -1 mV (the path's first cycles);
*   decisions 3 to @KLAST@: a ramp of u from @RLO@ mV to @RHI@ mV in equal steps.
* For each ramp decision k: vs_k, the input difference v(sp) - v(sn) 1 ns before pc rises
* through VDD/2 (what the latch sees), and d_k, v(d) 300 ns after. model/blocks.py takes the
* offset midway between the last vs for d low and the first for d high.
* reltol 1e-5 and steps of at most 2 ns, as comp_t (the latch resolves a fraction of a mV).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/addnet.spice
Vdd vdd 0 {vdd}
.param gy = 3.6
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 100
Vck clk 0 PULSE(0 {vdd} 100n 2n 2n 498n 1u)

.subckt mdpath clk y1sp y1sn y2sp y2sn vcm d db vdd vss
Xck clk p1 p1b p1d p1db p1a p1ab p2 p2b p2d p2db p2h p2hb pc vdd vss clkgen
* the phases' other loads, as comp_t (MIM as there)
XL1 p1 vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL2 p1b vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL3 p1d vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL4 p1db vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL5 p2 vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL6 p2b vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL7 p2d vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL8 p2db vss sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XL9 p1a vss sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5 MF=1
XL10 p1ab vss sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5 MF=1
XL12 p2h vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1
XL13 p2hb vss sky130_fd_pr__cap_mim_m3_1 W=5.4 L=5.4 MF=1
XL11 pc vss sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1
Ry1p y1sp o1p 500
Ry1n y1sn o1n 500
Xo1p o1p y1p p2 p2b vdd vss bootsw
Xo1n o1n y1n p2 p2b vdd vss bootsw
XCi1p vcm y1p sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1
XCi1n vcm y1n sky130_fd_pr__cap_mim_m3_1 W=44.6 L=44.6 MF=1
Ci1pb y1p vss 200f
Ci1nb y1n vss 200f
Ry2p y2sp o2p 500
Ry2n y2sn o2n 500
Xo2p o2p y2p p1 p1b vdd vss bootsw
Xo2n o2n y2n p1 p1b vdd vss bootsw
XCi2p vcm y2p sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCi2n vcm y2n sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
Ci2pb y2p vss 25f
Ci2nb y2n vss 25f
Xadd y1p y1n y2p y2n vcm sp sn p1a p1ab p2h p2hb vdd vss addnet
Xcomp sp sn pc d db vdd vss comp
.ends mdpath

Vy1p y1sp vcm_s PWL(@VY1P@)
Vy1n y1sn vcm_s PWL(@VY1N@)
Vy2p y2sp vcm_s 0
Vy2n y2sn vcm_s 0
Xdut clk y1sp y1sn y2sp y2sn vcm d db vdd 0 mdpath
* 20 fF on each output (the DAC gating logic), as comp_t
XLd d 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XLdb db 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
.save v(vdd) v(d) v(xdut.pc) v(xdut.sp) v(xdut.sn)
.options reltol=1e-5
.tran 0.05n @TSTOP@ 0 2n
.control
set num_threads=1
run
let vm = 0.5*v(vdd)[0]
let vdf = v(xdut.sp) - v(xdut.sn)
@MEAS@
.endc
.end
