* comp: single-bit quantizer, a StrongARM latch followed by an SR latch (the reference
* design's section 4.1.3, its Figure 12).
* Ports: inp inn pc d db vdd vss
*   inp, inn  the adder's nodes (about 0.35 pF each: Ca1 and Ca2, whose other plates stay
*             driven, on y1 and vcm, until pc has fallen), common mode about VDD/2
*   pc        high = evaluate, low = reset (StrongARM outputs to vdd; the SR latch holds)
*   d, db     the decision: d high when inp > inn at pc's rising edge, held until the next
*             decision; each drives the DAC gating logic (about 20 fF), through a buffer
*
* Operation. pc low: Xrx, Xry pull the StrongARM outputs x and y to vdd and Xrp, Xrq its
* inner nodes p and q, so no state is carried from one decision to the next; with x and y
* high, xb and yb are low and the SR latch holds dl and dlb (d and db through buffers). pc
* rises: Xt turns on, X1 and X2 discharge p and q at a rate set by inp and inn, the
* cross-coupled pair X3 to X6 regenerates, and x (the inp side) falls when inp > inn. x low
* lifts xb, which sets dl, and so d, high through the NOR latch; y low sets dlb and db high.
* Once decided, the StrongARM draws no static current.
* Kickback: the inputs see p, q and the tail swing through X1's and X2's gate-drain and
* gate-source capacitance only; the pair is kept small for that reason (about 4 fF of gate
* area capacitance each, an estimate, against the adder's 0.35 pF). comp_t, on the adder network
* with the loop's phases, reads at most 5.4 mV on sp and 1.8 mV on sp - sn at tt (3.3 and 0.86 mV
* at ss_cold), from pc's rise until the adder's plates are released; the differential part
* comes with regeneration, after the decision.
* Internal nodes x, y (StrongARM outputs), xb, yb (their inverses), p, q (input-pair drains),
* tl (tail) and dl, dlb (the SR latch) keep these names: benches reach them.

.subckt comp inp inn pc d db vdd vss
* tail switch: 1.5 um, as wide as the input pair, so that the tail falls fast and the pair's
* current, not the tail's, sets the integration; minimum L for speed
Xt tl pc vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* input pair: W 1.5 um, L 0.3 um (0.45 um^2, three times the minimum area) trades Vth
* mismatch against gate capacitance, so kickback into 0.35 pF stays at a few mV; two
* instances so that each draws its own mismatch
X1 p inp tl vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
X2 q inn tl vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* cross-coupled nfets: 1 um, about the input pair's drive, so regeneration does not wait on
* them; minimum L for the highest gm per capacitance
X3 x y p vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X4 y x q vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled pfets: 1 um restores the winning output to vdd within a ns or two and holds
* it while pc stays high
X5 x y vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
X6 y x vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset pfets on the outputs: 0.5 um recharges x and y (a few fF) within a few ns of pc
* falling, far inside the 500 ns of reset
Xrx x pc vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xry y pc vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset pfets on the inner nodes: 0.42 um (minimum) also clears p and q, so that the last
* decision leaves no charge behind (memory-free)
Xrp p pc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrq q pc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverters: x and y each drive one equal, minimum inverter, whose input capacitance
* does not depend on the SR latch's state; a latch gate hung on x and y directly would load
* them unequally by the state it holds, a source of hysteresis
Xix xb x vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xipx xb x vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiy yb y vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xipy yb y vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SR latch, two NOR gates: dl = nor(yb, dlb), dlb = nor(xb, dl); xb high (x fell, inp > inn)
* clears dlb and so sets dl; with xb and yb low (reset) the latch holds. nfets 0.42 um
* (minimum); series pfets 0.84 um each, twice minimum, so that the rising side is not the slow
* one. Its nodes carry only each other's gates and one output inverter each; the DAC gating logic
* and its line hang on the buffers below
Xna dl yb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnb dl dlb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpa sa yb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpb dl dlb sa vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnc dlb xb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnd dlb dl vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpc sb xb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd dlb dl sb vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output buffers: d = not dlb, db = not dl (the same sense as the latch's own nodes). They take
* the 20 fF line off the latch, which then sets faster: comp_t's 1 mV decision 2.24 ns at ss_cold
* against 2.87 ns with the latch driving the line. They were added against the latched bit's
* upsets at phase 2's start, which they did not cure (the solver's; the time-step guide did).
* nfet 1 um, pfet 2 um, twice as wide for the PMOS's lower mobility so that both edges into the
* line take about the same time (an estimate, about 0.1 ns), each pair about 3 fF on the latch
Xbdn d dlb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbdp d dlb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbbn db dl vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbbp db dl vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire estimate: the pc line across the latch, about 20 um of metal 1
Cwpc pc vss 2f
.ends comp
