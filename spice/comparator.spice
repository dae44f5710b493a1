* StrongARM comparator with threshold pair
.subckt comparator inp inn thp thn clk q qb vdd vss

* tail, on while clk is high
* 1 mA peak at ss_cold, so dn and dp pass vdd/2 about 70 ps after the strobe
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* signal pair
* LVT because the 0.775 V gate has little overdrive on a regular device at ss_cold
* W L = 1.2 um2 each, 5.0 mV sigma with Avt 5.46 mV um
xsigp dn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsign dp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* threshold pair
* Same size as the signal pair. The balance point is then exactly inp = thp and inn = thn,
* whatever the pair's nonlinearity, as long as both pairs sit at one common mode.
xthn dn thn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xthp dp thp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupled latch
* LVT because Vtn + |Vtp| of regular devices exceeds 1.71 V at -40 C
* W = 3 um gives a regeneration tau of 24 ps into 5 fF at ss_hot (delay table)
xlatn on op dn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatnb op on dp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatp on op vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatpb op on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset, on while clk is low
xreson on clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresop op clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* Buffer both latch outputs before the SR latch. A latch input straight on op and on
* loads them differently in each stored state, which showed 20 mV of hysteresis.
xsetp set on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetn set on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstp rst op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstn rst op vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR SR latch, holds while set and rst are low
* series PMOS at 4 um so q rises into its 20 fF load about as fast as it falls
xqn1 q rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqp1 qs rst vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqp2 q qb qs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqbn1 qb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbp1 qbs set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xqbp2 qb q qbs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates, equal on both sides
cwdn dn vss 2f
cwdp dp vss 2f
cwon on vss 2f
cwop op vss 2f
cwset set vss 1f
cwrst rst vss 1f
.ends
