* decisions.inc: the comparator's missed decisions in a conversion run (design review, finding
* R12), read into a deck's .control section after `run`, as tian_probe.inc is.
* The including deck saves v(xdut.pc), v(xdut.xcomp.x) and v(xdut.xcomp.y) (the comparator's
* clock and its StrongARM outputs in the top) and sets, before it reads this file,
*   let win_from = 50e-6     the start of the measurement window, seconds
*   let win_to = 250e-6      its end
* A decision is a pc pulse whose rising edge (pc through half its high level) lies within the
* window; it is missed when neither StrongARM output falls through that level while pc is
* above it (from pc's rise to its fall). An output falls when it was above the level while pc
* was low just before the pulse (over one pulse width before the rise: the reset) and is below
* it at some instant while pc is high. (The output's level at the rise itself is not used: at a
* coarse time step the point after pc's rise may already hold the regenerated outputs.)
* Prints missed_decisions = N and decisions_in_window = N. When a vector or an edge is missing,
* a measure fails and no figure is printed.
* Names begin with dn_, so as not to collide with the including deck's.
let dn_ok = 1
* half pc's high level in the window (pc swings rail to rail: VDD/2)
let dn_vh = -1
meas tran dn_vh max v(xdut.pc) from=$&win_from to=$&win_to > /dev/null
if dn_vh <= 0
  let dn_ok = 0
end
let dn_vm = 0.5*dn_vh
* both outputs must be there
let dn_xh = -1
let dn_yh = -1
meas tran dn_xh max v(xdut.xcomp.x) from=$&win_from to=$&win_to > /dev/null
meas tran dn_yh max v(xdut.xcomp.y) from=$&win_from to=$&win_to > /dev/null
if dn_xh <= 0
  let dn_ok = 0
end
if dn_yh <= 0
  let dn_ok = 0
end
* the first and the last pc rise in the window
let dn_t1 = -1
let dn_tl = -1
if dn_ok > 0
  meas tran dn_t1 when v(xdut.pc)=$&dn_vm rise=1 td=$&win_from > /dev/null
  meas tran dn_tl when v(xdut.pc)=$&dn_vm rise=last from=$&win_from to=$&win_to > /dev/null
end
if dn_t1 < 0
  let dn_ok = 0
end
if dn_tl < 0
  let dn_ok = 0
end
if dn_t1 > dn_tl
  let dn_ok = 0
end
let dn_n = 0
let dn_missed = 0
let dn_more = dn_ok
while dn_more > 0
  * this pulse's fall
  let dn_tf = -1
  meas tran dn_tf when v(xdut.pc)=$&dn_vm fall=1 td=$&dn_t1 > /dev/null
  if dn_tf <= dn_t1
    let dn_ok = 0
    let dn_more = 0
  else
    let dn_n = dn_n + 1
    * each output's highest level over one pulse width before the rise (pc low: reset), and its
    * lowest while pc is high
    let dn_tr = dn_t1 - (dn_tf - dn_t1)
    let dn_x0 = -1e9
    let dn_y0 = -1e9
    let dn_xm = 1e9
    let dn_ym = 1e9
    meas tran dn_x0 max v(xdut.xcomp.x) from=$&dn_tr to=$&dn_t1 > /dev/null
    meas tran dn_y0 max v(xdut.xcomp.y) from=$&dn_tr to=$&dn_t1 > /dev/null
    meas tran dn_xm min v(xdut.xcomp.x) from=$&dn_t1 to=$&dn_tf > /dev/null
    meas tran dn_ym min v(xdut.xcomp.y) from=$&dn_t1 to=$&dn_tf > /dev/null
    if dn_x0 < -1e8
      let dn_ok = 0
    end
    if dn_y0 < -1e8
      let dn_ok = 0
    end
    if dn_xm > 1e8
      let dn_ok = 0
    end
    if dn_ym > 1e8
      let dn_ok = 0
    end
    let dn_fell = 0
    if dn_x0 > dn_vm
      if dn_xm < dn_vm
        let dn_fell = 1
      end
    end
    if dn_y0 > dn_vm
      if dn_ym < dn_vm
        let dn_fell = 1
      end
    end
    if dn_fell = 0
      let dn_missed = dn_missed + 1
    end
    * the next pulse, unless this was the window's last (rises lie at least a pulse apart)
    if dn_t1 < dn_tl - 0.5*(dn_tf - dn_t1)
      let dn_tn = -1
      meas tran dn_tn when v(xdut.pc)=$&dn_vm rise=1 td=$&dn_tf > /dev/null
      if dn_tn <= dn_tf
        let dn_ok = 0
        let dn_more = 0
      else
        let dn_t1 = dn_tn
      end
    else
      let dn_more = 0
    end
  end
end
if dn_ok > 0
  let missed_decisions = dn_missed
  let decisions_in_window = dn_n
  echo "missed_decisions = $&missed_decisions"
  echo "decisions_in_window = $&decisions_in_window"
else
  echo "missed_decisions: not measured (a saved vector or a pc edge in the window is missing)"
end
