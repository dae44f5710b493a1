* Bias generator start-up

* One copy of the bias for each case: a 10 us supply ramp, a 1 ms
* supply ramp, and a power-down release at full supply.
.param tfast=10u tslow=1m tpd=20u tclk=41.667n

* supplies
vdd1 vdd1 0 pwl(0 0 {tfast} {vdd})
vdd2 vdd2 0 pwl(0 0 {tslow} {vdd})
vdd3 vdd3 0 {vdd}
vload1 load1 0 pwl(0 0 {tfast} {vdd})
vload2 load2 0 pwl(0 0 {tslow} {vdd})
vload3 load3 0 {vdd}

* power-down inputs, 1 kohm and 100 ps edges
vpd1 pdsource1 0 0
vpd2 pdsource2 0 0
vpd3 pdsource3 0 pwl(0 {vdd} {tpd} {vdd} {tpd+100p} 0)
rpd1 pdsource1 pd1 1k
rpd2 pdsource2 pd2 1k
rpd3 pdsource3 pd3 1k

xbias1 pd1 ib1_1 ib2_1 vcmi1 vdd1 0 bias
xbias2 pd2 ib1_2 ib2_2 vcmi2 vdd2 0 bias
xbias3 pd3 ib1_3 ib2_3 vcmi3 vdd3 0 bias

* output wires as in the converter
cw_ib1_1 ib1_1 0 50f
cw_ib1_2 ib1_2 0 50f
cw_ib1_3 ib1_3 0 50f
cw_ib2_1 ib2_1 0 50f
cw_ib2_2 ib2_2 0 50f
cw_ib2_3 ib2_3 0 50f
cw_vcmi_1 vcmi1 0 100f
cw_vcmi_2 vcmi2 0 100f
cw_vcmi_3 vcmi3 0 100f

* OTA and CMFB bias diodes, near vdd - 0.7 V at 20 uA
.subckt diodeload out top
xdiode out out top top sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends diodeload
vmeter1 ib1_1 meter1 0
vmeter2 ib1_2 meter2 0
vmeter3 ib1_3 meter3 0
xload11 meter1 load1 diodeload
xload12 meter2 load2 diodeload
xload13 meter3 load3 diodeload
xload21 ib2_1 load1 diodeload
xload22 ib2_2 load2 diodeload
xload23 ib2_3 load3 diodeload

* MDAC switches on vcmi3 from 96 to 98 us
* 1 pF is switched each phase, its plate 20 mV above vcmi.
vphase1 phase1source 0 pulse(0 {vdd} 96u 100p 100p {tclk/2-0.6n} {tclk} 48)
vphase2 phase2source 0 pulse(0 {vdd} {96u+tclk/2} 100p 100p {tclk/2-0.6n} {tclk} 48)
rphase1 phase1source phase1 50
rphase2 phase2source phase2 50
bplate plate 0 v = v(vcmi3) + 0.02
xswitch1 vcmi3 phase1 sampled 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch2 plate phase2 sampled 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsampled1 sampled 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xsampled2 sampled 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.control
set num_threads=1
option method=gear
save v(vdd3) v(pd3) v(vcmi3) i(vmeter1) i(vmeter2) i(vmeter3) i(vdd3) i(vload3)
save @m.xbias1.xpullup2.msky130_fd_pr__pfet_01v8[id] @m.xbias1.xkick.msky130_fd_pr__nfet_01v8[id]
save @m.xbias2.xpullup2.msky130_fd_pr__pfet_01v8[id] @m.xbias2.xkick.msky130_fd_pr__nfet_01v8[id]
save @m.xbias3.xpullup2.msky130_fd_pr__pfet_01v8[id] @m.xbias3.xkick.msky130_fd_pr__nfet_01v8[id]
echo "running 1.1 ms with three bias copies"
tran 10n 1.1m 0 1u

* read each case well after its start
meas tran iref1 avg i(vmeter1) from=85u to=95u
meas tran iref2 avg i(vmeter2) from=1.09m to=1.1m
meas tran iref3 avg i(vmeter3) from=85u to=95u
let iref_ua = -1e6 * max(iref1, max(iref2, iref3))

* start-up branch: pull-up leg plus the kick device
meas tran pullup1 avg @m.xbias1.xpullup2.msky130_fd_pr__pfet_01v8[id] from=85u to=95u
meas tran pullup2 avg @m.xbias2.xpullup2.msky130_fd_pr__pfet_01v8[id] from=1.09m to=1.1m
meas tran pullup3 avg @m.xbias3.xpullup2.msky130_fd_pr__pfet_01v8[id] from=85u to=95u
meas tran kick1 avg @m.xbias1.xkick.msky130_fd_pr__nfet_01v8[id] from=85u to=95u
meas tran kick2 avg @m.xbias2.xkick.msky130_fd_pr__nfet_01v8[id] from=1.09m to=1.1m
meas tran kick3 avg @m.xbias3.xkick.msky130_fd_pr__nfet_01v8[id] from=85u to=95u
let branch1 = abs(pullup1) + abs(kick1)
let branch2 = abs(pullup2) + abs(kick2)
let branch3 = abs(pullup3) + abs(kick3)
let startup_ua = 1e6 * max(branch1, max(branch2, branch3))

* find the last point outside 1 % after PD falls
meas tran vfull find v(vdd3) at=1u
let vhalf = vfull / 2
meas tran tpdfall when v(pd3)=$&vhalf fall=1
let error = abs(i(vmeter3) - iref3) / abs(iref3)
let outside = (time gt tpdfall) * (time lt 95u) * (error gt 0.01) * time
let pd_recovery_ns = 1e9 * (vecmax(outside) - tpdfall)

* vcmi under the switch load, supply with both outputs
meas tran vcmi_average avg v(vcmi3) from=97u to=98u
meas tran vcmi_ripple pp v(vcmi3) from=97u to=98u
meas tran iblock avg i(vdd3) from=85u to=95u
meas tran iloads avg i(vload3) from=85u to=95u
let supply_ua = -1e6 * (iblock + iloads)
let vcmi_v = vcmi_average
let vcmi_ripple_mv = 1e3 * vcmi_ripple

echo "iref_ua = $&iref_ua"
echo "startup_ua = $&startup_ua"
echo "pd_recovery_ns = $&pd_recovery_ns"
echo "vcmi_v = $&vcmi_v"
echo "vcmi_ripple_mv = $&vcmi_ripple_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
