* OTA loop gain in the MDAC configurations
.include spice/mdac.spice

vdd vdd 0 {vdd}

* One stage as built, with the loop opened at the OTA inputs (xp, xn | yp, yn)
* and at the CMFB output (cmx | cmy). The servo holds the output common mode
* at DC only, through a 1 Gohm resistor and a filter far below the loop band.
.subckt stage xp xn yp yn cmx cmy outp outn vdd amp=0 c1out=0 c2out=0 dacz=0 chtrk=0
+ chhold=0 tops=0 ph1=0 ph2=0

* own references, so that copies do not talk through shared nodes
vrp vrp_s 0 {vrefp}
rrp vrp_s vrefp 50
vrn vrn_s 0 {vrefn}
rrn vrn_s vrefn 50
vcm vcm_s 0 {(vrefp+vrefn)/2}
rcm vcm_s vcm 2k
ccm vcm 0 2p
* own bias block
vpd pd 0 0
xbias pd ibias ib2 vcmi vdd 0 bias
cw_ibias ibias 0 50f
cw_vcmi vcmi 0 100f

* static controls
vamp amp_s 0 {amp*vdd}
ramp amp_s amp 2k
vc1 c1out_s 0 {c1out*vdd}
rc1 c1out_s c1out 2k
vc2 c2out_s 0 {c2out*vdd}
rc2 c2out_s c2out 2k
vdz dacz_s 0 {dacz*vdd}
rdz dacz_s dacz 2k
vtr chtrk_s 0 {chtrk*vdd}
rtr chtrk_s chtrk 2k
vho chhold_s 0 {chhold*vdd}
rho chhold_s chhold 2k
vto tops_s 0 {tops*vdd}
rto tops_s tops 2k
vp1 ph1_s 0 {ph1*vdd}
rp1 ph1_s ph1 2k
vp2 ph2_s 0 {ph2*vdd}
rp2 ph2_s ph2 2k
voff off_s 0 0
roff off_s off 2k

xarray vcm vcm vcm vcm vrefp vrefn vcm vcmi off off tops amp c1out c2out
+ off off dacz chtrk chhold off xp xn outp outn vdd 0 mdac_array
xota yn yp outp outn cmy vcmref vcmi ibias vdd 0 ota
xcmfb outp outn vcm vcmref cmx ph1 ph2 vdd 0 cmfb
* comparator inputs 2 x 20 fF and 30 fF wire per output
cop outp 0 70f
con outn 0 70f
* summing nodes held at VCMI for the operating point only
rxp xp vcmi 1g
rxn xn vcmi 1g
ecm cmerr 0 value={(v(outp)+v(outn))/2 - v(vcm)}
rcf cmerr cmflt 1g
ccf cmflt 0 1
bsv srv 0 v=v(vcmref)+100*v(cmflt)
rsv srv cmx 1g
.ends stage

* amplify configuration, voltage and current injection
xav xav_p xav_n yav_p yav_n cav cav oav_p oav_n vdd stage amp=1 c2out=1 dacz=1 chtrk=1 ph1=1
vav_p yav_p xav_p dc 0 ac 0.5
vav_n yav_n xav_n dc 0 ac -0.5
xai xai_p xai_n yai_p yai_n cai cai oai_p oai_n vdd stage amp=1 c2out=1 dacz=1 chtrk=1 ph1=1
vai_p yai_p xai_p dc 0
vai_n yai_n xai_n dc 0
iai_p 0 xai_p dc 0 ac 0.5
iai_n 0 xai_n dc 0 ac -0.5

* hold configuration, voltage and current injection
xhv xhv_p xhv_n yhv_p yhv_n chv chv ohv_p ohv_n vdd stage c1out=1 c2out=1 chhold=1 tops=1 ph2=1
vhv_p yhv_p xhv_p dc 0 ac 0.5
vhv_n yhv_n xhv_n dc 0 ac -0.5
xhi xhi_p xhi_n yhi_p yhi_n chi chi ohi_p ohi_n vdd stage c1out=1 c2out=1 chhold=1 tops=1 ph2=1
vhi_p yhi_p xhi_p dc 0
vhi_n yhi_n xhi_n dc 0
ihi_p 0 xhi_p dc 0 ac 0.5
ihi_n 0 xhi_n dc 0 ac -0.5

