* MDAC residue settling, first and later cycles
.include spice/mdac.spice
.include spice/clockgen.spice
.include spice/comparators.spice
.include spice/decode.spice

* KLU takes a fifth off the CPU time and leaves every figure unchanged
.option klu

* supply and references
vsup vsup 0 {vdd}
rsup vsup vdd 1
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 2
crp vrefp 0 10n
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 2
crn vrefn 0 10n

* clock starts
* Four cases, each ending in a clock whose phase 1 is s longer: +0.97 and -0.97 Vref read in
* the first cycle, then +0.64 and -0.64 Vref, whose first residues of +-0.28 Vref step to
* -+0.44 Vref in the second cycle
.param p=41.6667n h={p/2} s={p/2} e=1n tr=100p
.param c0=10n c1={c0+p} c2={c1+p} c3={c2+p}
.param c4={c3+p+s} c5={c4+p} c6={c5+p}
.param c7={c6+p+s} c8={c7+p} c9={c8+p} c10={c9+p}
.param c11={c10+p+s} c12={c11+p} c13={c12+p} c14={c13+p}
.param c15={c14+p+s}
.param tstop={c15+3n}
.csparam tstop={tstop}
.csparam half={vdd/2}
.csparam c3={c3}
.csparam c6={c6}
.csparam c9={c9}
.csparam c10={c10}
.csparam c13={c13}
.csparam c14={c14}

* clock, 1 ns edges through 50 ohm
vclk clk_s 0 pwl(0 0
+ {c0} 0 {c0+e} {vdd} {c0+h} {vdd} {c0+h+e} 0 {c1} 0 {c1+e} {vdd} {c1+h} {vdd} {c1+h+e} 0
+ {c2} 0 {c2+e} {vdd} {c2+h} {vdd} {c2+h+e} 0 {c3} 0 {c3+e} {vdd} {c3+h+s} {vdd} {c3+h+s+e} 0
+ {c4} 0 {c4+e} {vdd} {c4+h} {vdd} {c4+h+e} 0 {c5} 0 {c5+e} {vdd} {c5+h} {vdd} {c5+h+e} 0
+ {c6} 0 {c6+e} {vdd} {c6+h+s} {vdd} {c6+h+s+e} 0
+ {c7} 0 {c7+e} {vdd} {c7+h} {vdd} {c7+h+e} 0 {c8} 0 {c8+e} {vdd} {c8+h} {vdd} {c8+h+e} 0
+ {c9} 0 {c9+e} {vdd} {c9+h} {vdd} {c9+h+e} 0 {c10} 0 {c10+e} {vdd} {c10+h+s} {vdd} {c10+h+s+e} 0
+ {c11} 0 {c11+e} {vdd} {c11+h} {vdd} {c11+h+e} 0 {c12} 0 {c12+e} {vdd} {c12+h} {vdd} {c12+h+e} 0
+ {c13} 0 {c13+e} {vdd} {c13+h} {vdd} {c13+h+e} 0 {c14} 0 {c14+e} {vdd} {c14+h+s} {vdd} {c14+h+s+e} 0
+ {c15} 0 {c15+e} {vdd})
rclk clk_s clk 50

* sequencer lines, 100 ps edges through 2 kohm, 11 ns after CLK falls
* Clock indices: 11, 11, 0, 1 in clocks 0 to 3; 11, 0, 1 in 4 to 6; 11, 0, 1, 2 in 7 to 10
* and again in 11 to 14.
.param m2={c2-h+11n} m3={c3-h+11n} m4={c4-h+11n} m5={c5-h+11n} m6={c6-h+11n} m7={c7-h+11n}
.param m8={c8-h+11n} m9={c9-h+11n} m11={c11-h+11n} m12={c12-h+11n} m13={c13-h+11n}
vrun run_s 0 pwl(0 0 {m3} 0 {m3+tr} {vdd} {m4} {vdd} {m4+tr} 0 {m6} 0 {m6+tr} {vdd}
+ {m7} {vdd} {m7+tr} 0 {m9} 0 {m9+tr} {vdd} {m11} {vdd} {m11+tr} 0 {m13} 0 {m13+tr} {vdd})
rrun run_s run 2k
vrst rst_s 0 pwl(0 {vdd} {m3} {vdd} {m3+tr} 0 {m4} 0 {m4+tr} {vdd} {m6} {vdd} {m6+tr} 0
+ {m7} 0 {m7+tr} {vdd} {m9} {vdd} {m9+tr} 0 {m11} 0 {m11+tr} {vdd} {m13} {vdd} {m13+tr} 0)
rrst rst_s rst 2k
vs11 samp11_s 0 pwl(0 {vdd} {m2} {vdd} {m2+tr} 0 {m4} 0 {m4+tr} {vdd} {m5} {vdd} {m5+tr} 0
+ {m7} 0 {m7+tr} {vdd} {m8} {vdd} {m8+tr} 0 {m11} 0 {m11+tr} {vdd} {m12} {vdd} {m12+tr} 0)
rs11 samp11_s samp11 2k
vs0 samp0_s 0 pwl(0 0 {m2} 0 {m2+tr} {vdd} {m3} {vdd} {m3+tr} 0 {m5} 0 {m5+tr} {vdd}
+ {m6} {vdd} {m6+tr} 0 {m8} 0 {m8+tr} {vdd} {m9} {vdd} {m9+tr} 0 {m12} 0 {m12+tr} {vdd}
+ {m13} {vdd} {m13+tr} 0)
rs0 samp0_s samp0 2k
vlow low_s 0 0
rfirst low_s first0 2k
rcalmode low_s calmode 2k

