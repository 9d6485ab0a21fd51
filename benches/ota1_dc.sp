ota1_dc: DC gain of one ota1 half across its output range, biased by the bias cell
* The gates follow a very slow bench servo that holds the output at each level; gp stays at the
* auto-zero gate difference from gn (gp = gn + v(vp1) - gn_az), as in the integrating phase, where
* both gates follow the input through their coupling capacitors. gn_az is gn with gn shorted to
* out and gp on vp1 (the auto-zero phase), taken first from the same circuit (same mismatch draw).
* Gain at each level: dVout/dVgn from an .ac at 0.01 Hz.
Vdd vdd 0 {vdd}
* 1 uA reference as in the conversions (benches/modulator_rig.inc): a current source with 100 MOhm
* in parallel, through an ammeter into ibias, so that bias_current tests the source the
* conversions run on
Iref vdd ibs 1u
Rref vdd ibs 100Meg
Vmi ibs ibias 0
Xbias ibias vp1 vp2 vbn vbp vcn vcp vrn vrp vcn2 vcp2 vdd 0 bias
* ota1's supply through an ammeter: its whole current (main branch and both boosters)
Vmo vdd vddo 0
Xdut gn gp out vbn vbp vcn vcp vrn vrp vddo 0 ota1
* load: the integrator's 1.5 pF (no effect at DC, kept for the operating point's sake)
Cl out 0 1.5p
* --- bench servo (not part of the IP) ---
* mode 1, auto-zero: gn = out, gp = vp1. mode 0: gn = out - (lev - gaz) through a 1 Ohm, 1e12 F
* low-pass (ctl), so at DC the OTA sits in unity feedback with its output at lev (error lev/A),
* and gp = gn + v(vp1) - gaz. At 0.01 Hz the low-pass passes 1.6e-11 of the output: the loop gain
* there is below 1e-4 for any gain up to 130 dB, so the .ac sees the OTA's open-loop DC gain.
* the three settings are parameters: each operating point is solved afresh after alterparam
.param modep=1 gazp=0.6 levp=0.9
Vmode mode 0 {modep}
Vgaz gaz 0 {gazp}
Vlev lev 0 {levp}
Bfb fbs 0 V = v(out) - v(lev) + v(gaz)
Rfb fbs ctl 1
Cfb ctl 0 1e12
Bgn gns 0 V = v(mode) * v(out) + (1 - v(mode)) * v(ctl)
Vac gns gnx dc 0 ac 1
Rgn gnx gn 500
Bgp gps 0 V = v(vp1) + (1 - v(mode)) * (v(gn) - v(gaz))
Rgp gps gp 500
.nodeset v(ctl)=0.6 v(gn)=0.6
.save v(vdd) v(out) v(gn) v(vp1) v(xdut.a) v(xdut.b) i(vmi) i(vmo)
.control
* auto-zero operating point: gn_az
op
let gnaz = v(gn)
let vddv = v(vdd)
let ibias_err_pct = 100 * (i(vmi) - 1e-6) / 1e-6
print ibias_err_pct
set gnaz_v = $&gnaz
set vdd_v = $&vddv
echo "gn_az_v = $gnaz_v"
alterparam gazp = $gnaz_v
alterparam modep = 0
* mid-output operating point
let vmid = $vdd_v / 2
set vmid = $&vmid
alterparam levp = $vmid
reset
op
let va_v = v(xdut.a)
let vb_v = v(xdut.b)
let i_ota_ua = 1e6 * i(vmo)
print i_ota_ua va_v vb_v
* levels: every 50 mV from 0.2 V to VDD - 0.2 V, then exactly VDD - 0.2 V and VDD - 0.3 V (0.2 V
* and 0.3 V are on the grid). Each operating point starts from the one before, so the levels go
* from mid-output down, then from mid-output up.
set glow = 1000
set glow_w = 1000
let nl = floor(($vdd_v - 0.4) / 0.05 + 1e-6) + 1
set nlev = $&nl
let jm = floor(($vdd_v / 2 - 0.2) / 0.05)
set jmid = $&jm
set pass = 0
while $pass lt 2
  if $pass eq 0
    set k = $jmid
    set kstep = -1
    set kend = -1
    set nextra = 0
  else
    set k = $jmid
    set kstep = 1
    set kend = $nlev
    set nextra = 2
  end
  set e = 0
  while ($k ne $kend) or ($e lt $nextra)
    if $k ne $kend
      let lv = 0.2 + 0.05 * $k
      let kk = $k + $kstep
      set k = $&kk
    else
      if $e eq 0
        let lv = $vdd_v - 0.2
      else
        let lv = $vdd_v - 0.3
      end
      let ee = $e + 1
      set e = $&ee
    end
    set lv_v = $&lv
    alterparam levp = $lv_v
    reset
    ac lin 1 0.01 0.01
    let gr = real(db(vm(out) / vm(gn)))
    set g_v = $&gr
    echo "level $lv_v gain_db $g_v"
    if ($lv_v ge 0.3 - 1e-6) and ($lv_v le $vdd_v - 0.3 + 1e-6)
      if $g_v lt $glow
        set glow = $g_v
      end
    end
    if $g_v lt $glow_w
      set glow_w = $g_v
    end
    destroy all
  end
  let pp = $pass + 1
  set pass = $&pp
end
echo "gain_min_db = $glow"
echo "gain_min_wide_db = $glow_w"
.endc
.end
