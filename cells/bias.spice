* bias: every bias line of ota1 and ota2 from the 1 uA reference that flows into ibias.
* Not self-biased: the 1 uA comes in from outside, so no start-up circuit is needed.
*
* Lines (shared by the two halves of each OTA):
*   vbn, vbp   NMOS and PMOS mirror gates of ota1's boosters and level shifts
*   vp1        PMOS gate line of ota1's M2: a replica stack of M2/M4 at 4 of its 32 fingers
*              (1.2 uA) whose M2 drain is held by the replica cascode, so M2 gets 9.6 uA at its
*              own drain level
*   vp2        the same for ota2's M2 (1.5 uA a half), replica at 4/10
*   vcn2, vcp2 cascode gates that hold the input devices' drains (A, B) a little above their
*              Vdsat: they bias the replicas here and ota2's cascodes directly
*   vrn, vrp   reference levels of ota1's booster pairs (gate lines, no DC load): vrn is the
*              drain of the M1/M3 replica (the level of A), vrp the drain of an M2/M4 replica
*              (the level of B), each a little above the input device's Vdsat at every corner
*   vcn, vcp   gates of the booster level-shift cascodes M9 and M10
* Current from vdd at tt, 1.8 V: about 4.4 uA (7.9 uW), plus the 1 uA into ibias.
* Start-up: nothing here is self-biased, but every line must follow the supply ramp: the vbp
* diode runs at 1 uA (not 0.25) so that it can pull the PMOS mirror gates of both ota1 halves
* (about 1 pF) to their level within a microsecond of the ramp's end.
* PMOS devices that must ratio are built of equal 4 um fingers (nf >= 2): the kit's PMOS threshold
* moves with finger width below about 5 um. NMOS: the kit's current per width also moves with
* width at L = 2 (a 1 um leg gives 0.81 to 1.07 of half the 2/2 reference from ss_cold to ff_hot,
* a 4 um single finger 1.03 to 1.13 of twice it), so legs that must ratio (MB1, and ota1's
* booster legs) use fingers of about 2 um; the replica legs here that only set levels (MB5, MB6,
* MB12, MB13, MB14) ratio by width and carry that spread.
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
*
.subckt bias ibias vp1 vp2 vbn vbp vcn vcp vrn vrp vcn2 vcp2 vdd vss
* --- reference and mirror lines ---
* MB0: 2/2 diode for the 1 uA in (gate on vbn, tied to its drain through MBS); L = 2 for mirror
*      accuracy (ro) and matching; every NMOS leg is 0.5 um of this per 0.25 uA.
XMB0 ibias vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MBS: 0.42/1, gate on vdd, carries no DC current: closes MB0's diode and keeps the pin's kicks
*      off the vbn line (with the line's gate load, a low-pass).
XMBS ibias vdd vbn vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MB1: 2/2, a copy of MB0: 1 uA into the PMOS diode. Equal width to MB0 because a 1 um leg
*      gave 4% less than half (narrow-width effect), and the boosters' balance (A at vrn, B at
*      vrp) rests on the PMOS and NMOS units being equal; 1 uA also gives the vbp line its
*      slew at start-up.
XMB1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MB2: 16/1, 4 fingers of 4 um, PMOS diode at 1 uA (0.25 uA a 4 um finger): vbp.
XMB2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* --- NMOS drain level: replica of ota1's M1/M3 (32/1 at 9.6 uA) at 0.25 uA, the same density ---
* MB3: 4/1 (one 4 um finger) from vbp, 0.25 uA into the replica.
XMB3 g1r vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MR3: 0.84/1, ota1's M3 at 1/38, density-matched: same Vgs and body effect as M3.
XMR3 g1r vcn2 vrn vss sky130_fd_pr__nfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* MR1: 0.84/1, ota1's M1 at 1/38; its gate is taken from the top of the stack (wide-swing mirror
*      input), so it carries the 0.25 uA and its drain vrn sits at vcn2 - Vgs(MR3).
XMR1 vrn g1r vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* MB4: 4/1 (one 4 um finger) from vbp, 0.25 uA into the vcn2 generator.
XMB4 vcn2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MC1: 0.42/10 diode (about 130 times lower W/L per uA than MR3): its Vgs exceeds MR3's so that
*      vrn sits 60 to 100 mV above MR1's Vdsat from -40 to 125 C (schematic runs).
XMC1 vcn2 vcn2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- PMOS drain level: replica of ota1's M2/M4 (128/1, 128/0.5 at 9.6 uA, 32 fingers of 4 um) at
*     4 of its fingers (1.2 uA, the same 0.3 uA a finger), gives vp1 ---
* MB5: 2.4/2 from vbn, pulls 1.2 uA through the replica. 1.2 uA (not 0.6) because each phase 1
*      connects both ota1 halves' gp (0.75 pF couplings) to vp1: at 0.6 uA the line took three
*      to five cycles after the supply ramp to settle at ss_cold, and ota1's P booster sat
*      saturated meanwhile (M2 nearly off).
XMB5 vp1 vbn vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
* MR4: 16/0.5, 4 fingers of 4 um: ota1's M4 at 4 of its 32 fingers.
XMR4 vp1 vcp2 vbr vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MR2: 16/1, 4 fingers of 4 um: ota1's M2 at 4 of its 32 fingers; gate from the stack's bottom: this gate is vp1.
XMR2 vbr vp1 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MB6: 0.5/2 from vbn, 0.25 uA out of the vcp2 generator.
XMB6 vcp2 vbn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MC2: 0.42/3 PMOS diode: VDD - vcp2 exceeds Vsg(MR4) so that VDD - vbr is 60 to 160 mV above
*      MR2's Vdsat from -40 to 125 C (L = 3 chosen from runs at L = 2, 4 and 10).
XMC2 vcp2 vcp2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- vp2: replica of ota2's M2/M4 (20/1, 20/0.5 at 1.5 uA) at 4/10 ---
* MB13: 1.2/2 from vbn, 0.6 uA.
XMB13 vp2 vbn vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
* MR4B: 8/0.5, 2 fingers: ota2's M4 at 4/10; gate on vcp2 as ota2's M4.
XMR4B vp2 vcp2 vbr2 vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MR2B: 8/1, 2 fingers: ota2's M2 at 4/10; its gate is vp2.
XMR2B vbr2 vp2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- vcn, vcp: level-shift cascode gates (fold nodes of the boosters) ---
* MB11: 4/1 (one 4 um finger) from vbp, 0.25 uA.
XMB11 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MC3: 0.42/14 diode: vcn - Vgs(M9) puts the fold f5 0.14 to 0.26 V above vss (ff_cold to
*      ss_hot), above M7's Vdsat (0.07 to 0.12 V) with room for M5 above (L = 8 left f5 at
*      0.1 V at tt, M7 at its saturation edge and short of its current, which moved A off vrn;
*      L = 20 stopped the modulator's transient at its first time point at ss_cold).
XMC3 vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MB12: 0.5/2 from vbn, 0.25 uA.
XMB12 vcp vbn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* MC4: 0.42/14 PMOS diode: vcp + Vsg(M10) puts the fold f6 about 0.4 V below vdd at tt, so that
*      M8 works at a Vsd near its mirror's and keeps its ratio (L = 8 left 0.3 V).
XMC4 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- vrp: a second replica of ota1's M2/M4 at one of its 32 fingers (0.3 uA), whose M2 drain
*     is the P booster's reference level (the level of B). Kept apart from the vp1 replica so that the kicks the
*     booster pairs couple onto vrp never reach vp1.
* MB14: 0.6/2 from vbn, 0.3 uA through the replica.
XMB14 vp1r vbn vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
* MR4P: 4/0.5, one finger of 4 um: one finger of ota1's M4, gate on vcp2 as MR4.
XMR4P vp1r vcp2 vrp vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MR2P: 4/1, one finger of 4 um: one finger of ota1's M2; gate from the stack's bottom; drain is vrp.
XMR2P vrp vp1r vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- estimated wire loads: the lines run to both halves of ota1 and ota2 (about 100 um) ---
Cw_vp1 vp1 vss 10f
Cw_vp2 vp2 vss 10f
Cw_vbn vbn vss 10f
Cw_vbp vbp vss 10f
Cw_vcn vcn vss 10f
Cw_vcp vcp vss 10f
Cw_vrn vrn vss 10f
Cw_vrp vrp vss 10f
Cw_vcn2 vcn2 vss 10f
Cw_vcp2 vcp2 vss 10f
.ends bias