* input, 50 ohm a side, stepped 2 ns into phase 2 of each case's clock 11, while C1 and C2 track it
.param vcm={(vrefp+vrefn)/2} vref={vrefp-vrefn}
.param ta={c4+h+2n} tb={c7+h+2n} tc={c11+h+2n}
vip vip_s 0 pwl(0 {vcm+0.97*vref/2} {ta} {vcm+0.97*vref/2} {ta+e} {vcm-0.97*vref/2}
+ {tb} {vcm-0.97*vref/2} {tb+e} {vcm+0.64*vref/2} {tc} {vcm+0.64*vref/2} {tc+e} {vcm-0.64*vref/2})
rip vip_s vinp 50
vin vin_s 0 pwl(0 {vcm-0.97*vref/2} {ta} {vcm-0.97*vref/2} {ta+e} {vcm+0.97*vref/2}
+ {tb} {vcm+0.97*vref/2} {tb+e} {vcm-0.64*vref/2} {tc} {vcm-0.64*vref/2} {tc+e} {vcm+0.64*vref/2})
rin vin_s vinn 50

* the converter's analog blocks, connected as in the top level
xclk clk ph1 ph2 ph1e ph2e lclk vdd 0 clockgen
vpd pd 0 0
xbias pd ib1 ib2 vcmi vdd 0 bias
xmdac vinp vinn calp caln vrefp vrefn vcm vcmi ph1 ph2 smp smpcal tops amp c1out c2out
+ dacp dacn dacz chtrk chhold orst ib1 outp outn vdd 0 mdac
xcal vrefp vrefn low low low low calp caln thp thn vcm vdd 0 caldac
rsel low_s low 2k
xcmp outp outn vinp vinn calp caln thp thn cmpres cmpresb cmpvin cmpvinb cmpcal cmpcalb cmpclk
+ qh qhb ql qlb vdd 0 comparators
xdec ph1 ph2 ph1e ph2e run first0 samp0 samp11 rst calmode qh qhb ql
+ smp smpcal tops amp c1out c2out dacp dacn dacz chtrk chhold orst
+ cmpres cmpresb cmpvin cmpvinb cmpcal cmpcalb cmpclk vdd 0 decode

* top-level wire estimates
cw_outp outp 0 30f
cw_outn outn 0 30f
cw_ph1 ph1 0 30f
cw_ph2 ph2 0 30f
cw_ph1e ph1e 0 30f
cw_ph2e ph2e 0 30f
cw_lclk lclk 0 20f
cw_vcm vcm 0 50f
cw_vcmi vcmi 0 150f
cw_ib1 ib1 0 50f
cw_ib2 ib2 0 50f

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(clk) v(chtrk) v(ph2e) v(xmdac.xarray.c1bp) v(xmdac.xarray.c1bn)
+ v(xmdac.xarray.c2bp) v(xmdac.xarray.c2bn) v(xmdac.xarray.topp) v(xmdac.xarray.topn)
tran 50p $&tstop 0 200p
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2 - v(vcm)

* CH freezes this long after CLK rises in a normal clock
meas tran rise9 when v(clk)=half rise=1 td=$&c9
meas tran freeze9 when v(chtrk)=half fall=1 td=$&c9
let delta = freeze9 - rise9
meas tran held_c find vod at=$&freeze9
meas tran freeze13 when v(chtrk)=half fall=1 td=$&c13
meas tran held_d find vod at=$&freeze13

* each long phase 1 read where a normal one would freeze CH, less 4 ns and 5 ns, and 4 ns
* before it ends
meas tran rise_a when v(clk)=half rise=1 td=$&c3
meas tran end_a when v(chtrk)=half fall=1 td=$&c3
let at4 = rise_a + delta - 4n
let at5 = rise_a + delta - 5n
let atl = end_a - 4n
meas tran first_a find vod at=$&at4
meas tran first5_a find vod at=$&at5
meas tran final_a find vod at=$&atl

