* MDAC residue settling, largest step
.include spice/mdac.spice

vdd vdd 0 {vdd}

* references and common modes
vrp vrp_s 0 {vrefp}
rrp vrp_s vrefp 50
vrn vrn_s 0 {vrefn}
rrn vrn_s vrefn 50
vcm vcm_s 0 {(vrefp+vrefn)/2}
rcm vcm_s vcm 2k
ccm vcm 0 2p
* bias block, running
vpd pd 0 0
xbias pd ibias ib2 vcmi vdd 0 bias
* wires from the bias to the MDAC, not drawn
cw_ibias ibias 0 50f
cw_vcmi vcmi 0 100f

* full-scale input, so that dacp gives the 1 V differential residue
vip vip_s 0 {vrefp}
rip vip_s vinp 100
vin vin_s 0 {vrefn}
rin vin_s vinn 100
vcp calp_s 0 {(vrefp+vrefn)/2}
rcp calp_s calp 100
vcn caln_s 0 {(vrefp+vrefn)/2}
rcn caln_s caln 100

* controls, 100 ps edges through 2 kohm, six clocks of reset before clock 0
* Phase 1 of clock 1 is three times long. The residue is read 4 ns before
* a normal phase 1 would end and again 4 ns before the long one ends.
vph1 ph1_s 0 pwl(0.850n 0 0.950n {vdd} 20.984n {vdd} 21.084n 0 42.517n 0 42.617n {vdd} 62.651n {vdd}
+ 62.751n 0 84.184n 0 84.284n {vdd} 104.317n {vdd} 104.417n 0 125.851n 0 125.951n {vdd} 145.984n
+ {vdd} 146.084n 0 167.518n 0 167.618n {vdd} 187.651n {vdd} 187.751n 0 209.185n 0 209.285n {vdd}
+ 229.319n {vdd} 229.418n 0 250.852n 0 250.952n {vdd} 270.986n {vdd} 271.086n 0 292.519n 0 292.619n
+ {vdd} 352.920n {vdd} 353.020n 0)
rph1 ph1_s ph1 2k
vph2 ph2_s 0 pwl(21.684n 0 21.784n {vdd} 41.817n {vdd} 41.917n 0 63.351n 0 63.451n {vdd} 83.484n
+ {vdd} 83.584n 0 105.017n 0 105.117n {vdd} 125.151n {vdd} 125.251n 0 146.684n 0 146.784n {vdd}
+ 166.818n {vdd} 166.918n 0 188.352n 0 188.452n {vdd} 208.485n {vdd} 208.585n 0 230.018n 0 230.118n
+ {vdd} 250.152n {vdd} 250.252n 0 271.686n 0 271.786n {vdd} 291.819n {vdd} 291.919n 0 353.620n 0
+ 353.720n {vdd} 373.753n {vdd} 373.853n 0)
rph2 ph2_s ph2 2k
vsmp smp_s 0 pwl(0.000n {vdd} 270.985n {vdd} 271.085n 0)
rsmp smp_s smp 2k
vtops tops_s 0 pwl(0.000n {vdd} 270.685n {vdd} 270.785n 0 353.620n 0 353.720n {vdd} 373.453n {vdd}
+ 373.553n 0)
rtops tops_s tops 2k
vamp amp_s 0 pwl(292.519n 0 292.619n {vdd} 352.920n {vdd} 353.020n 0)
ramp amp_s amp 2k
vc1out c1out_s 0 pwl(353.620n 0 353.720n {vdd} 373.753n {vdd} 373.853n 0)
rc1out c1out_s c1out 2k
vc2out c2out_s 0 pwl(292.519n 0 292.619n {vdd} 374.103n {vdd} 374.203n 0)
rc2out c2out_s c2out 2k
vdacp dacp_s 0 pwl(292.519n 0 292.619n {vdd} 352.920n {vdd} 353.020n 0)
rdacp dacp_s dacp 2k
vchtrk chtrk_s 0 pwl(0.000n {vdd} 291.819n {vdd} 291.919n 0 292.519n 0 292.619n {vdd} 352.620n {vdd}
+ 352.720n 0)
rchtrk chtrk_s chtrk 2k
vchhold chhold_s 0 pwl(353.620n 0 353.720n {vdd} 373.753n {vdd} 373.853n 0)
rchhold chhold_s chhold 2k
vrst rst_s 0 pwl(0.000n {vdd} 291.819n {vdd} 291.919n 0)
rrst rst_s rst 2k
vsc smpcal_s 0 0
rsc smpcal_s smpcal 2k
vdn dacn_s 0 0
rdn dacn_s dacn 2k
vdz dacz_s 0 0
rdz dacz_s dacz 2k

xmdac vinp vinn calp caln vrefp vrefn vcm vcmi ph1 ph2 smp smpcal tops amp c1out c2out
+ dacp dacn dacz chtrk chhold rst ibias outp outn vdd 0 mdac

* two comparator inputs of 20 fF and 30 fF wire per output
cop outp 0 70f
con outn 0 70f

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(xmdac.xarray.c1bp) v(xmdac.xarray.c1bn) v(xmdac.xarray.c2bp)
+ v(xmdac.xarray.c2bn) v(xmdac.xarray.topp) v(xmdac.xarray.topn) i(vdd)
tran 20p 375.753n 0 20p
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2 - v(vcm)
let vc1 = v(xmdac.xarray.c1bp) - v(xmdac.xarray.topp) - v(xmdac.xarray.c1bn) + v(xmdac.xarray.topn)
let vc2 = v(xmdac.xarray.c2bp) - v(xmdac.xarray.topp) - v(xmdac.xarray.c2bn) + v(xmdac.xarray.topn)
meas tran vshort find vod at=308.653n
meas tran vlong find vod at=348.920n
meas tran cm_long find vocm at=348.920n
meas tran c1e find vc1 at=373.453n
meas tran c2e find vc2 at=373.453n
meas tran vhold find vod at=373.453n
meas tran idd avg i(vdd) from=150n to=290n
let err = abs(vshort - vlong) / 2 * 100
let c1err = abs(c1e - vhold) / 2 * 100
let c2err = abs(c2e - vhold) / 2 * 100
let c12err = (c1err + c2err + abs(c1err - c2err)) / 2
let hold_err = abs(vlong - vhold) / 2 * 100
let cmmv = cm_long * 1000
let iddma = -idd * 1000
echo "error_pct = $&err"
echo "residue_v = $&vshort"
echo "settled_v = $&vlong"
echo "vocm_error_mv = $&cmmv"
echo "hold_v = $&vhold"
echo "hold_error_pct = $&hold_err"
echo "c1_ph2e_v = $&c1e"
echo "c2_ph2e_v = $&c2e"
echo "c12_ph2e_error_pct = $&c12err"
echo "supply_ma = $&iddma"
.endc
.end
