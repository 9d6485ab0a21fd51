* latch_upsets.inc: the latched decision's upsets in a conversion run, read into a deck's .control
* section after decision_record.inc (whose rec_vm, VDD/2 at the run's end, it uses), with the
* deck's window win_from to win_to (whole 1 us cycles, cycle k starting at (k - 1) us, clk's rise).
* bs takes its new value within about 60 ns of the cycle's start (pc rises 12 to 28 ns after clk
* and the comparator decides within 20 ns, comp_t), then holds it through the cycle: phase 2's
* DAC and the output both read it. A cycle is upset when bs crosses VDD/2 between 200 ns after
* the cycle's start and 20 ns before its end, that is when its largest and least values there
* lie on either side of VDD/2. Prints latch_upsets = N and lists each upset cycle. The deck saves
* v(bs). A failed measure voids the run (a missing vector is an ngspice error).
* Names begin with lu_, so as not to collide with the including deck's.
let lu_k0 = floor(win_from/1e-6 + 0.5) + 1
let lu_k1 = floor(win_to/1e-6 + 0.5)
let lu_n = 0
let lu_k = lu_k0
while lu_k <= lu_k1
  let lu_ta = (lu_k - 1)*1e-6 + 200e-9
  let lu_tb = lu_k*1e-6 - 20e-9
  let lu_hi = -1
  let lu_lo = 1e3
  meas tran lu_hi max v(bs) from=$&lu_ta to=$&lu_tb > /dev/null
  meas tran lu_lo min v(bs) from=$&lu_ta to=$&lu_tb > /dev/null
  if (lu_hi < 0) or (lu_lo > 1e2)
    echo "latch_upsets: no bs values in cycle $&lu_k"
    let lu_stop = no_such_vector_stops_the_run
    break
  end
  if (lu_hi > rec_vm) and (lu_lo < rec_vm)
    echo "latch upset in cycle $&lu_k: bs from $&lu_lo to $&lu_hi V after 200 ns"
    let lu_n = lu_n + 1
  end
  let lu_k = lu_k + 1
end
let latch_upsets = lu_n
print latch_upsets
