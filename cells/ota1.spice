* ota1: one half of the first integrator's pseudo-differential OTA, the output swing-enhanced
* gain-boost inverter (reference design, section 2.2, Figure 2a), regular nfet_01v8 and
* pfet_01v8 only.
*
* Main branch (no other device in the stack, architecture "Bias of the inverters"):
*   vdd - M2 (gate gp) - B - M4 (gate gp4) - out - M3 (gate gn3) - A - M1 (gate gn) - vss
*   9.6 uA at tt: in the auto-zero phase gp sits on vp1 (a PMOS line made by a replica of M2/M4 in
*   the bias cell) and gn is shorted to out, so M1 takes M2's current. The main branch is 1.6 times
*   its first size (6 uA; 32 PMOS fingers, a multiple of four for the drawn cell's two mirrored
*   halves), with the first integrator's capacitors at 1.5 times: the integrating phase's noise
*   estimate (int1_noise) implied 88.4 dB of dynamic range at ff_hot with the first sizes, under
*   the 89 dB that the design review asks for before drawing; the sampled OTA noise goes as
*   1/C, so the capacitors and the current (for the same bandwidth) scale together. The bias cell
*   is unchanged: its replicas set current densities, which stay the same.
* N booster (drives M3's gate, keeps A at vrn): PMOS differential pair M5 (gate A) and M5R (gate
*   vrn) on the tail source M13, current sink M7 at the fold f5, level-shift cascode M9 (gate
*   vcn), load M11. M5R's drain goes to vss. Av1 = (gm5/2) (ro11 || gm9 ro9 (ro5 || ro7)).
*   M9's drain-source drop is the level shift that lets regular-threshold M5 and M3 both stay
*   saturated.
* P booster (drives M4's gate, keeps B at vrp): NMOS differential pair M6 (gate B) and M6R (gate
*   vrp) on the tail sink M14, current source M8 at the fold f6, level-shift cascode M10 (gate
*   vcp), load M12 (M12A, M12B). M6R's drain goes to vdd.
* Why a pair: an input device whose source sits on a shared rail asks for a current that grows
*   exponentially with its gate (a kick at a phase change moves A or B by a few hundred mV); the
*   rail could not source it, sagged, and the booster locked with M3 or M4 off. The tail bounds
*   each input's current to 1 uA, so the worst kick only swings the fold by the tail current,
*   and vrn and vrp are gate lines that carry no DC current: the bias cell's replica levels of
*   A and B (balance puts A at vrn and B at vrp up to the pair's offset).
* Currents at tt (all mirrored from the 1 uA reference through vbn and vbp, so the booster
*   bandwidth tracks the main loop): each booster 1.5 uA from vdd (tail 1 uA, 0.5 uA a side at
*   balance; fold 1 uA; level shift 0.5 uA), 3 uA a half. The fold current minus the
*   level-shift current is the input side's share at balance, so A and B sit at vrn and vrp;
*   the fold is of one device type and the tail and level shift of the other, so a difference
*   between the NMOS and PMOS mirror units offsets A and B: with the fold at twice the level
*   shift the offset is twice the unit difference over the side's gm (a fold of three times the
*   level shift gave three times, 30 mV on A at ff_hot).
*   Slew of gn3 and gp4: +/- 0.5 uA into about 0.2 and 0.35 pF (gates, compensation), 1.5 to
*   2.5 V/us, bounded in both directions.
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
*
.subckt ota1 gn gp out vbn vbp vcn vcp vrn vrp vdd vss
* --- main branch ---
* M1: 32/1, weak inversion at 9.6 uA (gm/Id about 21 /V, Vdsat about 65 mV) for low Vdsat (swing)
*     and gm; L = 1 for gm*ro about 120.
XM1 a gn vss vss sky130_fd_pr__nfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* M3: 32/1 cascode, same density as M1 so that the bias cell's replica (M1/M3 at 1/38 scale, the
*     same current density) predicts A; L = 1 for intrinsic gain under the booster.
XM3 out gn3 a vss sky130_fd_pr__nfet_01v8 W=32 L=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* M4: 128/0.5 cascode in 32 fingers of 4 um, wide and short for the lowest |Vgs| (its gate must
*     stay above M12's Vdsat at ss_cold, 1.62 V) and low Vdsat; the booster supplies the gain
*     L = 0.5 gives up. Same 4 um finger as its replicas in the bias cell (MR4, MR4P).
XM4 out gp4 b vdd sky130_fd_pr__pfet_01v8 W=128 L=0.5 nf=32 ad=37.12 as=37.12 pd=256.58 ps=256.58
* M2: 128/1 in 32 fingers of 4 um, deep weak inversion at 9.6 uA (Vdsat about 80 mV); the
*     fingers match its replicas in the bias cell (4 um fingers at 0.3 uA a finger), which set
*     vp1 and vrp (PMOS threshold depends on finger width below about 5 um: widths kept equal).
XM2 b gp vdd vdd sky130_fd_pr__pfet_01v8 W=128 L=1 nf=32 ad=37.12 as=37.12 pd=256.58 ps=256.58
* --- N booster (pair M5/M5R, tail M13, sink M7, level shift M9, load M11) ---
* M5, M5R: 8/0.5, 2 fingers of 4 um each, 0.5 uA a side at balance: weak inversion (gm about
*     14 uS), L = 0.5 for a low |Vgs| (the tail must stay 0.3 V or more below vdd at ss_cold,
*     1.62 V); separate instances so that they mismatch independently (offset on A only).
*     Bodies on the tail (own n-well): no body effect, the pair's Vsg and offset stay small.
XM5 f5 a tn tn sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5R vss vrn tn tn sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* M13: 16/1 in 4 fingers of 4 um sources the 1 uA tail (as the 16/1 vbp diode at 1 uA): this
*     bounds M5's current whatever A does.
XM13 tn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* M7: 2.1/2 sinks 1 uA: the 2/2 reference diode plus 5% for the current it loses at the
*     fold's 0.14 to 0.26 V against the diode's 0.6 V (runs: 5 to 6.5% at every corner); one
*     finger near 2 um, since the kit's NMOS current per width moves with width at L = 2 (a
*     1 um leg gives 0.81 to 1.07 of half the 2 um one from ss_cold to ff_hot); L = 2 for ro7.
XM7 f5 vbn vss vss sky130_fd_pr__nfet_01v8 W=2.1 L=2 ad=0.609 as=0.609 pd=4.78 ps=4.78
* M9: 2/0.5 level-shift cascode at 0.5 uA, the density of the bias cell's vcn reference;
*     vcn - Vgs9 sets the fold f5 (room for M7 below and M5 above).
XM9 gn3 vcn f5 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M11: 8/1 in 2 fingers sources 0.5 uA (half of the 16/1 vbp diode at 1 uA).
XM11 gn3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* --- P booster (pair M6/M6R, tail M14, source M8, level shift M10, load M12A/B) ---
* M6, M6R: 4/1 at 0.5 uA a side, weak inversion; L = 1 for matching (offset on B); separate
*     instances. Bodies on vss (regular nfet in the substrate).
XM6 f6 b tp vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6R vdd vrp tp vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* M14: 2/2 sinks the 1 uA tail (as the 2/2 reference diode): bounds M6's current.
XM14 tp vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M8: 16/1 in 4 fingers sources 1 uA (as the 16/1 vbp diode).
XM8 f6 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* M10: 16/0.5 in 4 fingers, level-shift cascode at 0.5 uA, density of the vcp reference.
XM10 gp4 vcp f6 vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* M12A, M12B: two 2/2 in series sink 0.5 uA (0.47 uA at every corner in runs): half the 2/2
*     reference diode without a narrower finger (see M7); the stack's length sets the booster
*     gain.
XM12A gp4 vbn m12 vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12B m12 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- booster compensation ---
* CC3: 53 fF MIM (5 x 5 um) from gn3 to vss, CC4: 0.1 pF MIM (7 x 7 um) from gp4 to vss: they
*     put each booster's unity-gain frequency (about 3 MHz) well below the poles at A, B and
*     the folds, for about 70 degrees of margin (ota1_boost at tt). Without them the P booster
*     was underdamped (43 degrees, measured with twice these booster currents) and int1_step
*     kept a slow tail: 141 ppm of the step at 460 ns at tt. Bottom plates on vss: their 5%
*     parasitics (3 and 5 fF) are shorted there.
XCC3 gn3 vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCC4 gp4 vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
.ends ota1
