* Switch decode and drivers

* minimum gates, drain and source areas for 0.42 um and 0.84 um fingers
.subckt decode_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends decode_inv

* driver inverter, 4x
.subckt decode_drv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
.ends decode_drv

.subckt decode_nand2 a b y vdd vss
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.42
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.42 ps=2.26
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends decode_nand2

* three series NMOS at 1.26 um pull down as hard as one 0.42 um device
.subckt decode_nand3 a b c y vdd vss
xn1 y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.183 pd=3.1 ps=1.55
xn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.183 pd=1.55 ps=1.55
xn3 m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.183 as=0.365 pd=1.55 ps=3.1
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends decode_nand3

.subckt decode_nor2 a b y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.244 pd=3.94 ps=1.42
xp2 y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.244 as=0.487 pd=1.42 ps=3.94
.ends decode_nor2

* y = !(a & b | c)
.subckt decode_aoi21 a b c y vdd vss
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.42
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.42 ps=2.26
xn3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 top a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.244 pd=3.94 ps=1.42
xp2 top b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.244 pd=3.94 ps=1.42
xp3 y c top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.244 as=0.487 pd=1.42 ps=3.94
.ends decode_aoi21

* y = !(a & b | c & d)
.subckt decode_aoi22 a b c d y vdd vss
xn1 y a m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.42
xn2 m1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.42 ps=2.26
xn3 y c m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.42
xn4 m2 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.244 pd=1.42 ps=2.26
xp1 top a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.244 pd=3.94 ps=1.42
xp2 top b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.244 pd=3.94 ps=1.42
xp3 y c top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.244 as=0.487 pd=1.42 ps=3.94
xp4 y d top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.244 as=0.487 pd=1.42 ps=3.94
.ends decode_aoi22

* D latch, transparent while g is high; gb is its complement
.subckt decode_latch d g gb q qb vdd vss
xtn d g x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp d gb x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1 x qb vdd vss decode_inv
xi2 qb q vdd vss decode_inv
* weak feedback through the hold gate
xfn q gb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfp q g x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends decode_latch

* comparator strobe, about 5.5 ns into phase 2
* The rising edge waits for C1, which rejoins the output as phase 2 starts, to settle on the
* residue. The comparators' SR latches hold the decision until the next strobe, and the logic
* clock's falling edge in the next phase 1 stores it, 21 ns or more after the decision. The
* falling edge follows ph2.
.subckt decode_strobe ph2 cmpclk vdd vss
xin ph2 ph2b vdd vss decode_inv

* delay, 22 kohm and 0.2 pF
xr1 ph2b rc1 vss sky130_fd_pr__res_high_po w=1 l=20
xr2 rc1 rc2 vss sky130_fd_pr__res_high_po w=1 l=20
xr3 rc2 rc vss sky130_fd_pr__res_high_po w=1 l=20
xc rc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Schmitt restore of the slow edge, inverting
xtrigp1 trigp rc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrigp2 late rc trigp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrign1 trign rc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrign2 late rc trign vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrigpf trigp late vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrignf trign late vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* strobe while ph2 and its delayed copy are both high
xgate ph2 late cmpclk_n vdd vss decode_nand2
xdrive cmpclk_n cmpclk vdd vss decode_drv
.ends decode_strobe

.subckt decode ph1 ph2 ph1e ph2e run first0 samp0 samp11 rst calmode qh qhb ql
+ smp smpcal tops amp c1out c2out dacp dacn dacz chtrk chhold orst
+ cmpres cmpresb cmpvin cmpvinb cmpcal cmpcalb cmpclk vdd vss

* Phase-1 bits come straight from the sequencer: it updates them near the middle of phase 2,
* 10 ns clear of phase 1 on both sides. Phase-2 bits are latched while phase 1 is high.
xph1b ph1 ph1b vdd vss decode_inv
xlrun run ph1 ph1b run_b run_bn vdd vss decode_latch
xlsamp samp11 ph1 ph1b samp11_b samp11_bn vdd vss decode_latch
xlzero samp0 ph1 ph1b samp0_b samp0_bn vdd vss decode_latch

* amplify and hold switches
xamp_n ph1 run amp_n vdd vss decode_nand2
xamp amp_n amp vdd vss decode_drv
xc2_n ph1 run ph2 run_b c2out_n vdd vss decode_aoi22
xc2 c2out_n c2out vdd vss decode_drv
xc1_n ph2 run_b c1out_n vdd vss decode_nand2
xc1 c1out_n c1out vdd vss decode_drv
xtrk_n ph1e chtrk_n vdd vss decode_inv
xtrk chtrk_n chtrk vdd vss decode_drv
xhold_n ph2 chhold_n vdd vss decode_inv
xhold chhold_n chhold vdd vss decode_drv
xrst_n ph1 rst orst_n vdd vss decode_nand2
xrst orst_n orst vdd vss decode_drv

* sampling, from VIN or from the calibration DAC
xcal_n calmode cal_n vdd vss decode_inv
xsel_n ph2 samp11_b ph1 samp0 smpsel_n vdd vss decode_aoi22
xsmp smpsel_n calmode smp vdd vss decode_nor2
xsmpcal smpsel_n cal_n smpcal vdd vss decode_nor2
xtops_n ph2e samp0_bn ph1e samp0 tops_n vdd vss decode_aoi22
xtops tops_n tops vdd vss decode_drv

* DAC level of the latched digit, for all of phase 1
* CH is frozen by the early phase first, so the charge that the DAC gates inject as they open
* never reaches the held residue. The comparators strobe only in phase 2, after they open.
* The digit's selection settles in phase 2, off the timed path. Phase 1 then reaches each DAC
* line through two stages, as it reaches amp, because a later-cycle step waits for this edge.
xselp qhb first0 selp vdd vss decode_nor2
xseln ql first0 seln vdd vss decode_nor2
xzero_n ql qhb first0 dzero_n vdd vss decode_aoi21
xselz dzero_n selz vdd vss decode_inv
xdacp_n ph1 run selp dacp_n vdd vss decode_nand3
xdacp dacp_n dacp vdd vss decode_drv
xdacn_n ph1 run seln dacn_n vdd vss decode_nand3
xdacn dacn_n dacn vdd vss decode_drv
xdacz_n ph1 run selz dacz_n vdd vss decode_nand3
xdacz dacz_n dacz vdd vss decode_drv

* comparator inputs and strobe
* VIN stays on the comparators for all of clock 0, so the strobe's kickback lands on a driven node
xcresb run_b cmpresb vdd vss decode_inv
xcres cmpresb cmpres vdd vss decode_inv
xcvin samp0_bn calmode cmpvin vdd vss decode_nor2
xcvinb cmpvin cmpvinb vdd vss decode_inv
xccal samp0_bn cal_n cmpcal vdd vss decode_nor2
xccalb cmpcal cmpcalb vdd vss decode_inv
xstrobe ph2 cmpclk vdd vss decode_strobe

* wire estimates, 200 um runs to the MDAC switch drivers
cw_smp smp vss 20f
cw_smpcal smpcal vss 20f
cw_tops tops vss 20f
cw_amp amp vss 20f
cw_c1 c1out vss 20f
cw_c2 c2out vss 20f
cw_dacp dacp vss 20f
cw_dacn dacn vss 20f
cw_dacz dacz vss 20f
cw_trk chtrk vss 20f
cw_hold chhold vss 20f
cw_rst orst vss 20f
cw_cres cmpres vss 15f
cw_cvin cmpvin vss 15f
cw_ccal cmpcal vss 15f
cw_cclk cmpclk vss 15f
.ends decode
