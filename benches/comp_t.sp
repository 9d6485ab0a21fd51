comp_t: the comparator on the adder network: decision time, sign at +/-1 mV, kickback, offset, missed decisions and power
* The decision path as in the top: clkgen's phases (clkgen fed by a 2 ns-edge pulse through the
* kit's inverter sky130_fd_sc_hd__inv_4), the adder with its ten bootstrapped switches (addnet,
* the top's own cell) and the comparator on its nodes, held in a bench-only parent (dpath) whose
* instance is xdut, so that the names are those of the top: xdut.pc, xdut.sp, xdut.xcomp.x.
* clk rises, and phase 1 starts, at 0.1 us + k us; pc rises about 10 ns later: decision k.
* y1 and y2 are the integrators' held outputs: a bench source through 500 Ohm and a
* bootstrapped switch, the integrator's own output switch (on p2 for y1, on p1 for y2), onto the
* integrator's capacitor (Ci1 = 6 pF and Ci2 = 1.5 pF as the design's, cells/int1sw.spice and
* cells/int2sw.spice, MIM, to vcm, with their 5% parasitics).
* So y1 is held on Ci1 through phase 1, while the comparator decides, as in the loop; Ca1 tracks
* it from p2h's rise until after the decision. vcm comes through 100 Ohm.
* The adder's node sees u = (Ca1 (y1p - y1n) + Ca2 (y2p - y2n))/(Ca1 + Ca2 + Cpar): y2 is held at
* vcm (no differential) and y1's sources step by gy times the wanted u, gy = 3.6 (Ca1 = 0.1 pF
* against about 0.36 pF; adder_t measures the weight). y1's sources change at 0.3 us + j us,
* in phase 1 while y1's switch is open; the level set at 0.3 + (k-1) us reaches the node in
* phase 2 and is decided at decision k:
*   decisions 1 to 8: u = +1, -1, +1, ... mV, so that every decision toggles d;
*   decisions 9 to 39: a ramp of u from about -29 mV to +31 mV, 2 mV a decision, for the offset.
* Figures: delay_1mv_ns, from pc rising through VDD/2 to the later of d and db crossing
* VDD/2, worst of decisions 2 to 8 (where an offset over 1 mV leaves d unchanged, to the
* StrongARM output that falls for good); wrong_decisions among them (by the source's sign);
* input_min_mv, the least |v(sp) - v(sn)| 1 ns before those pc edges (what the latch saw);
* kickback_mv, the largest step on sp from 1 ns before pc rises until p2h leaves 90% of VDD
* (the plates still driven; pc has fallen before), and kickback_diff_mv the same on sp - sn;
* offset_mv, the input difference at the nodes 1 ns before pc rises, midway between the last
* decision for db and the first for d on the ramp (within 1 mV); missed_decisions, the pc pulses
* of decisions 2 to 39 in which neither StrongARM output falls through VDD/2 while pc is high
* (benches/decisions.inc); power_uw, the comparator's supply over decisions 2 to 8.

Vdd vdd 0 {vdd}
.param gy = 3.6
Vcm vcm_s 0 {vdd/2}
Rcm vcm_s vcm 100
* clock
Vsrc src 0 pulse({vdd} 0 100n 2n 2n 498n 1u)
Xdrv src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

.subckt dpath clk y1sp y1sn y2sp y2sn vcm d db vdd vddc vss
Xck clk p1 p1b p1d p1db p1a p1ab p2 p2b p2d p2db p2h p2hb pc vdd vss clkgen
* the phases' other loads (the integrators' switches and wires), as in clkgen_t; on p1a, p1ab,
* p2h and p2hb the stated loads less the adder's own switches (about 15 fF on each)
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
* pc's other loads (wiring), with comp's own input on top: about 30 fF in all
XL11 pc vss sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1
* y1: 500 Ohm, the first integrator's output switch (p2), Ci1 6 pF to vcm ((54.62 + 0.15)^2 um^2
* at 2 fF/um^2) and its bottom plate's 300 fF (5%)
Ry1p y1sp o1p 500
Ry1n y1sn o1n 500
Xo1p o1p y1p p2 p2b vdd vss bootsw
Xo1n o1n y1n p2 p2b vdd vss bootsw
XCi1p vcm y1p sky130_fd_pr__cap_mim_m3_1 W=54.62 L=54.62 MF=1
XCi1n vcm y1n sky130_fd_pr__cap_mim_m3_1 W=54.62 L=54.62 MF=1
Ci1pb y1p vss 300f
Ci1nb y1n vss 300f
* y2: 500 Ohm, the second integrator's output switch (p1), Ci2 1.5 pF to vcm (the design's,
* cells/int2sw.spice; (27.24 + 0.15)^2 um^2 at 2 fF/um^2) and its 75 fF
Ry2p y2sp o2p 500
Ry2n y2sn o2n 500
Xo2p o2p y2p p1 p1b vdd vss bootsw
Xo2n o2n y2n p1 p1b vdd vss bootsw
XCi2p vcm y2p sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
XCi2n vcm y2n sky130_fd_pr__cap_mim_m3_1 W=27.24 L=27.24 MF=1
Ci2pb y2p vss 75f
Ci2nb y2n vss 75f
* the adder with its switches, and the comparator (its supply on vddc, through the ammeter)
Xadd y1p y1n y2p y2n vcm sp sn p1a p1ab p2h p2hb vdd vss addnet
Xcomp sp sn pc d db vddc vss comp
.ends dpath

