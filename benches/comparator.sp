* Comparator decision time and threshold
.include spice/comparators.spice

.param vcm={(vrefp+vrefn)/2}
.param vth={(vrefp-vrefn)/4}
.param period=41.667n
.param tstrobe=10n
.param od=5m

* supplies, both comparators on their own source
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}

* ph2 strobe, real edges through the driver's resistance
vclk clks 0 pulse(0 {vdd} {tstrobe} 100p 100p {20n-0.5n} {period})
rclk clks clk 100

* threshold taps as the decoupled string presents them
vthp thps 0 {vrefn+5*(vrefp-vrefn)/8}
vthn thns 0 {vrefn+3*(vrefp-vrefn)/8}
rthp thps thp 9.4k
rthn thns thn 9.4k
xcthp thp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcthn thn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* residue, differential steps about vcm, one value for each strobe
* strobe 0: at threshold, used alone for the threshold search
* strobe 1: preset low, 2: +od, 3: -od, 4 and 5: full scale either way
vcmp cmp 0 {vcm}
vcmn cmn 0 {vcm}
vstepp stp cmp pwl(0 {vth/2}
+ {tstrobe+25n} {vth/2} {tstrobe+26n} {vth/2-0.05}
+ {tstrobe+period+25n} {vth/2-0.05} {tstrobe+period+26n} {vth/2+od/2}
+ {tstrobe+2*period+25n} {vth/2+od/2} {tstrobe+2*period+26n} {vth/2-od/2}
+ {tstrobe+3*period+25n} {vth/2-od/2} {tstrobe+3*period+26n} 0.5
+ {tstrobe+4*period+25n} 0.5 {tstrobe+4*period+26n} -0.5)
vstepn stn cmn pwl(0 {-vth/2}
+ {tstrobe+25n} {-vth/2} {tstrobe+26n} {-vth/2+0.05}
+ {tstrobe+period+25n} {-vth/2+0.05} {tstrobe+period+26n} {-vth/2-od/2}
+ {tstrobe+2*period+25n} {-vth/2-od/2} {tstrobe+2*period+26n} {-vth/2+od/2}
+ {tstrobe+3*period+25n} {-vth/2+od/2} {tstrobe+3*period+26n} -0.5
+ {tstrobe+4*period+25n} -0.5 {tstrobe+4*period+26n} 0.5)
vtrimp inps stp 0
vtrimn inns stn 0

* residue node of the MDAC in hold, then the comparators behind their selectors
rinp inps outp 1k
rinn inns outn 1k
cresp outp 0 1p
cresn outn 0 1p
vvinp vinp_s 0 {vcm}
vvinn vinn_s 0 {vcm}
rvinp vinp_s vinp 50
rvinn vinn_s vinn 50
vcal cal 0 {vcm}
von on_s 0 {vdd}
voff off_s 0 0
ron on_s on 500
roff off_s off 500
xcmp outp outn vinp vinn cal cal thp thn on off off on off on clk
+ q qb ql qlb vddc 0 comparators

* decode load on each output: four minimum inverters and 10 fF of wire
.subckt loadinv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
cy y vss 2f
.ends
xlq1 q lq1 vddl 0 loadinv
xlq2 q lq2 vddl 0 loadinv
xlq3 q lq3 vddl 0 loadinv
xlq4 q lq4 vddl 0 loadinv
xlqb1 qb lqb1 vddl 0 loadinv
xlqb2 qb lqb2 vddl 0 loadinv
xlqb3 qb lqb3 vddl 0 loadinv
xlqb4 qb lqb4 vddl 0 loadinv
cwq q 0 10f
cwqb qb 0 10f

.control
set num_threads=1
save v(clk) v(q) v(qb) v(xcmp.cinp) v(xcmp.cinn) v(inps) v(inns) v(thp) v(thn) v(vddc) i(vddc)

* keep search state in the constant plot, dropping each search run
let vsupply = 0
let center = 0
let low = 0
let high = 0
let mid = 0
let offset = 0
let tread = 25e-9
let step = 0
op
let vsupply = v(vddc)
let center = v(thp) - v(thn)
destroy

* bisect the threshold on strobe 0 alone, 14 steps over +-64 mV
let low = center - 0.064
let high = center + 0.064
while step < 14
  let mid = (low + high) / 2
  let offset = (mid - center) / 2
  alter vtrimp dc = $&offset
  let offset = -offset
  alter vtrimn dc = $&offset
  tran 20p 26n
  meas tran qread find v(q) at=$&tread
  if qread > vsupply / 2
    let high = mid
  else
    let low = mid
  end
  destroy
  let step = step + 1
end
let threshold_mv = 1000 * (low + high) / 2
let offset_mv = 1000 * ((low + high) / 2 - center)
alter vtrimp dc = 0
alter vtrimn dc = 0

* decision at +-od, then full scale
tran 10p 240n
let half = vsupply / 2
let t2 = 10n + 2 * 41.667n
let t3 = 10n + 3 * 41.667n
let dpos = 999
let dneg = 999
meas tran dpos trig v(clk) val=$&half rise=1 td=$&t2 targ v(q) val=$&half rise=1 td=$&t2
meas tran dneg trig v(clk) val=$&half rise=1 td=$&t3 targ v(q) val=$&half fall=1 td=$&t3
let decision_pos_ns = dpos * 1e9
let decision_neg_ns = dneg * 1e9
let decision_ns = max(decision_pos_ns, decision_neg_ns)

* full-scale decisions read before the next strobe
let t4 = 10n + 4 * 41.667n + 19n
let t5 = 10n + 5 * 41.667n + 19n
meas tran q4 find v(q) at=$&t4
meas tran q5 find v(q) at=$&t5
let fullscale_errors = (q4 lt half) + (q5 gt half)

* supply over one 24 MHz period around the +od strobe
let tfrom = t2 - 1n
let tto = tfrom + 41.667n
meas tran iavg avg i(vddc) from=$&tfrom to=$&tto
let supply_ua = -iavg * 1e6

* kick on the residue while the +od decision settles
let window = (time gt t2) * (time lt t2 + 5n)
let kick = abs((v(xcmp.cinp) - v(xcmp.cinn)) - (v(inps) - v(inns))) * window
let kickback_mv = 1000 * vecmax(kick)

echo "decision_ns = $&decision_ns"
echo "decision_pos_ns = $&decision_pos_ns"
echo "decision_neg_ns = $&decision_neg_ns"
echo "threshold_mv = $&threshold_mv"
echo "offset_mv = $&offset_mv"
echo "supply_ua = $&supply_ua"
echo "kickback_mv = $&kickback_mv"
echo "fullscale_errors = $&fullscale_errors"
.endc
.end
