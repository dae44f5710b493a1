* Comparator thresholds behind the MDAC
.include spice/mdac.spice
.include spice/comparators.spice
.include spice/decode.spice
* Gear and a 0.5 ns step limit: with trapezoidal steps, device bypass or 1 ns steps, the
* StrongARM latches sometimes raised set and rst together and kept a stale digit, and
* reltol=1e-3 moved the first threshold by 18 mV at ss_hot.
.option klu method=gear

.param vcm={(vrefp+vrefn)/2}
.param vref={vrefp-vrefn}
.param tp=41.6667n
.param t0=20n
.param tr=100p

* searches, a warm-up conversion and then five steps, 32 mV halved each time
.param warm=1
.param steps=5
.param first=32m
.param nfirst={warm-0.5}
.param nswap={warm+steps-0.5}
.param nlast={warm+2*steps-0.5}

* supply and references
vsup vsup 0 {vdd}
rsup vsup vdd 1
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 2
crp vrefp 0 10n
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 2
crn vrefn 0 10n

* bias, calibration DAC and threshold string
vpd pd 0 0
xbias pd ib1 ib2 vcmi vdd 0 bias
xcal vrefp vrefn 0 0 0 0 calp caln thp thn vcm vdd 0 caldac

* phase edges within a clock, the clock generator's nominal figures
.param ta=0.6n
.param tb={tp/2-0.3n}
.param tbe={tp/2-0.6n}
.param tc={tp/2+0.6n}
.param td2={tp-0.3n}
.param tde={tp-0.6n}

* switch lines of a two-clock conversion, through 500 ohm drivers
* Clock 0 samples VIN, resets the OTA and strobes the first digit on VIN. Clock 1 amplifies,
* holds and strobes on the residue. Clock 11 is left out, so C1 and C2 track in phase 1 alone.
vph1 ph1_s 0 pulse(0 {vdd} {t0+ta} {tr} {tr} {tb-ta-tr} {tp})
vph2 ph2_s 0 pulse(0 {vdd} {t0+tc} {tr} {tr} {td2-tc-tr} {tp})
vtrk chtrk_s 0 pulse(0 {vdd} {t0+ta} {tr} {tr} {tbe-ta-tr} {tp})
vhold chhold_s 0 pulse(0 {vdd} {t0+tc} {tr} {tr} {td2-tc-tr} {tp})
vrst rst_s 0 pulse(0 {vdd} {t0+ta} {tr} {tr} {tb-ta-tr} {2*tp})
vsmp smp_s 0 pulse(0 {vdd} {t0+ta} {tr} {tr} {tb-ta-tr} {2*tp})
vamp amp_s 0 pulse(0 {vdd} {t0+tp+ta} {tr} {tr} {tb-ta-tr} {2*tp})
vc1 c1out_s 0 pulse(0 {vdd} {t0+tp+tc} {tr} {tr} {td2-tc-tr} {2*tp})
vc2 c2out_s 0 pwl(0 0 {tp+ta} 0 {tp+ta+tr} {vdd} {tp+tb} {vdd} {tp+tb+tr} 0
+ {tp+tc} 0 {tp+tc+tr} {vdd} {tp+td2} {vdd} {tp+td2+tr} 0 {2*tp} 0) r=0 td={t0}
vtops tops_s 0 pwl(0 0 {ta} 0 {ta+tr} {vdd} {tbe} {vdd} {tbe+tr} 0
+ {tp+tc} 0 {tp+tc+tr} {vdd} {tp+tde} {vdd} {tp+tde+tr} 0 {2*tp} 0) r=0 td={t0}
vlow low_s 0 0
rph1 ph1_s ph1 500
rph2 ph2_s ph2 500
rtrk chtrk_s chtrk 500
rhold chhold_s chhold 500
rrst rst_s rst 500
rsmp smp_s smp 500
ramp amp_s amp 500
rc1 c1out_s c1out 500
rc2 c2out_s c2out 500
rtops tops_s tops 500
rsmpcal low_s smpcal 500
rdacz low_s dacz 500

* first digit as the DAC uses it: +1 in the first search, then -1
.param tswap={t0+2*tp*(warm+steps)+tp/2+5n}
vdacen dacen 0 pulse(0 {vdd} {t0+tp+ta} {tr} {tr} {tb-ta-tr} {2*tp})
bdacp dacp_s 0 v=v(dacen)*(time<tswap)
bdacn dacn_s 0 v=v(dacen)*(time>tswap)
rdacp dacp_s dacp 500
rdacn dacn_s dacn 500