* y1's sources: vcm plus and minus half of gy times u; y2's at vcm
Vy1p y1sp vcm_s pwl(
+ 0u {gy*-0.5e-3} 0.3u {gy*-0.5e-3} 0.302u {gy*0.5e-3} 1.3u {gy*0.5e-3} 1.302u {gy*-0.5e-3}
+ 2.3u {gy*-0.5e-3} 2.302u {gy*0.5e-3} 3.3u {gy*0.5e-3} 3.302u {gy*-0.5e-3} 4.3u {gy*-0.5e-3}
+ 4.302u {gy*0.5e-3} 5.3u {gy*0.5e-3} 5.302u {gy*-0.5e-3} 6.3u {gy*-0.5e-3} 6.302u {gy*0.5e-3}
+ 7.3u {gy*0.5e-3} 7.302u {gy*-0.5e-3} 8.3u {gy*-0.5e-3} 8.302u {gy*-15.5e-3} 39.3u {gy*15.5e-3})
Vy1n y1sn vcm_s pwl(
+ 0u {gy*0.5e-3} 0.3u {gy*0.5e-3} 0.302u {-gy*0.5e-3} 1.3u {-gy*0.5e-3}
+ 1.302u {gy*0.5e-3} 2.3u {gy*0.5e-3} 2.302u {-gy*0.5e-3} 3.3u {-gy*0.5e-3}
+ 3.302u {gy*0.5e-3} 4.3u {gy*0.5e-3} 4.302u {-gy*0.5e-3} 5.3u {-gy*0.5e-3}
+ 5.302u {gy*0.5e-3} 6.3u {gy*0.5e-3} 6.302u {-gy*0.5e-3} 7.3u {-gy*0.5e-3}
+ 7.302u {gy*0.5e-3} 8.3u {gy*0.5e-3} 8.302u {gy*15.5e-3} 39.3u {-gy*15.5e-3})
Vy2p y2sp vcm_s 0
Vy2n y2sn vcm_s 0
* the comparator's supply through an ammeter; 20 fF on each output (DAC gating logic)
Vmc vdd vddq 0
Xdut clk y1sp y1sn y2sp y2sn vcm d db vdd vddq 0 dpath
XLd d 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XLdb db 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
.include ../cells/addnet.spice

.save v(vdd) v(d) v(db) v(xdut.pc) v(xdut.p2h) v(xdut.sp) v(xdut.sn) v(xdut.xcomp.x)
.save v(xdut.xcomp.y) i(Vmc)
* the latch resolves 1 mV out of a rail-to-rail swing: at the default reltol (1e-3) the
* simulator, not the circuit, decides (see the design notes); 1e-5 resolves well under 1 mV.
* Steps of at most 2 ns: at tt every figure read the same as with 0.5 ns (kickback_mv 5.40
* against 5.37 mV), in half the time
.options reltol=1e-5
.tran 0.05n 39.5u 0 2n

