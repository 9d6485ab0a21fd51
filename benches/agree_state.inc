* The loop's state at the start of a conversion deck's window, for the model's agreement post
* (model/agree.py), read into the deck's .control section after `run`. The including deck sets
* win_from (seconds, a whole number of cycles) and saves v(xdut.y1p) v(xdut.y1n) v(xdut.y2p)
* v(xdut.y2n) v(vip_s) v(vin_s).
* Cycle k spans (k-1) us to k us, phase 1 first. The window's first decision (cycle k0 + 1, at the
* start of its phase 1) is taken on y1 as phase 2 of cycle k0 left it and y2 as phase 1 of cycle
* k0 left it, so those two are the model's start: each read 10 ns before its phase ends (as the
* conversion decks read the swing), differential.
* Prints y1_start_v, y2_start_v (V, differential) and u_in_v, the input's differential level at its
* sources (vip_s - vin_s, averaged over the window; the model converts the same input).
let as_t1 = win_from - 10e-9
let as_t2 = win_from - 0.5e-6 - 10e-9
let as_y1p = -1e9
let as_y1n = -1e9
let as_y2p = -1e9
let as_y2n = -1e9
let as_u = -1e9
meas tran as_y1p find v(xdut.y1p) at=$&as_t1 > /dev/null
meas tran as_y1n find v(xdut.y1n) at=$&as_t1 > /dev/null
meas tran as_y2p find v(xdut.y2p) at=$&as_t2 > /dev/null
meas tran as_y2n find v(xdut.y2n) at=$&as_t2 > /dev/null
let as_ud = v(vip_s) - v(vin_s)
meas tran as_u avg as_ud from=$&win_from to=$&win_to > /dev/null
if (as_y1p > -1e8) and (as_y1n > -1e8) and (as_y2p > -1e8) and (as_y2n > -1e8) and (as_u > -1e8)
  let y1_start_v = as_y1p - as_y1n
  let y2_start_v = as_y2p - as_y2n
  let u_in_v = as_u
  print y1_start_v y2_start_v u_in_v
else
  echo "agreement state: not measured (a saved vector is missing)"
end
