* cm_check.inc: the integrators' output common mode in a conversion run (design review, finding
* R14), read into a deck's .control section after `run`, as decisions.inc is.
* The including deck saves v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.p1) v(xdut.p2)
* and v(vcm), and sets win_from and win_to (seconds) before it reads this file.
* Each integrator's common mode is read at the end of its integrating phase, 2 ns before its
* phase line falls through half its high level, while the output switches are still fully on:
*   y1 (INT1 integrates in phase 2): 2 ns before each fall of p2;
*   y2 (INT2 integrates in phase 1): 2 ns before each fall of p1;
* for every such fall within the window. There it takes (yp + yn)/2 - v(vcm). (At the fall
* itself the reading would land inside the turn-off kick of the output switches, which the
* solver crosses in steps of about 0.4 ns at the benches' tolerance: in a 61-cycle +0.3 FS run at
* tt, y2's common mode read 2.6 to 37.6 mV at the falls and 6.6 to 18.3 mV 2 ns before them.)
* Prints y1_cm_err_mv and y2_cm_err_mv, the largest |(yp + yn)/2 - vcm| in mV over the window's
* edges, with y1_cm_edges and y2_cm_edges (how many edges were read), and the signed mean of
* each (y1_cm_mean_mv, y2_cm_mean_mv). When a vector or an edge is missing, a measure fails and
* no figure is printed. Names begin with cc_, so as not to collide with the including deck's.
let cc_ok = 1
let cc_h1 = -1
let cc_h2 = -1
meas tran cc_h1 max v(xdut.p1) from=$&win_from to=$&win_to > /dev/null
meas tran cc_h2 max v(xdut.p2) from=$&win_from to=$&win_to > /dev/null
if cc_h1 <= 0
  let cc_ok = 0
end
if cc_h2 <= 0
  let cc_ok = 0
end
let cc_m1 = 0.5*cc_h1
let cc_m2 = 0.5*cc_h2
* ---- y1 at p2's falls
let cc_max1 = -1
let cc_sum1 = 0
let cc_n1 = 0
let cc_t = win_from
let cc_more = cc_ok
while cc_more > 0
  let cc_te = -1
  meas tran cc_te when v(xdut.p2)=$&cc_m2 fall=1 td=$&cc_t > /dev/null
  if cc_te <= cc_t
    let cc_more = 0
  else
    if cc_te > win_to
      let cc_more = 0
    else
      let cc_ts = cc_te - 2e-9
      let cc_a = -1e9
      let cc_b = -1e9
      let cc_c = -1e9
      meas tran cc_a find v(xdut.y1p) at=$&cc_ts > /dev/null
      meas tran cc_b find v(xdut.y1n) at=$&cc_ts > /dev/null
      meas tran cc_c find v(vcm) at=$&cc_ts > /dev/null
      if cc_a < -1e8
        let cc_ok = 0
      end
      if cc_b < -1e8
        let cc_ok = 0
      end
      if cc_c < -1e8
        let cc_ok = 0
      end
      let cc_e = 1000*(0.5*(cc_a + cc_b) - cc_c)
      let cc_sum1 = cc_sum1 + cc_e
      let cc_n1 = cc_n1 + 1
      if abs(cc_e) > cc_max1
        let cc_max1 = abs(cc_e)
      end
      let cc_t = cc_te + 10e-9
    end
  end
end
* ---- y2 at p1's falls
let cc_max2 = -1
let cc_sum2 = 0
let cc_n2 = 0
let cc_t = win_from
let cc_more = cc_ok
while cc_more > 0
  let cc_te = -1
  meas tran cc_te when v(xdut.p1)=$&cc_m1 fall=1 td=$&cc_t > /dev/null
  if cc_te <= cc_t
    let cc_more = 0
  else
    if cc_te > win_to
      let cc_more = 0
    else
      let cc_ts = cc_te - 2e-9
      let cc_a = -1e9
      let cc_b = -1e9
      let cc_c = -1e9
      meas tran cc_a find v(xdut.y2p) at=$&cc_ts > /dev/null
      meas tran cc_b find v(xdut.y2n) at=$&cc_ts > /dev/null
      meas tran cc_c find v(vcm) at=$&cc_ts > /dev/null
      if cc_a < -1e8
        let cc_ok = 0
      end
      if cc_b < -1e8
        let cc_ok = 0
      end
      if cc_c < -1e8
        let cc_ok = 0
      end
      let cc_e = 1000*(0.5*(cc_a + cc_b) - cc_c)
      let cc_sum2 = cc_sum2 + cc_e
      let cc_n2 = cc_n2 + 1
      if abs(cc_e) > cc_max2
        let cc_max2 = abs(cc_e)
      end
      let cc_t = cc_te + 10e-9
    end
  end
end
* a 1 us cycle: the window holds at least (win_to - win_from)/1us - 1 edges of each phase
let cc_need = floor((win_to - win_from)/1e-6 + 0.5) - 1
if cc_n1 < cc_need
  let cc_ok = 0
end
if cc_n2 < cc_need
  let cc_ok = 0
end
if cc_ok > 0
  let y1_cm_err_mv = cc_max1
  let y2_cm_err_mv = cc_max2
  let y1_cm_mean_mv = cc_sum1/cc_n1
  let y2_cm_mean_mv = cc_sum2/cc_n2
  let y1_cm_edges = cc_n1
  let y2_cm_edges = cc_n2
  echo "y1_cm_err_mv = $&y1_cm_err_mv"
  echo "y2_cm_err_mv = $&y2_cm_err_mv"
  echo "y1_cm_mean_mv = $&y1_cm_mean_mv"
  echo "y2_cm_mean_mv = $&y2_cm_mean_mv"
  echo "y1_cm_edges = $&y1_cm_edges"
  echo "y2_cm_edges = $&y2_cm_edges"
else
  echo "y1_cm_err_mv, y2_cm_err_mv: not measured (a saved vector or a phase edge in the window is missing)"
end
