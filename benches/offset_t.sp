metermodulator: input-referred offset after auto-zero, from the first integrator's steps at zero input
* The whole modulator as transistors (benches/modulator_rig.inc) converts a zero input for 30
* cycles. Each cycle the first integrator steps by c1 (u + offset - 0.8 V v), with v = +1 or -1
* the decision it integrates (decided at the start of the cycle, valid at clk's falling edge in
* its middle). Over the cycles 11 to 30 the steps add up to
*   y1d(30) - y1d(10) = c1 (20 (u + offset) - 0.8 V sum(v)),
* with y1d = y1p - y1n at the end of each integrating phase (5 ns before the cycle ends), so
*   offset_mv = 1000 ((y1d(30) - y1d(10))/(20 c1) + 0.8 V mean(v)) at u = 0,
* with c1 = 1/4 (the design's Cs1/Ci1). At zero input the loop runs near its period-2 pattern,
* so y1d returns close to its start and an error in c1 scales only the small first term. This is
* the offset left after auto-zero with every switch's charge injection and every mismatch of the
* run's sample; the rows that print it run fixed-seed mismatch samples.
.param x = 0
.include modulator_rig.inc
* clock: 2 ns edges, 1 MHz
Vck ckn 0 PULSE(0 {vdd} 0.5u 2n 2n 0.498u 1u)
.save v(bs) v(vdd) v(xdut.y1p) v(xdut.y1n)
.options klu
.tran 10n 30.2u 0 20n uic
.control
run
let vs = v(vdd)[length(v(vdd)) - 1]
let t0 = 10e-6 - 5e-9
let t1 = 30e-6 - 5e-9
meas tran y1p0 find v(xdut.y1p) at=$&t0
meas tran y1n0 find v(xdut.y1n) at=$&t0
meas tran y1p1 find v(xdut.y1p) at=$&t1
meas tran y1n1 find v(xdut.y1n) at=$&t1
let vsum = 0
let k = 11
while k < 31
  let tb = (k - 0.25)*1e-6
  meas tran bk find v(bs) at=$&tb > /dev/null
  if bk > vs/2
    let vsum = vsum + 1
  else
    let vsum = vsum - 1
  end
  let k = k + 1
end
let dy = (y1p1 - y1n1) - (y1p0 - y1n0)
let offset_mv = 1000*(dy/(20*0.25) + 0.8*vsum/20)
let dy1_mv = 1000*dy
print offset_mv dy1_mv vsum
.endc