* comparator selectors, VIN in clock 0 and the residue in clock 1
vcvin cmpvin_s 0 pulse(0 {vdd} {t0+ta+0.2n} {tr} {tr} {tp-tr} {2*tp})
vcvinb cmpvinb_s 0 pulse({vdd} 0 {t0+ta+0.2n} {tr} {tr} {tp-tr} {2*tp})
vcres cmpres_s 0 pulse(0 {vdd} {t0+tp+ta+0.2n} {tr} {tr} {tp-tr} {2*tp})
vcresb cmpresb_s 0 pulse({vdd} 0 {t0+tp+ta+0.2n} {tr} {tr} {tp-tr} {2*tp})
vhigh high_s 0 {vdd}
rcvin cmpvin_s cmpvin 500
rcvinb cmpvinb_s cmpvinb 500
rcres cmpres_s cmpres 500
rcresb cmpresb_s cmpresb 500
rccal low_s cmpcal 500
rccalb high_s cmpcalb 500

* strobe from phase 2, as the decode makes it
xstrobe ph2 cmpclk vdd 0 decode_strobe

* binary searches, one 1 nF integrator each
* Each window moves its integrator by one pitch, down when the digit read is high.
* The first search steps VIN about +Vref/4 on qh in clock 0 and the residue about -Vref/4
* on ql in clock 1, with D1 = +1 so that C1 rejoins the output from the far reference.
* The second does the same about -Vref/4 on ql and +Vref/4 on qh with D1 = -1.
.func conv(t) {floor((t-t0)/(2*tp))}
.func within(t) {t-t0-2*tp*conv(t)}
.func window(t, a, b) {min(1, max(0, (within(t)-a)/1n)) * min(1, max(0, (b-within(t))/1n))}
.func pitch1(t) {first*pow(2, warm-conv(t))*(conv(t)>nfirst)*(conv(t)<nswap)}
.func pitch2(t) {first*pow(2, warm+steps-conv(t))*(conv(t)>nswap)*(conv(t)<nlast)}
bfirst1 0 a1 i=pitch1(time)*window(time, tp+6n, tp+16n)/9n*(v(qh)>vdd/2 ? -1 : 1)*1n
blater1 0 b1 i=pitch1(time)*window(time, tp+31n, tp+40n)/8n*(v(ql)>vdd/2 ? -1 : 1)*1n
bfirst2 0 a2 i=pitch2(time)*window(time, tp+6n, tp+16n)/9n*(v(ql)>vdd/2 ? -1 : 1)*1n
blater2 0 b2 i=pitch2(time)*window(time, tp+31n, tp+40n)/8n*(v(qh)>vdd/2 ? -1 : 1)*1n
ca1 a1 0 1n
cb1 b1 0 1n
ca2 a2 0 1n
cb2 b2 0 1n
ra1 a1 0 1e12
rb1 b1 0 1e12
ra2 a2 0 1e12
rb2 b2 0 1e12

* VIN: the sampled level in clock 0 phase 1, the searched level at the clock 0 strobe
* The sampled level is (residue + D1 Vref) / 2, for a residue about the searched threshold.
.func sampled(t) {conv(t)<nswap ? 3*vref/8+v(b1)/2 : -3*vref/8+v(b2)/2}
.func compared(t) {conv(t)<nswap ? vref/4+v(a1) : -vref/4+v(a2)}
.func drive(t) {sampled(t)+window(t, tp/2+0.5n, tp+6n)*(compared(t)-sampled(t))}
bvinp vinp_s 0 v=vcm+drive(time)/2
bvinn vinn_s 0 v=vcm-drive(time)/2
rvinp vinp_s vinp 50
rvinn vinn_s vinn 50

* stage and comparators
xcmp outp outn vinp vinn calp caln thp thn cmpres cmpresb cmpvin cmpvinb cmpcal cmpcalb cmpclk
+ qh qhb ql qlb vdd 0 comparators
xmdac vinp vinn calp caln vrefp vrefn vcm vcmi ph1 ph2 smp smpcal tops amp c1out c2out
+ dacp dacn dacz chtrk chhold rst ib1 outp outn vdd 0 mdac

* digit loads of the decode and wire estimates as in the top level
xlqh qh lqh vdd 0 decode_inv
xlqhb qhb lqhb vdd 0 decode_inv
xlql ql lql vdd 0 decode_inv
xlqlb qlb lqlb vdd 0 decode_inv
cw_outp outp 0 30f
cw_outn outn 0 30f
cw_ph2 ph2 0 30f
cw_vcm vcm 0 50f
cw_vcmi vcmi 0 50f
cw_ib1 ib1 0 50f
cw_ib2 ib2 0 50f
cw_vcmi_bias vcmi 0 100f