.control
run
let vs = v(vdd)[0]
let vm = 0.5*vs
let vh = 0.9*vs
let delay_1mv_ns = 0
let wrong_decisions = 0
let input_min_mv = 1e9
let kickback_mv = 0
let kickback_diff_mv = 0
let vdf = v(xdut.sp) - v(xdut.sn)
let k = 2
while k < 9
  let t0 = 0.1e-6 + k*1e-6 - 20e-9
  meas tran tpc when v(xdut.pc)=$&vm rise=1 td=$&t0 > /dev/null
  meas tran ta when v(xdut.p2h)=$&vh fall=1 td=$&tpc > /dev/null
  let tb = tpc - 1e-9
  let tq = tpc + 300e-9
  meas tran d0 find v(d) at=$&tb > /dev/null
  meas tran dq find v(d) at=$&tq > /dev/null
  if abs(dq - d0) > vm
    meas tran td1 when v(d)=$&vm cross=1 td=$&tpc > /dev/null
    meas tran td2 when v(db)=$&vm cross=1 td=$&tpc > /dev/null
    let x = (max(td1, td2) - tpc)*1e9
  else
    * d kept its level (an offset over 1 mV, under mismatch): time the StrongARM output
    * that falls for good instead (x when d is high, y when db is)
    if dq > vm
      meas tran tx when v(xdut.xcomp.x)=$&vm fall=1 td=$&tpc > /dev/null
    else
      meas tran tx when v(xdut.xcomp.y)=$&vm fall=1 td=$&tpc > /dev/null
    end
    let x = (tx - tpc)*1e9
  end
  if x > delay_1mv_ns
    let delay_1mv_ns = x
  end
  meas tran vp0 find v(xdut.sp) at=$&tb > /dev/null
  meas tran vd0 find vdf at=$&tb > /dev/null
  let x = abs(vd0)*1e3
  if x < input_min_mv
    let input_min_mv = x
  end
  meas tran vpx max v(xdut.sp) from=$&tb to=$&ta > /dev/null
  meas tran vpn min v(xdut.sp) from=$&tb to=$&ta > /dev/null
  let x = max(abs(vpx - vp0), abs(vpn - vp0))*1e3
  if x > kickback_mv
    let kickback_mv = x
  end
  meas tran vdx max vdf from=$&tb to=$&ta > /dev/null
  meas tran vdn min vdf from=$&tb to=$&ta > /dev/null
  let x = max(abs(vdx - vd0), abs(vdn - vd0))*1e3
  if x > kickback_diff_mv
    let kickback_diff_mv = x
  end
  * +1 mV for odd k
  let want = k % 2
  let got = 0
  if dq > vm
    let got = 1
  end
  if got <> want
    let wrong_decisions = wrong_decisions + 1
  end
  let k = k + 1
end
meas tran ic avg i(Vmc) from=2.1u to=9.1u > /dev/null
let power_uw = ic*vs*1e6
* offset: first decision for d on the ramp (decisions 9 to 39)
let kf = 0
let k = 9
while k < 40
  if kf = 0
    let t0 = 0.1e-6 + k*1e-6 - 20e-9
    meas tran tpc when v(xdut.pc)=$&vm rise=1 td=$&t0 > /dev/null
    let tq = tpc + 300e-9
    meas tran dq find v(d) at=$&tq > /dev/null
    if dq > vm
      let kf = k
    end
  end
  let k = k + 1
end
echo "delay_1mv_ns = $&delay_1mv_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "input_min_mv = $&input_min_mv"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "power_uw = $&power_uw"
if kf > 9
  let t1 = 0.1e-6 + kf*1e-6 - 20e-9
  meas tran tp1 when v(xdut.pc)=$&vm rise=1 td=$&t1 > /dev/null
  let t0 = t1 - 1e-6
  meas tran tp0 when v(xdut.pc)=$&vm rise=1 td=$&t0 > /dev/null
  let tb1 = tp1 - 1e-9
  let tb0 = tp0 - 1e-9
  meas tran a1 find vdf at=$&tb1 > /dev/null
  meas tran a0 find vdf at=$&tb0 > /dev/null
  let offset_mv = (a1 + a0)/2*1e3
  echo "offset_mv = $&offset_mv"
else
  echo "offset outside the ramp's -29 to +31 mV: not measured"
end
* missed decisions, decisions 2 to 39
let win_from = 2e-6
let win_to = 39.2e-6
.include decisions.inc
.endc
.end
