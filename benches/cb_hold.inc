* The Cb probe's measurement (benches/cb_probe.inc), read into a held-phase deck's control section
* before its operating point (design review, finding R21): a transient to 2.96 us, bt - bb of each
* probe switch at 2.95 us (50 ns before the end of the third phase 2, the switch on), printed as
* cb_ref_v, cb_sw_v, cb_dv4_v and cb_dv3_v with cb_hold_v, the least of them; the keepers'
* parameters are then set to them and the circuit reset, so the deck's operating point holds
* each closed switch's Cb at its kind's voltage in the loop at the run's corner.
* The transient runs at reltol 1e-4 and the rest of the deck at ngspice's default, 1e-3: at the
* default the probe's Cb voltages moved by up to 0.04 V from cycle to cycle and with the deck the
* probe sat in (int1_loop and az_loop, ff_hot); at 1e-4 they agree within 2 mV, and within 2 mV
* of a run with steps of at most 1 ns.
option reltol=1e-4
tran 1n 2.96u 0 5n
option reltol=1e-3
let cb_ref = v(xtref.bt) - v(xtref.bb)
let cb_sw = v(xtsw.bt) - v(xtsw.bb)
let cb_dv4 = v(xtd4.bt) - v(xtd4.bb)
let cb_dv3 = v(xtd3.bt) - v(xtd3.bb)
meas tran cb_ref_v find cb_ref at=2.95u
meas tran cb_sw_v find cb_sw at=2.95u
meas tran cb_dv4_v find cb_dv4 at=2.95u
meas tran cb_dv3_v find cb_dv3 at=2.95u
let cb_hold_v = min(min(cb_ref_v, cb_sw_v), min(cb_dv4_v, cb_dv3_v))
print cb_hold_v
set vk_ref = $&cb_ref_v
set vk_sw = $&cb_sw_v
set vk_dv4 = $&cb_dv4_v
set vk_dv3 = $&cb_dv3_v
alterparam vkeep_ref = $vk_ref
alterparam vkeep_sw = $vk_sw
alterparam vkeep_dv4 = $vk_dv4
alterparam vkeep_dv3 = $vk_dv3
reset
