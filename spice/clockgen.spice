* Non-overlapping clock generator
.subckt clockgen clk ph1 ph2 ph1e ph2e lclk vdd vss

* kit cells come from the run's cell netlist, simulated from their extracted layout

* input clock, both polarities
xclockinv clk vss vss vdd vdd clock_b sky130_fd_sc_hd__clkinv_2
xclocktrue clock_b vss vss vdd vdd clock_t sky130_fd_sc_hd__clkinv_1

* cross-coupled set gates
xset1 clock_b feedback2 vss vss vdd vdd set1 sky130_fd_sc_hd__nor2_1
xset2 clock_t feedback1 vss vss vdd vdd set2 sky130_fd_sc_hd__nor2_1

* early edge, about 0.3 ns at tt
* The main phases fall after this loaded pair; the early phases fall with the set gates.
* MIM loads of 40 fF set the lead, because a longer chain of bare inverters costs more devices.
xlate1a set1 vss vss vdd vdd late1_b sky130_fd_sc_hd__inv_1
xlate1b late1_b vss vss vdd vdd late1 sky130_fd_sc_hd__inv_1
xlate2a set2 vss vss vdd vdd late2_b sky130_fd_sc_hd__inv_1
xlate2b late2_b vss vss vdd vdd late2 sky130_fd_sc_hd__inv_1
xlead1a late1_b vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xlead1b late1 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xlead2a late2_b vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xlead2b late2 vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* main and early phases
* The early phase goes through the same or2 with its second input low,
* so both phases rise through matched gates.
xmain1 set1 late1 vss vss vdd vdd main1 sky130_fd_sc_hd__or2_1
xmain2 set2 late2 vss vss vdd vdd main2 sky130_fd_sc_hd__or2_1
xearly1 set1 vss vss vss vdd vdd early1 sky130_fd_sc_hd__or2_1
xearly2 set2 vss vss vss vdd vdd early2 sky130_fd_sc_hd__or2_1

* output drivers, 100 to 130 fF each
xdrive1 main1 vss vss vdd vdd ph1 sky130_fd_sc_hd__buf_4
xdrive2 main2 vss vss vdd vdd ph2 sky130_fd_sc_hd__buf_4
xdrivee1 early1 vss vss vdd vdd ph1e sky130_fd_sc_hd__buf_4
xdrivee2 early2 vss vss vdd vdd ph2e sky130_fd_sc_hd__buf_4

* non-overlap delay from the driven outputs
* Two inverters and the wire give 0.54 ns at ff_cold and 0.96 ns at ss_cold with the
* kit cells simulated from their extracted layout.
xback1a ph1 vss vss vdd vdd back1a sky130_fd_sc_hd__inv_1
xback1b back1a vss vss vdd vdd feedback1 sky130_fd_sc_hd__inv_1
xback2a ph2 vss vss vdd vdd back2a sky130_fd_sc_hd__inv_1
xback2b back2a vss vss vdd vdd feedback2 sky130_fd_sc_hd__inv_1
* wire estimate back to the set gates 5 fF
cwire1 feedback1 vss 5f
cwire2 feedback2 vss 5f

* logic clock delay, 37 kohm and 0.19 pF
* The rising edge lands 6.7 ns (ff_cold) to 11.3 ns (ss_cold) into phase 2, and the sequencer's
* outputs follow 2 ns later, so they stay more than 5 ns from both ends of phase 2. The falling
* edge lands 5.5 ns (ff_cold) to 9.7 ns (ss_cold) into phase 1 and stores the comparators'
* decision, 21 ns or more after they decide and 19 ns or more before their next strobe.
xrcdrive clock_b vss vss vdd vdd rc0 sky130_fd_sc_hd__buf_1
xrc1 rc0 rc1 vss sky130_fd_pr__res_high_po w=1 l=28
xrc2 rc1 rc2 vss sky130_fd_pr__res_high_po w=1 l=28
xrc3 rc2 rc3 vss sky130_fd_pr__res_high_po w=1 l=28
xrc4 rc3 rc vss sky130_fd_pr__res_high_po w=1 l=28
xrccap rc vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* Schmitt restore of the slow RC edge
* Hysteresis keeps supply bounce from the drivers off the logic clock.
xtrigp1 trigp rc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrigp2 trigger rc trigp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrign1 trign rc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrign2 trigger rc trign vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrigpf trigp trigger vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrignf trign trigger vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* logic clock driver
xlogicinv trigger vss vss vdd vdd logic_b sky130_fd_sc_hd__inv_1
xlogicdrive logic_b vss vss vdd vdd lclk sky130_fd_sc_hd__buf_4

.ends clockgen