meas tran rise_b when v(clk)=half rise=1 td=$&c6
meas tran end_b when v(chtrk)=half fall=1 td=$&c6
let at4 = rise_b + delta - 4n
let at5 = rise_b + delta - 5n
let atl = end_b - 4n
meas tran first_b find vod at=$&at4
meas tran first5_b find vod at=$&at5
meas tran final_b find vod at=$&atl

meas tran rise_c when v(clk)=half rise=1 td=$&c10
meas tran end_c when v(chtrk)=half fall=1 td=$&c10
let at4 = rise_c + delta - 4n
let at5 = rise_c + delta - 5n
let atl = end_c - 4n
meas tran later_c find vod at=$&at4
meas tran later5_c find vod at=$&at5
meas tran final_c find vod at=$&atl

meas tran rise_d when v(clk)=half rise=1 td=$&c14
meas tran end_d when v(chtrk)=half fall=1 td=$&c14
let at4 = rise_d + delta - 4n
let at5 = rise_d + delta - 5n
let atl = end_d - 4n
let atd = end_d - 14n
meas tran later_d find vod at=$&at4
meas tran later5_d find vod at=$&at5
meas tran final_d find vod at=$&atl
meas tran early_d find vod at=$&atd
meas tran cm_long find vocm at=$&atl

* C1 and C2 sample the held residue of the last case in phase 2
let vc1 = v(xmdac.xarray.c1bp) - v(xmdac.xarray.topp) - v(xmdac.xarray.c1bn) + v(xmdac.xarray.topn)
let vc2 = v(xmdac.xarray.c2bp) - v(xmdac.xarray.topp) - v(xmdac.xarray.c2bn) + v(xmdac.xarray.topn)
meas tran ph2e_d when v(ph2e)=half fall=1 td=$&end_d
let atq = ph2e_d - 0.1n
meas tran c1e find vc1 at=$&atq
meas tran c2e find vc2 at=$&atq
meas tran vhold find vod at=$&atq

* errors in percent of the 2 V differential full scale
let err_a = abs(first_a - final_a) / 2 * 100
let err_b = abs(first_b - final_b) / 2 * 100
let err_c = abs(later_c - final_c) / 2 * 100
let err_d = abs(later_d - final_d) / 2 * 100
let first_err = (err_a + err_b + abs(err_a - err_b)) / 2
let later_err = (err_c + err_d + abs(err_c - err_d)) / 2
let err = (first_err + later_err + abs(first_err - later_err)) / 2
let e5a = abs(first5_a - final_a)
let e5b = abs(first5_b - final_b)
let e5c = abs(later5_c - final_c)
let e5d = abs(later5_d - final_d)
let e5ab = (e5a + e5b + abs(e5a - e5b)) / 2
let e5cd = (e5c + e5d + abs(e5c - e5d)) / 2
let err5 = (e5ab + e5cd + abs(e5ab - e5cd)) / 2 / 2 * 100
let drift = abs(final_d - early_d) / 2 * 100

* step sizes, which show that each digit went as planned
let step_c = abs(final_c - held_c)
let step_d = abs(final_d - held_d)
let later_step = (step_c + step_d - abs(step_c - step_d)) / 2
let first_step = (abs(final_a) + abs(final_b) - abs(abs(final_a) - abs(final_b))) / 2

let c1err = abs(c1e - vhold) / 2 * 100
let c2err = abs(c2e - vhold) / 2 * 100
let c12err = (c1err + c2err + abs(c1err - c2err)) / 2
let hold_err = abs(final_d - vhold) / 2 * 100
let cmmv = cm_long * 1000
let delta_ns = delta * 1e9
echo "error_pct = $&err"
echo "first_error_pct = $&first_err"
echo "later_error_pct = $&later_err"
echo "error_5ns_pct = $&err5"
echo "final_drift_pct = $&drift"
echo "first_step_v = $&first_step"
echo "later_step_v = $&later_step"
echo "freeze_after_clk_ns = $&delta_ns"
echo "residue_a_v = $&first_a"
echo "residue_b_v = $&first_b"
echo "residue_c_v = $&later_c"
echo "residue_d_v = $&later_d"
echo "held_c_v = $&held_c"
echo "held_d_v = $&held_d"
echo "vocm_error_mv = $&cmmv"
echo "hold_error_pct = $&hold_err"
echo "c12_ph2e_error_pct = $&c12err"
.endc
.end
