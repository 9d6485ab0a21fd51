* The loop's decisions as a record, read into a conversion deck's .control section after `run`:
* for each cycle k of the deck's window (win_from to win_to, in seconds, whole cycles), the adder's
* frozen differential output s (sp - sn, in mV) 1 ns before pc rises through VDD/2 in that cycle,
* and the decision then latched (bs 200 ns after pc's rise, 1 above VDD/2). Written to
* decisions.txt in the run's folder as ngspice's wrdata pairs: cycle, s_mv, cycle,
* bit (tools/decisions.py reads it). A missing pc edge raises an ngspice error (a failed measure
* would keep its old value), which voids the run. The deck saves v(bs) v(vdd) v(xdut.pc) v(xdut.sp) v(xdut.sn).
let rec_vs = v(vdd)[length(v(vdd)) - 1]
let rec_vm = rec_vs/2
let rec_k0 = floor(win_from/1e-6 + 0.5) + 1
let rec_k1 = floor(win_to/1e-6 + 0.5)
let rec_n = rec_k1 - rec_k0 + 1
let rec_cyc = vector(rec_n)
let rec_s = vector(rec_n)
let rec_d = vector(rec_n)
let rec_bad = 0
let rec_i = 0
while rec_i < rec_n
  let rec_k = rec_k0 + rec_i
  let rec_td = (rec_k - 1)*1e-6
  let rec_tpc = -1
  meas tran rec_tpc when v(xdut.pc)=$&rec_vm rise=1 td=$&rec_td > /dev/null
  if (rec_tpc < rec_td) or (rec_tpc > rec_td + 0.5e-6)
    echo "decision record: no rising pc edge in the first half of cycle $&rec_k"
    let rec_bad = 1
    let rec_stop = no_such_vector_stops_the_run
    break
  end
  let rec_tb = rec_tpc - 1e-9
  let rec_ta = rec_tpc + 200e-9
  meas tran rec_sp find v(xdut.sp) at=$&rec_tb > /dev/null
  meas tran rec_sn find v(xdut.sn) at=$&rec_tb > /dev/null
  meas tran rec_bs find v(bs) at=$&rec_ta > /dev/null
  let rec_cyc[rec_i] = rec_k
  let rec_s[rec_i] = 1000*(rec_sp - rec_sn)
  let rec_d[rec_i] = 0
  if rec_bs > rec_vm
    let rec_d[rec_i] = 1
  end
  let rec_i = rec_i + 1
end
set rec_plot = $curplot
if rec_bad = 0
  setplot new
  let cycle = {$rec_plot}.rec_cyc
  let s_mv = {$rec_plot}.rec_s
  let bit = {$rec_plot}.rec_d
  wrdata decisions.txt s_mv bit
  setplot $rec_plot
end