* common-mode loop opened at the CMFB output, amplify configuration
xcv xcv_p xcv_n xcv_p xcv_n ccv_x ccv_y ocv_p ocv_n vdd stage amp=1 c2out=1 dacz=1 chtrk=1 ph1=1
vcv ccv_y ccv_x dc 0 ac 1
xci xci_p xci_n xci_p xci_n cci_x cci_y oci_p oci_n vdd stage amp=1 c2out=1 dacz=1 chtrk=1 ph1=1
vci_b cci_y cci_x dc 0
ici 0 cci_x dc 0 ac 1

* open-loop gain at three differential outputs, held by a DC feedback filter
.subckt openloop outp outn vdd vcm vod=0
vpd pd 0 0
xbias pd ibias ib2 vcmi vdd 0 bias
cw_ibias ibias 0 50f
cw_vcmi vcmi 0 100f
xota inp inn outp outn vcmfb vcmref vcmi ibias vdd 0 ota
efb fbd 0 value={v(outp)-v(outn)-vod}
rfb fbd fbf 1g
cfb fbf 0 1
vac ac 0 dc 0 ac 1
einp inp 0 value={v(vcmi) - 0.5*v(fbf) + 0.5*v(ac)}
einn inn 0 value={v(vcmi) + 0.5*v(fbf) - 0.5*v(ac)}
ecm cmerr 0 value={(v(outp)+v(outn))/2 - v(vcm)}
rcf cmerr cmflt 1g
ccf cmflt 0 1
bcm vcmfb 0 v=v(vcmref)+100*v(cmflt)
.ends openloop
vcm vcm_s 0 {(vrefp+vrefn)/2}
rcm vcm_s vcm 2k
xol0 ol0_p ol0_n vdd vcm openloop vod=0
xol1 ol1_p ol1_n vdd vcm openloop vod=1.0
xol2 ol2_p ol2_n vdd vcm openloop vod=-1.0

.control
set num_threads=1
op
let headroom = (v(vdd) - v(xav.xota.tail) - @m.xav.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let vocm_mv = ((v(oav_p) + v(oav_n)) / 2 - v(xav.vcm)) * 1000
set headroom = "$&headroom"
set vocm = "$&vocm_mv"
ac dec 40 100 10g

* differential loops, T = -(iF + vx) / (iF + vy)
let ifa = -(i(vai_p) - i(vai_n))
let ta = -(ifa + v(xav_p) - v(xav_n)) / (ifa + v(yav_p) - v(yav_n))
let ifh = -(i(vhi_p) - i(vhi_n))
let th = -(ifh + v(xhv_p) - v(xhv_n)) / (ifh + v(yhv_p) - v(yhv_n))
let ifc = -i(vci_b)
let tc = -(ifc + v(ccv_x)) / (ifc + v(ccv_y))
let ta_db = db(ta)
let th_db = db(th)
let tc_db = db(tc)
let ta_ph = 180 + cph(ta) * 180 / pi
let th_ph = 180 + cph(th) * 180 / pi
let tc_ph = 180 + cph(tc) * 180 / pi
meas ac fa when ta_db=0 fall=1
meas ac pma find ta_ph when ta_db=0 fall=1
meas ac pmh find th_ph when th_db=0 fall=1
meas ac pmc find tc_ph when tc_db=0 fall=1
meas ac fh when th_db=0 fall=1
meas ac fc when tc_db=0 fall=1
let g0 = db(v(ol0_p) - v(ol0_n))
let g1 = db(v(ol1_p) - v(ol1_n))
let g2 = db(v(ol2_p) - v(ol2_n))
meas ac a0 find g0 at=1k
meas ac a1 find g1 at=1k
meas ac a2 find g2 at=1k

let pm = (pma + pmh - abs(pma - pmh)) / 2
let aswing = (a1 + a2 - abs(a1 - a2)) / 2
let ugf = fa / 1e6
let ugfh = fh / 1e6
let ugfc = fc / 1e6
echo "phase_margin_deg = $&pm"
echo "pm_amplify_deg = $&pma"
echo "pm_hold_deg = $&pmh"
echo "ugf_mhz = $&ugf"
echo "ugf_hold_mhz = $&ugfh"
echo "a0_db = $&a0"
echo "a0_swing_db = $&aswing"
echo "tail_headroom_mv = $headroom"
echo "vocm_error_mv = $vocm"
echo "cm_phase_margin_deg = $&pmc"
echo "cm_ugf_mhz = $&ugfc"
.endc
.end