.control
save v(vinp) v(vinn) v(outp) v(outn) v(qh) v(ql) v(vrefp) v(vrefn) v(vdd) v(cmpclk) v(ph2)
tran 0.1n 945n 0 0.5n

* references and supply
let tp = 41.6667e-9
let t0 = 20e-9
meas tran refp find v(vrefp) at=100e-9
meas tran refn find v(vrefn) at=100e-9
meas tran supply find v(vdd) at=100e-9
let vth = (refp - refn) / 4
let half = supply / 2

* strobe delay into phase 2
let tfrom = t0 + 2 * tp
meas tran ph2rise when v(ph2)=half rise=1 td=$&tfrom
meas tran strobe when v(cmpclk)=half rise=1 td=$&tfrom
let strobe_delay_ns = (strobe - ph2rise) * 1e9

* brackets: the largest level decided low and the smallest decided high
let below_first_pos = -10
let above_first_pos = 10
let below_later_neg = -10
let above_later_neg = 10
let below_first_neg = -10
let above_first_neg = 10
let below_later_pos = -10
let above_later_pos = 10

* read every step: VIN at the clock 0 strobe, the held residue before clock 1 ends
let m = 1
while m < 11
  let tvin = t0 + 2 * tp * m + tp - 1e-9
  let tfirst = t0 + 2 * tp * m + tp + 5e-9
  let tres = t0 + 2 * tp * (m + 1) - 0.8e-9
  let tlater = t0 + 2 * tp * (m + 1) + 5e-9
  meas tran inp find v(vinp) at=$&tvin
  meas tran inn find v(vinn) at=$&tvin
  meas tran resp find v(outp) at=$&tres
  meas tran resn find v(outn) at=$&tres
  meas tran qhfirst find v(qh) at=$&tfirst
  meas tran qlfirst find v(ql) at=$&tfirst
  meas tran qhlater find v(qh) at=$&tlater
  meas tran qllater find v(ql) at=$&tlater
  let vin = inp - inn
  let res = resp - resn
  if m < 6
    if qhfirst > half
      if vin < above_first_pos
        let above_first_pos = vin
      end
    else
      if vin > below_first_pos
        let below_first_pos = vin
      end
    end
    if qllater > half
      if res < above_later_neg
        let above_later_neg = res
      end
    else
      if res > below_later_neg
        let below_later_neg = res
      end
    end
  else
    if qlfirst > half
      if vin < above_first_neg
        let above_first_neg = vin
      end
    else
      if vin > below_first_neg
        let below_first_neg = vin
      end
    end
    if qhlater > half
      if res < above_later_pos
        let above_later_pos = res
      end
    else
      if res > below_later_pos
        let below_later_pos = res
      end
    end
  end
  echo "step $&m vin $&vin qh $&qhfirst ql $&qlfirst residue $&res qh $&qhlater ql $&qllater"
  let m = m + 1
end

* thresholds and their worst distance from Vref/4, bracket width included
let threshold_first_pos_mv = 500 * (below_first_pos + above_first_pos)
let threshold_first_neg_mv = 500 * (below_first_neg + above_first_neg)
let threshold_later_pos_mv = 500 * (below_later_pos + above_later_pos)
let threshold_later_neg_mv = 500 * (below_later_neg + above_later_neg)
let threshold_error_mv = 0
let distance = 1000 * abs(below_first_pos - vth)
if distance > threshold_error_mv
  let threshold_error_mv = distance
end
let distance = 1000 * abs(above_first_pos - vth)
if distance > threshold_error_mv
  let threshold_error_mv = distance
end
let distance = 1000 * abs(below_first_neg + vth)
if distance > threshold_error_mv
  let threshold_error_mv = distance
end
let distance = 1000 * abs(above_first_neg + vth)
if distance > threshold_error_mv
  let threshold_error_mv = distance
end
let distance = 1000 * abs(below_later_pos - vth)
if distance > threshold_error_mv
  let threshold_error_mv = distance
end
let distance = 1000 * abs(above_later_pos - vth)
if distance > threshold_error_mv
  let threshold_error_mv = distance
end
let distance = 1000 * abs(below_later_neg + vth)
if distance > threshold_error_mv
  let threshold_error_mv = distance
end
let distance = 1000 * abs(above_later_neg + vth)
if distance > threshold_error_mv
  let threshold_error_mv = distance
end

echo "threshold_first_pos_mv = $&threshold_first_pos_mv"
echo "threshold_first_neg_mv = $&threshold_first_neg_mv"
echo "threshold_later_pos_mv = $&threshold_later_pos_mv"
echo "threshold_later_neg_mv = $&threshold_later_neg_mv"
echo "threshold_error_mv = $&threshold_error_mv"
echo "strobe_delay_ns = $&strobe_delay_ns"
.endc
.end
