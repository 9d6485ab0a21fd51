ota1_boost: phase margin of each booster loop of one ota1 inside int1, held in phase 2
* The first integrator held in its integrating phase as int1_loop holds it (benches/int1_phase2.inc:
* int1 whole, the second integrator and the adder with its switches as load, each closed switch's
* boost capacitor held at the voltage measured by the Cb probe's transient at the corner, read
* first as in int1_loop: benches/cb_hold.inc, design review, finding R21), so that each ota1
* sees the loads and the closed integrator loop of operation. The p half's ota1 (instance xotap
* inside int1) is measured. Each booster loop is measured by two shunt current injections (no
* series element can be placed inside the flat extracted int1):
* an AC current into the booster's output node (gn3 or gp4) gives h = v(input node)/v(output node)
* through the cascode (input node a or b), a current into the input node gives
* g = v(output node)/v(input node) through the booster. Reduced to these two nodes the loop has
* the characteristic equation 1 - g*h = 0, so T = -g*h is the loop gain of the booster loop with
* every other device in place (the integrator's own loop included).
* Margin (design review, finding R22): T of the lone ota1 (the earlier bench) had a shelf near
* 0 dB from a few MHz to about 10 MHz, so |T| may cross 1 several times; held in int1 it crossed
* once at each of the five corners. At every crossing (rising or falling) the margin is the angle
* between T and -1, 180 - |phase of T|, the phase counted from the multiple of 360 degrees
* nearest to T's phase at 1 kHz (so a phase that has run past -180 gives a negative margin);
* pm_boost_n_deg and pm_boost_p_deg are the worst over all crossings from 1 kHz to 10 GHz, with
* the count of crossings and the frequency of the worst. A T that never reaches 1 gives no
* figure. gm_boost_n_db and gm_boost_p_db, shown: the least gain margin, -|T| in dB where the
* phase (counted as above) crosses -180 degrees (|T| flattens 5 to 13 dB below 1 from about
* 10 MHz up, where the phase passes -180 degrees: ota1_boost at tt and ff_cold).
* Inner nodes are named as in the schematic (xint1.xotap.gn3); int1 is drawn and simulated as one
* flat extracted netlist, where signoff's run deck names them xint1.xotap_gn3.
.include int1_phase2.inc
* AC current injections, one at a time: booster outputs gn3, gp4 and inputs a, b (inner nodes)
.param injn=0 injp=0 inja=0 injb=0
Iinjn 0 xint1.xotap.gn3 dc 0 ac {injn}
Iinjp 0 xint1.xotap.gp4 dc 0 ac {injp}
Iinja 0 xint1.xotap.a dc 0 ac {inja}
Iinjb 0 xint1.xotap.b dc 0 ac {injb}
.control
* Cb's voltage in the loop (design review, finding R21): the Cb probe's transient, then the
* keepers set to its voltages (benches/cb_hold.inc)
.include cb_hold.inc
op
* the operating point of the measured half (against the auto-zero state: out = gn at DC)
let out_p_v = v(outp)
let gn_p_v = v(xint1.gnp)
let a_v = v(xint1.xotap.a)
let b_v = v(xint1.xotap.b)
let gn3_v = v(xint1.xotap.gn3)
let gp4_v = v(xint1.xotap.gp4)
print out_p_v gn_p_v a_v b_v gn3_v gp4_v
* N booster: h from a current into gn3, g from a current into a
alterparam injn = 1
reset
ac dec 50 1e3 1e10
let hn = v(xint1.xotap.a) / v(xint1.xotap.gn3)
alterparam injn = 0
alterparam inja = 1
reset
ac dec 50 1e3 1e10
let tn = -(v(xint1.xotap.gn3) / v(xint1.xotap.a)) * ac1.hn
let tdb = db(tn)
let tph = 180 / pi * cph(tn)
let fr = real(frequency)
let t0_n_db = tdb[0]
* --- worst margin over every crossing of |T| = 1 (shared with the P booster below)
let pm_w = 1e9
let f_w = -1
let n_x = 0
let gm_w = 1e9
let n_g = 0
let ph0 = 360*floor((tph[0] + 180)/360)
let nf = length(tdb)
let k = 1
while k < nf
  let d0 = tdb[k-1]
  let d1 = tdb[k]
  if d0*d1 < 0
    * linear in log frequency between the two points
    let w = d0/(d0 - d1)
    let phx = tph[k-1] + w*(tph[k] - tph[k-1]) - ph0
    let fx = exp(ln(fr[k-1]) + w*(ln(fr[k]) - ln(fr[k-1])))
    let pmx = 180 - abs(phx)
    let n_x = n_x + 1
    if pmx < pm_w
      let pm_w = pmx
      let f_w = fx
    end
  end
  * gain margin: |T| below 1 where the phase (from ph0) crosses -180 degrees
  let q0 = tph[k-1] - ph0 + 180
  let q1 = tph[k] - ph0 + 180
  if q0*q1 < 0
    let w = q0/(q0 - q1)
    let gmx = -(tdb[k-1] + w*(tdb[k] - tdb[k-1]))
    let n_g = n_g + 1
    if gmx < gm_w
      let gm_w = gmx
    end
  end
  let k = k + 1
end
if n_x > 0
  let pm_boost_n_deg = pm_w
  let ugf_boost_n_mhz = f_w/1e6
  let crossings_n = n_x
  print pm_boost_n_deg ugf_boost_n_mhz crossings_n t0_n_db
end
if n_g > 0
  let gm_boost_n_db = gm_w
  print gm_boost_n_db
end
if n_x = 0
  echo "ota1_boost: |T| of the N booster never crosses 1: pm_boost_n_deg not printed"
end
* P booster: h from a current into gp4, g from a current into b
alterparam inja = 0
alterparam injp = 1
reset
ac dec 50 1e3 1e10
let hp = v(xint1.xotap.b) / v(xint1.xotap.gp4)
alterparam injp = 0
alterparam injb = 1
reset
ac dec 50 1e3 1e10
let tp = -(v(xint1.xotap.gp4) / v(xint1.xotap.b)) * ac3.hp
let tdb = db(tp)
let tph = 180 / pi * cph(tp)
let fr = real(frequency)
let t0_p_db = tdb[0]
let pm_w = 1e9
let f_w = -1
let n_x = 0
let gm_w = 1e9
let n_g = 0
let ph0 = 360*floor((tph[0] + 180)/360)
let nf = length(tdb)
let k = 1
while k < nf
  let d0 = tdb[k-1]
  let d1 = tdb[k]
  if d0*d1 < 0
    let w = d0/(d0 - d1)
    let phx = tph[k-1] + w*(tph[k] - tph[k-1]) - ph0
    let fx = exp(ln(fr[k-1]) + w*(ln(fr[k]) - ln(fr[k-1])))
    let pmx = 180 - abs(phx)
    let n_x = n_x + 1
    if pmx < pm_w
      let pm_w = pmx
      let f_w = fx
    end
  end
  * gain margin: |T| below 1 where the phase (from ph0) crosses -180 degrees
  let q0 = tph[k-1] - ph0 + 180
  let q1 = tph[k] - ph0 + 180
  if q0*q1 < 0
    let w = q0/(q0 - q1)
    let gmx = -(tdb[k-1] + w*(tdb[k] - tdb[k-1]))
    let n_g = n_g + 1
    if gmx < gm_w
      let gm_w = gmx
    end
  end
  let k = k + 1
end
if n_x > 0
  let pm_boost_p_deg = pm_w
  let ugf_boost_p_mhz = f_w/1e6
  let crossings_p = n_x
  print pm_boost_p_deg ugf_boost_p_mhz crossings_p t0_p_db
end
if n_g > 0
  let gm_boost_p_db = gm_w
  print gm_boost_p_db
end
if n_x = 0
  echo "ota1_boost: |T| of the P booster never crosses 1: pm_boost_p_deg not printed"
end
.endc
.end
