* Switch decode and drivers
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt decode ph1 ph2 ph1e ph2e logic_run logic_first0 logic_samp0 logic_samp11 logic_rst
+ logic_calmode logic_selp logic_seln logic_selz logic_selh logic_valid logic_caldone qh ql
+ smp smpcal tops amp c1out c2out dacp dacn dacz chtrk chhold orst
+ cmpres cmpresb cmpvin cmpvinb cmpcal cmpcalb cmpclk selp seln selz selh valid caldone vdd vss

* logic output cells
xbrun logic_run vss vss vdd vdd run sky130_fd_sc_hd__buf_1
xbfirst logic_first0 vss vss vdd vdd first0 sky130_fd_sc_hd__buf_1
xbsamp0 logic_samp0 vss vss vdd vdd samp0 sky130_fd_sc_hd__buf_1
xbsamp11 logic_samp11 vss vss vdd vdd samp11 sky130_fd_sc_hd__buf_1
xbrst logic_rst vss vss vdd vdd rst sky130_fd_sc_hd__buf_1
xbcal logic_calmode vss vss vdd vdd calmode sky130_fd_sc_hd__buf_1
xbselp logic_selp vss vss vdd vdd selp sky130_fd_sc_hd__buf_1
xbseln logic_seln vss vss vdd vdd seln sky130_fd_sc_hd__buf_1
xbselz logic_selz vss vss vdd vdd selz sky130_fd_sc_hd__buf_1
xbselh logic_selh vss vss vdd vdd selh sky130_fd_sc_hd__buf_1
xbvalid logic_valid vss vss vdd vdd valid sky130_fd_sc_hd__buf_2
xbdone logic_caldone vss vss vdd vdd caldone sky130_fd_sc_hd__buf_2

* mode bits for phase 1, latched while phase 2 is high
xla_run run ph2 vss vss vdd vdd run_a sky130_fd_sc_hd__dlxtp_1
xla_first first0 ph2 vss vss vdd vdd first_a sky130_fd_sc_hd__dlxtp_1
xla_samp samp0 ph2 vss vss vdd vdd samp0_a sky130_fd_sc_hd__dlxtp_1
xla_rst rst ph2 vss vss vdd vdd rst_a sky130_fd_sc_hd__dlxtp_1

* mode bits for phase 2, latched while phase 1 is high
xlb_run run ph1 vss vss vdd vdd run_b sky130_fd_sc_hd__dlxtp_1
xlb_samp samp11 ph1 vss vss vdd vdd samp11_b sky130_fd_sc_hd__dlxtp_1
xlb_zero samp0 ph1 vss vss vdd vdd samp0_b nonzero_b sky130_fd_sc_hd__dlxbp_1

* amplify and hold switches
xamp ph1 run_a vss vss vdd vdd amp sky130_fd_sc_hd__and2_2
xc2 ph1 run_a ph2 run_b vss vss vdd vdd c2out sky130_fd_sc_hd__a22o_2
xc1 ph2 run_b vss vss vdd vdd c1out sky130_fd_sc_hd__and2_2
xtrk ph1e vss vss vdd vdd chtrk sky130_fd_sc_hd__buf_2
xhold ph2 vss vss vdd vdd chhold sky130_fd_sc_hd__buf_2
xrst ph1 rst_a vss vss vdd vdd orst sky130_fd_sc_hd__and2_2

* sampling, from VIN or from the calibration DAC
xsel ph2 samp11_b ph1 samp0_a vss vss vdd vdd smpsel sky130_fd_sc_hd__a22o_1
xsmp calmode smpsel vss vss vdd vdd smp sky130_fd_sc_hd__and2b_2
xsmpcal calmode smpsel vss vss vdd vdd smpcal sky130_fd_sc_hd__and2_2
xtops ph2e nonzero_b ph1e samp0_a vss vss vdd vdd tops sky130_fd_sc_hd__a22o_2

* DAC level of the latched digit, open before phase 1 ends
xen ph1e run_a vss vss vdd vdd dacen sky130_fd_sc_hd__and2_1
xdp first_a qh vss vss vdd vdd dplus sky130_fd_sc_hd__and2b_1
xdn ql first_a vss vss vdd vdd dminus sky130_fd_sc_hd__nor2_1
xdz dplus dminus vss vss vdd vdd dzero sky130_fd_sc_hd__nor2_1
xdacp dacen dplus vss vss vdd vdd dacp sky130_fd_sc_hd__and2_2
xdacn dacen dminus vss vss vdd vdd dacn sky130_fd_sc_hd__and2_2
xdacz dacen dzero vss vss vdd vdd dacz sky130_fd_sc_hd__and2_2

* comparator inputs and strobe
* VIN stays on the comparators for all of clock 0, so the strobe's kickback lands on a driven node
xcres run_b vss vss vdd vdd cmpres sky130_fd_sc_hd__buf_2
xcvin calmode samp0_b vss vss vdd vdd cmpvin sky130_fd_sc_hd__and2b_2
xccal calmode samp0_b vss vss vdd vdd cmpcal sky130_fd_sc_hd__and2_2
xcclk ph2 vss vss vdd vdd cmpclk sky130_fd_sc_hd__buf_4
xiresb cmpres vss vss vdd vdd cmpresb sky130_fd_sc_hd__inv_1
xivinb cmpvin vss vss vdd vdd cmpvinb sky130_fd_sc_hd__inv_1
xicalb cmpcal vss vss vdd vdd cmpcalb sky130_fd_sc_hd__inv_1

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
