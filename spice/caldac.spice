* Calibration DAC and threshold string
.subckt caldac vrefp vrefn selp seln selz selh calp caln thp thn vcm vdd vss

* calibration string, taps tap1 to tap7, never decoupled
* Each segment is ten 5.73 x 120 um fingers, 6,876 um2. Body and head mismatch give 0.026 %
* sigma a segment, so 0.047 % at 3 sigma on +-Vref/4. About 690 ohm at tt and 810 ohm at ss_hot.
* segment 1
xrcal1_0 vrefn tap1 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal1_1 vrefn tap1 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal1_2 vrefn tap1 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal1_3 vrefn tap1 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal1_4 vrefn tap1 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal1_5 vrefn tap1 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal1_6 vrefn tap1 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal1_7 vrefn tap1 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal1_8 vrefn tap1 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal1_9 vrefn tap1 vss sky130_fd_pr__res_high_po w=5.73 l=120
* segment 2
xrcal2_0 tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal2_1 tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal2_2 tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal2_3 tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal2_4 tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal2_5 tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal2_6 tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal2_7 tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal2_8 tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal2_9 tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=120
* segment 3
xrcal3_0 tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal3_1 tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal3_2 tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal3_3 tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal3_4 tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal3_5 tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal3_6 tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal3_7 tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal3_8 tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal3_9 tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=120
* segment 4
xrcal4_0 tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal4_1 tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal4_2 tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal4_3 tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal4_4 tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal4_5 tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal4_6 tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal4_7 tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal4_8 tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal4_9 tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=120
* segment 5
xrcal5_0 tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal5_1 tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal5_2 tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal5_3 tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal5_4 tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal5_5 tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal5_6 tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal5_7 tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal5_8 tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal5_9 tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=120
* segment 6
xrcal6_0 tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal6_1 tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal6_2 tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal6_3 tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal6_4 tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal6_5 tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal6_6 tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal6_7 tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal6_8 tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal6_9 tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=120
* segment 7
xrcal7_0 tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal7_1 tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal7_2 tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal7_3 tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal7_4 tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal7_5 tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal7_6 tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal7_7 tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal7_8 tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal7_9 tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=120
* segment 8
xrcal8_0 tap7 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal8_1 tap7 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal8_2 tap7 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal8_3 tap7 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal8_4 tap7 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal8_5 tap7 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal8_6 tap7 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal8_7 tap7 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal8_8 tap7 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=120
xrcal8_9 tap7 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=120

* select buffers, one small load on each select input
xselpbp selpb selp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselpbn selpb selp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselpdp selpd selpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xselpdn selpd selpb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselnbp selnb seln vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselnbn selnb seln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselndp selnd selnb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xselndn selnd selnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselzbp selzb selz vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselzbn selzb selz vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselzdp selzd selzb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xselzdn selzd selzb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselhbp selhb selh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselhbn selhb selh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselhdp selhd selhb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xselhdn selhd selhb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level selectors
* LVT 16/32 keeps each gate near 450 ohm at 0.9 V and ss_cold, where neither device is strong
xselp_calp_n calp selpd tap5 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xselp_calp_p calp selpb tap5 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xselp_caln_n caln selpd tap3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xselp_caln_p caln selpb tap3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xseln_calp_n calp selnd tap3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xseln_calp_p calp selnb tap3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xseln_caln_n caln selnd tap5 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xseln_caln_p caln selnb tap5 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xselz_calp_n calp selzd tap4 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xselz_calp_p calp selzb tap4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xselz_caln_n caln selzd tap4 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xselz_caln_p caln selzb tap4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xselh_calp_n calp selhd tap6 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xselh_calp_p calp selhb tap6 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xselh_caln_n caln selhd tap2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xselh_caln_p caln selhb tap2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* wire estimates, outputs run to the MDAC
cwcalp calp vss 30f
cwcaln caln vss 30f

* threshold string, 5 kohm segments
* 25 uA from the references. The matching need is loose: 0.4 % sigma per segment
* moves the thresholds by about 0.6 mV.
xrth1 vrefn str1 vss sky130_fd_pr__res_high_po w=1.41 l=20.8
xrth2 str1 str2 vss sky130_fd_pr__res_high_po w=1.41 l=20.8
xrth3 str2 thn vss sky130_fd_pr__res_high_po w=1.41 l=20.8
xrth4 thn vcm vss sky130_fd_pr__res_high_po w=1.41 l=20.8
xrth5 vcm thp vss sky130_fd_pr__res_high_po w=1.41 l=20.8
xrth6 thp str6 vss sky130_fd_pr__res_high_po w=1.41 l=20.8
xrth7 str6 str7 vss sky130_fd_pr__res_high_po w=1.41 l=20.8
xrth8 str7 vrefp vss sky130_fd_pr__res_high_po w=1.41 l=20.8

* threshold decoupling
* About 1 pF on each threshold tap, like the residue node on the other pair. The strobe
* then kicks both pairs alike and the threshold does not move (3 mV shift with 2 pF).
xcthp thp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcthn thn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* vcm decoupling, 10 pF against 10 kohm
* The C1 bottom plates return 2 x 0.5 pF x (VOCM - VCM) each cycle, 10 fC at a 10 mV
* common-mode error: a 1 mV step and a 2.4 mV mean shift of vcm.
xcvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcvcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
.ends
