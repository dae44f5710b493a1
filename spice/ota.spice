* Folded-cascode OTA
.subckt ota inp inn outp outn vcmfb vcmref vcmi ibias vdd vss

* bias diode for the 20 uA reference, shared by the loads and the bias copies
* It is 0.8 of a copy's width, so each copy carries 25 uA. The extra current settles the
* residue in time at ss_hot and ss_cold.
xmb0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16

* sink bias, 25 uA into a diode at the sink density
xmb1 vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=4 ad=8.7 as=8.7 pd=61.16 ps=61.16
xmb3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=14.3 l=1 nf=2 ad=2.074 as=2.074 pd=14.88 ps=14.88

* tail bias through its own diode, so the tail can use L = 0.5 um while the loads use 1 um
xmb7 vbt vbn vss vss sky130_fd_pr__nfet_01v8 w=14.3 l=1 nf=2 ad=2.074 as=2.074 pd=14.88 ps=14.88
xmb8 vbt vbt vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* NMOS cascode bias, 25 uA x 5.8 kohm under the diode leaves the sinks 80 to 105 mV over Vdsat
xmb2 vbnc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=4 ad=8.7 as=8.7 pd=61.16 ps=61.16
xmb4 vbnc vbnc nr vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrn nr vss vss sky130_fd_pr__res_high_po w=1 l=17

* PMOS cascode bias, 25 uA x 4.5 kohm keeps the loads 50 to 80 mV over Vdsat
* The split gives the cascodes the rest of the 0.31 V above OUTP = 1.4 V at 1.71 V.
xmb5 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=14.3 l=1 nf=2 ad=2.074 as=2.074 pd=14.88 ps=14.88
xmb6 vbpc vbpc pr vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xrp vdd pr vss sky130_fd_pr__res_high_po w=1 l=13

* tail 22 x 25 uA, Vsd - Vdsat 0.2 V at ss_cold
xmt tail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=660 l=0.5 nf=40 ad=95.7 as=95.7 pd=671.6 ps=671.6

* input pair, gm 2.5 mS at ss_hot and Cgg 0.16 pF
* pfet_01v8 rather than the LVT device, which has a quarter of its gm/gds at this length.
* With VCMI at 0.3 V the tail still keeps 0.2 V above Vdsat at ss_cold.
xm1 fn inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.3 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9
xm2 fp inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=0.3 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9

* fixed sinks, 330 uA each
xm3 fn vbn vss vss sky130_fd_pr__nfet_01v8 w=197 l=1 nf=20 ad=28.57 as=28.57 pd=202.8 ps=202.8
xm4 fp vbn vss vss sky130_fd_pr__nfet_01v8 w=197 l=1 nf=20 ad=28.57 as=28.57 pd=202.8 ps=202.8

* common-mode sinks, a quarter of the fold current, short L for a small vcmfb load
* Ten 2.4 um units a side match the replica unit below. A single wide device sits in
* another Vth bin and moves VOCM by 10 to 15 mV.
xm5_0 fn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm5_1 fn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm5_2 fn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm5_3 fn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm5_4 fn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm5_5 fn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm5_6 fn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm5_7 fn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm5_8 fn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm5_9 fn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm6_0 fp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm6_1 fp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm6_2 fp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm6_3 fp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm6_4 fp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm6_5 fp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm6_6 fp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm6_7 fp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm6_8 fp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xm6_9 fp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* NMOS cascodes, L = 1 um for the output resistance, wide for a low Vdsat at 85 C
xm7 outn vbnc fn vss sky130_fd_pr__nfet_01v8 w=300 l=1 nf=30 ad=43.5 as=43.5 pd=308.7 ps=308.7
xm8 outp vbnc fp vss sky130_fd_pr__nfet_01v8 w=300 l=1 nf=30 ad=43.5 as=43.5 pd=308.7 ps=308.7

* PMOS cascodes, wide for a low Vdsat, so outp reaches 1.4 V at 1.71 V supply and 85 C
xm9 outn vbpc pn vdd sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=60 ad=130.5 as=130.5 pd=917.4 ps=917.4
xm10 outp vbpc pp vdd sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=60 ad=130.5 as=130.5 pd=917.4 ps=917.4

* PMOS loads, 8 x 25 uA, L = 1 um at low density for a small Vdsat and a high ro
* The output branches run at 200 uA, because their output resistance rises as the
* current falls, which holds the gain at +-0.5 V per side at 85 C.
xm11 pn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=1 nf=40 ad=69.6 as=69.6 pd=491.6 ps=491.6
xm12 pp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=1 nf=40 ad=69.6 as=69.6 pd=491.6 ps=491.6

* common-mode reference, four tenths of one output branch with its CM sinks diode-connected,
* so vcmref is the vcmfb level at which the currents balance
* At a tenth of a branch the replica's own mismatch spread VOCM by about 5 mV (sigma), so it
* is four times larger, at 0.11 mA more supply current.
xmrt rtail vbt vdd vdd sky130_fd_pr__pfet_01v8 w=132 l=0.5 nf=8 ad=19.14 as=19.14 pd=134.32 ps=134.32
xmr1 rfn vcmi rtail rtail sky130_fd_pr__pfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmr3 rfn vbn vss vss sky130_fd_pr__nfet_01v8 w=78.8 l=1 nf=8 ad=11.426 as=11.426 pd=81.12 ps=81.12
xmr5_0 rfn vcmref vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmr5_1 rfn vcmref vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmr5_2 rfn vcmref vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmr5_3 rfn vcmref vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmr7 vcmref vbnc rfn vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=8 ad=17.4 as=17.4 pd=122.32 ps=122.32
xmr9 vcmref vbpc rpn vdd sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=24 ad=52.2 as=52.2 pd=366.96 ps=366.96
xmr11 rpn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=1 nf=16 ad=27.84 as=27.84 pd=196.64 ps=196.64

* decoupling for the CMFB refresh charge
xcd1 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcd2 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
.ends ota
