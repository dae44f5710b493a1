* Calibration DAC levels sampled onto 1 pF

.param cycle=500n
.param edge=100p

* references through the pin and board decoupling
vrp vrps 0 {vrefp}
vrn vrns 0 {vrefn}
rrp vrps vrefp 50
rrn vrns vrefn 50
crp vrefp 0 1n
crn vrefn 0 1n
vddd vddd 0 {vdd}

* one conversion per level: selp, seln, selz, selh, then again with the other preset
* select k is asserted from 145 ns to 205 ns of conversions k and k + 4
.subckt selpulse out params: first=0
vs src 0 pulse(0 {vdd} {first*500n+145n} 100p 100p 60n 2u)
rs src out 100
.ends
xsp selp selpulse first=0
xsn seln selpulse first=1
xsz selz selpulse first=2
xsh selh selpulse first=3

xdut vrefp vrefn selp seln selz selh calp caln thp thn vcm vddd 0 caldac

* threshold and vcm loads: the comparator pair gates, and C1 on vcm
cthp thp 0 20f
cthn thn 0 20f
cvcm vcm 0 100f

* sampling gates as in the MDAC, about 450 ohm at ss_cold
.subckt tgate a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends
* track 155 to 195 ns of each conversion, preset 100 to 140 ns
vtrk trks 0 pulse(0 {vdd} 155n {edge} {edge} 40n {cycle})
vtrkb trkbs 0 pulse({vdd} 0 155n {edge} {edge} 40n {cycle})
vpre pres 0 pulse(0 {vdd} 100n {edge} {edge} 40n {cycle})
vpreb prebs 0 pulse({vdd} 0 100n {edge} {edge} 40n {cycle})
rtrk trks trk 100
rtrkb trkbs trkb 100
rpre pres pre 100
rpreb prebs preb 100
xswp calp cp trk trkb vddd 0 tgate
xswn caln cn trk trkb vddd 0 tgate

* residue preset, +-0.5 V per side against the sign of the next level
vpsp psp 0 pwl(0 0.4 1.99u 0.4 2u 1.4)
vpsn psn 0 pwl(0 1.4 1.99u 1.4 2u 0.4)
xprep psp cp pre preb vddd 0 tgate
xpren psn cn pre preb vddd 0 tgate

* C1 and C2 on each side
xc1p cp 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc2p cp 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc1n cn 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc2n cn 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

.control
set num_threads=1
save v(cp) v(cn) v(vrefp) v(vrefn) v(calp) v(caln)
tran 0.1n 4u
let sampled = v(cp) - v(cn)
let reference = v(vrefp) - v(vrefn)

* read each level just before its track gate starts to open
let error_selp_pct = 0
let error_seln_pct = 0
let error_selz_pct = 0
let error_selh_pct = 0
let k = 0
while k < 8
  let tread = k * 500n + 194.9n
  meas tran vdiff find sampled at=$&tread
  meas tran vref find reference at=$&tread
  let level = k % 4
  let ratio = vdiff / vref
  if level = 0
    let error = 100 * (ratio - 0.25) / 0.25
    if abs(error) > abs(error_selp_pct)
      let error_selp_pct = error
    end
  end
  if level = 1
    let error = 100 * (ratio + 0.25) / 0.25
    if abs(error) > abs(error_seln_pct)
      let error_seln_pct = error
    end
  end
  if level = 2
    let error = 100 * ratio
    if abs(error) > abs(error_selz_pct)
      let error_selz_pct = error
    end
  end
  if level = 3
    let error = 100 * (ratio - 0.5) / 0.5
    if abs(error) > abs(error_selh_pct)
      let error_selh_pct = error
    end
  end
  let k = k + 1
end
let error_pct = max(max(abs(error_selp_pct), abs(error_seln_pct)), max(abs(error_selz_pct), abs(error_selh_pct)))
echo "error_pct = $&error_pct"
echo "error_selp_pct = $&error_selp_pct"
echo "error_seln_pct = $&error_seln_pct"
echo "error_selz_pct = $&error_selz_pct"
echo "error_selh_pct = $&error_selh_pct"
.endc
.end
