bootsw_ron: on-resistance of one bootstrapped switch alone
* The cell's own short bench (its analog configuration, signoff/bootsw.toml): ck low for 150 ns
* charges Cb, then ck high holds the switch on while both terminals ramp together from 0.3 V to
* VDD - 0.3 V, one side 20 mV above the other, each through 500 Ohm; Ron = (v(b) - v(a)) / i,
* read at the switch terminals, as sw_ron reads it. Ideal clock edges of 2 ns from the bench.
* Prints ron_max_kohm (the largest over the ramp) and drive_min_v (the least g - in while on).
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ck 0 pwl(0 0 150n 0 152n {vdd})
Vckb ckb 0 pwl(0 {vdd} 150n {vdd} 152n 0)
Vbr br 0 pwl(0 0.3 250n 0.3 1250n {vdd-0.3} 1300n {vdd-0.3})
Rba br ba 500
Bbr2 br2 0 V=v(br)+0.02
Rbb br2 bb2 500
Vsb bb2 bbo 0
Xbs ba bbo ck ckb vdd vss bootsw
.tran 0.1n 1300n 0 0.5n
.control
run
let rb = (v(bbo)-v(ba))/i(Vsb)
let dr = v(xbs.g)-v(ba)
meas tran rbm max rb from=260n to=1250n
meas tran drm min dr from=260n to=1250n
let ron_max_kohm = rbm/1000
let drive_min_v = drm
print ron_max_kohm drive_min_v
.endc
.end
