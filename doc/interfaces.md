# metermodulator: block interfaces

The ports, phases and signal levels that every block of the modulator keeps to. A block changes
a port only with its reason written in its file, and this page changes with it.

## Levels

- VDD 1.62 to 1.98 V; vcm = VDD/2, vrefp = vcm + 0.4 V, vrefn = vcm - 0.4 V, from the bench.
- Full scale is vinp - vinn = +/-0.8 V, each side vcm +/- 0.4 V. bs = 1 counts as +1.
- Integrator outputs y1p, y1n, y2p, y2n stay within 0.3 V to VDD - 0.3 V at every instant.
- Bias: 1 uA into ibias (a diode nfet in the bias cell), from the bench.

## Phases (clkgen)

clk high is phase 1, clk low is phase 2; one cycle is 1 us. Every phase signal swings rail to rail
and, but for pc, comes with its complement (suffix b).

| signal | high | rule at every corner |
|---|---|---|
| p1 | phase 1 | never overlaps p2 or p2d; gap 5 to 30 ns |
| p1d | phase 1, falling later | falls 2 ns or more after p1 (bottom-plate sampling) |
| p1a | late phase 1 | rises 20 ns or more after pc rises, and 2 ns or more after pc and p2h have fallen; falls with or before p1d |
| p2 | phase 2 | never overlaps p1 or p1d |
| p2d | phase 2, falling later | falls 2 ns or more after p2 |
| p2h | phase 2, held through the comparator's decision: the adder's Ca1 on y1 and Ca2 on vcm | rises 2 ns or more after p1a falls (it may rise some ns before p2, never in late phase 1), fully on for at least 400 ns before p2 falls; stays fully on (above 90% of VDD) until pc has fallen to 10% of VDD (0.5 ns or more), and falls 2 ns or more before p1a rises (design review, finding R12) |
| pc | comparator evaluates, a pulse at the start of phase 1 | rises after p2d falls, falls before p2h does and 2 ns or more before p1a rises (the comparator is in reset whenever its inputs are reset, move or float on their parasitics alone); the one phase without a complement |

Sequence at the start of phase 1: p2 and p2d fall, p1 rises, pc rises (the comparator decides on
s, whose plates p2h still holds on y1 and vcm), pc falls, p2h falls (the adder's plates are
released), p1a rises (s reset, Ca2 to y2). The rows clk_pc_before_p2h, clk_p2h_before_p1a,
clk_p1a_before_p2h, clk_p2h_in_p2 and clk_pc_before_p1a (clkgen_t) hold this order.

## Ports

| block | ports |
|---|---|
| bias | ibias vp1 vp2 vbn vbp vcn vcp vrn vrp vcn2 vcp2 vdd vss |
| ota1 | gn gp out vbn vbp vcn vcp vrn vrp vdd vss |
| ota2 | gn gp out vcn2 vcp2 vdd vss |
| clkgen | clk p1 p1b p1d p1db p1a p1ab p2 p2b p2d p2db p2h p2hb pc vdd vss |
| comp | inp inn pc d db vdd vss |
| bootsw | in out ck ckb vdd vss |
| bootdrv | in g ck ckb vdd vss, parameter nc (a bootstrap driver shared by the switches from one input on one phase; g is its boosted gate line) |
| bootpass | in out g vss, parameter w (a pass device on a bootdrv's gate line) |
| addnet | y1p y1n y2p y2n vcm sp sn p1a p1ab p2h p2hb vdd vss (the adder's capacitor cell and its ten bootstrapped switches, the six from vcm on two shared drivers; y2 crossed) |
| int1sw, int2sw, adder | see the header of each file |
| int1 | vinp vinn vrefp vrefn vcm d db y1p y1n otap otan outp outn vp1 vbn vbp vcn vcp vrn vrp p1 p1b p1d p1db p2 p2b p2d p2db vdd vss (otap, otan: each ota1 output; outp, outn: the input of its output switch and CMFB sense switch; the level above joins each pair, a loop bench puts Tian's probe between them: design review, finding R17) |
| int2 | y1p y1n vcm y2p y2n vp2 vcn2 vcp2 p1 p1b p1d p1db p2 p2b p2d p2db vdd vss |
| metermodulator | vinp vinn vrefp vrefn vcm ibias clk bs vdd vss |

Bias lines: vp1 and vp2 are the PMOS gate lines that set each OTA's main-branch current while it
auto-zeroes (the switch networks connect gp to them); vbn and vbp are the NMOS and PMOS mirror
gate lines of OTA1's boosters and level shifts; vcn and vcp their cascode gates; vrn and vrp the
boosters' reference gate lines from replica stacks (each booster input is one side of a
differential pair whose other gate sits on vrn or vrp; they carry no DC current), which set the
levels of M1's and M2's drains; vcn2 and vcp2 OTA2's cascode gates.

bootsw: an NMOS switch between in and out whose gate is held at v(in) + VDD while ck is high, and
at vss while ck is low; `in` is the side with the low source impedance (the bootstrap capacitor's
bottom plate follows it).
