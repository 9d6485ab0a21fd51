* The modulator's bench surroundings, shared by the conversion benches: the top cell with every
* block as transistors, fed as the architecture's Benches section says. The deck that includes
* this file sets x (the DC input in full-scale units) before it.
* - The supply ramps from 0 V in tramp, and every source ramps with it; the run starts from 0 V
*   (uic), since a failed operating point would leave the latches metastable.
* - vcm = VDD/2 and the references VDD/2 +/- 0.4 V, each through 100 Ohm; each input side through
*   500 Ohm, at VDD/2 +/- 0.4 x.
* - The 1 uA bias comes from a current source with 100 MOhm in parallel, so the pin sees 1 uA
*   within about 1.2%.
* - The clock: the deck's own source drives ckn, which a kit inverter turns into clk; clk is high
*   in the first half of each 1 us cycle (phase 1), so cycle n spans (n-1) us to n us.
* - bs drives the input of a kit inverter, the load of the digital filter that follows.
* - The clock's driver and bs's load run from vddb, a supply of the bench's own (not counted in
*   the modulator's power).
* - The time-step guide (decision_steps.inc): breakpoints every 0.5 ns where the comparator decides
*   and resets and where the adder resets, so that no solver step crosses those edges (design review, finding R13),
*   and at every other edge of the phases, in windows that follow the corner's supply (the edges of
*   clkgen_t at the corners of that supply).
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/addnet.spice
.include ../cells/metermodulator.spice
.param tramp = 2u
Vdd   vdd   0 PWL(0 0 {tramp} {vdd})
Vcm   vcm_s 0 PWL(0 0 {tramp} {vdd/2})
Rcm   vcm_s vcm 100
Vrp   vrp_s 0 PWL(0 0 {tramp} {vdd/2+0.4})
Rrp   vrp_s vrefp 100
Vrn   vrn_s 0 PWL(0 0 {tramp} {vdd/2-0.4})
Rrn   vrn_s vrefn 100
Vip   vip_s 0 PWL(0 0 {tramp} {vdd/2+0.4*x})
Rip   vip_s vinp 500
Vin   vin_s 0 PWL(0 0 {tramp} {vdd/2-0.4*x})
Rin   vin_s vinn 500
Ib    vdd ibias 1u
Rb    vdd ibias 100Meg
* the bench's two kit inverters (the clock's driver and bs's load) take their supply from a
* source of their own, vddb, so that the modulator's power counts none of theirs
Vddb  vddb  0 PWL(0 0 {tramp} {vdd})
Xckd  ckn 0 0 vddb vddb clk sky130_fd_sc_hd__inv_4
Xdut  vinp vinn vrefp vrefn vcm ibias clk bs vdd 0 metermodulator
Xload bs 0 0 vddb vddb bsb sky130_fd_sc_hd__inv_1
.include decision_steps.inc
