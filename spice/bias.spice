* Beta-multiplier bias generator
.subckt bias pd ib1 ib2 vcmi vdd vss

* power-down inverter
xrunp run pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrunn run pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* core mirror, 10 uA a branch
* LVT keeps |Vgs| + Vgs of the core at 1.6 V on a 1.71 V supply at ss_cold
xpmirror ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* core NMOS, K = 4 as separate units
* gm/ID 13 at tt, Vdsat 0.14 V, so the outputs comply down to 0.3 V
xndiode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwide1 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwide2 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwide3 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnwide4 pgate ngate source vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 7.0 kohm at tt sets 10 uA
xrdegen source vss vss sky130_fd_pr__res_high_po w=2 l=42

* outputs, two core units each for 20 uA
xout1a ib1 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout1b ib1 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout2a ib2 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout2b ib2 ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vcmi level, 5 uA into 65 kohm and a diode
* The diode cancels the follower's Vgs, so vcmi is set by the poly drop
* and falls at cold, where the OTA tail has the least headroom.
xplevel level pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrlevel1 level rlevel1 vss sky130_fd_pr__res_high_po w=1 l=50
xrlevel2 rlevel1 rlevel2 vss sky130_fd_pr__res_high_po w=1 l=50
xrlevel3 rlevel2 rlevel3 vss sky130_fd_pr__res_high_po w=1 l=50
xrlevel4 rlevel3 diode vss sky130_fd_pr__res_high_po w=1 l=50
* same current density as the follower
xnlevel diode diode vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* vcmi follower, 20 uA
* gm/ID 17 at tt gives 2.0 to 2.9 kohm out over the corners
xnfollow vdd level vcmi vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnsink1 vcmi ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsink2 vcmi ngate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2.3 pF at nominal, 2.05 pF with cap low
xcvcmi1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcvcmi2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* start-up
* The pull-up gate sits on ngate, so once the core runs its current
* drops to tens of nA. Two 20 um devices because the 0.42 um wide
* bin fails its parameter check at ss with l=20.
xsuenable pullup1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpullup1 pullup2 ngate pullup1 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xpullup2 sense ngate pullup2 vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
xsense sense ngate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source on ngate, so it is reverse biased by 0.7 V once running
xkick pgate sense ngate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down switches
xoffsense sense pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffngate ngate pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffpgate pgate run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xofflevel level pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffvcmi vcmi pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bias
