* Cyclic ADC top level
* The logic runs in Icarus through d_cosim; adc_logic.vvp must be built in the working folder.
.include spice/mdac.spice
.include spice/clockgen.spice
.include spice/comparators.spice

.subckt adc vinp vinn vrefp vrefn clk pd cal code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid caldone vdd vss

* clocks and bias
xclk clk ph1 ph2 ph1e ph2e lclk vdd vss clockgen
xbias pd ib1 ib2 vcmi vdd vss bias

* stage
xmdac vinp vinn calp caln vrefp vrefn vcm vcmi ph1 ph2 smp smpcal tops amp c1out c2out
+ dacp dacn dacz chtrk chhold orst ib1 outp outn vdd vss mdac

* calibration levels and comparator thresholds
xcaldac vrefp vrefn selp seln selz selh calp caln thp thn vcm vdd vss caldac

* comparators at +Vref/4 and -Vref/4 with their input selectors
xcmp outp outn vinp vinn calp caln thp thn cmpres cmpresb cmpvin cmpvinb cmpcal cmpcalb cmpclk
+ qh qhb ql qlb vdd vss comparators

* switch decode
xdec ph1 ph2 ph1e ph2e run first0 samp0 samp11 rst calmode qh qhb ql
+ smp smpcal tops amp c1out c2out dacp dacn dacz chtrk chhold orst
+ cmpres cmpresb cmpvin cmpvinb cmpcal cmpcalb cmpclk vdd vss decode

* logic in Icarus; the bridges stand for its input and output cells at the run's supply
* The co-simulation delay is at least the transient's largest step (2 ns). With a shorter delay
* ngspice must cut a step that Icarus has already run past, and a failed retry then falls behind
* Icarus's time, which d_cosim cannot undo.
abr_in [lclk pd cal qh ql] [lclk_d pd_d cal_d qh_d ql_d] logic_in
adut [lclk_d pd_d cal_d qh_d ql_d]
+ [run_d first0_d samp0_d samp11_d rst_d calmode_d selp_d seln_d selz_d selh_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d caldone_d] adc_logic
abr_out [run_d first0_d samp0_d samp11_d rst_d calmode_d selp_d seln_d selz_d selh_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d caldone_d]
+ [run first0 samp0 samp11 rst calmode selp seln selz selh
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid caldone] logic_out
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model adc_logic d_cosim simulation="ivlng" sim_args=["adc_logic.vvp"] delay=2n
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* wire estimates
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_ph1 ph1 vss 30f
cw_ph2 ph2 vss 30f
cw_ph1e ph1e vss 30f
cw_ph2e ph2e vss 30f
cw_lclk lclk vss 20f
cw_vcm vcm vss 50f
cw_vcmi vcmi vss 50f
* bias outputs to the OTA, the CMFB and the MDAC
cw_ib1 ib1 vss 50f
cw_ib2 ib2 vss 50f
cw_vcmi_bias vcmi vss 100f
.ends adc
