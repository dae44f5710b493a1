* Comparator pair and input selectors
.subckt comparators outp outn vinp vinn calp caln thp thn cmpres cmpresb cmpvin cmpvinb
+ cmpcal cmpcalb cmpclk qh qhb ql qlb vdd vss

* comparators at +Vref/4 and -Vref/4
xcmph cinp cinn thpc thnc cmpclk qh qhb vdd vss comparator
xcmpl cinp cinn thnc thpc cmpclk ql qlb vdd vss comparator

* input selectors, LVT gates near 1.2 kohm
* The strobe's kickback flips a decision made through 7 to 10 kohm, so these gates stay wide.
xnres_p outp cmpres cinp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpres_p outp cmpresb cinp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnres_n outn cmpres cinn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpres_n outn cmpresb cinn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnvin_p vinp cmpvin cinp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpvin_p vinp cmpvinb cinp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnvin_n vinn cmpvin cinn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpvin_n vinn cmpvinb cinn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncal_p calp cmpcal cinp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcal_p calp cmpcalb cinp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncal_n caln cmpcal cinn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcal_n caln cmpcalb cinn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* threshold selectors, one always on and two off
* They copy the input selectors gate for gate, so each threshold net has the resistance,
* junctions and overlap of an input net and the strobe's kick moves both pairs alike.
xnthon_p thp vdd thpc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpthon_p thp vss thpc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnthon_n thn vdd thnc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpthon_n thn vss thnc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnthoff1_p thp vss thpc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpthoff1_p thp vdd thpc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnthoff1_n thn vss thnc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpthoff1_n thn vdd thnc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnthoff2_p thp vss thpc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpthoff2_p thp vdd thpc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnthoff2_n thn vss thnc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpthoff2_n thn vdd thnc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates, equal on input and threshold nets
cw_cinp cinp vss 15f
cw_cinn cinn vss 15f
cw_thpc thpc vss 15f
cw_thnc thnc vss 15f
cw_qh qh vss 10f
cw_ql ql vss 10f
.ends comparators
