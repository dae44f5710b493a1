* Clock generator timing

.param period=41.667n tedge=100p

* 24 MHz clock through 50 ohm, 100 ps edges
vclk clksource 0 pulse(0 {vdd} 5n {tedge} {tedge} {period/2-tedge} {period})
rclk clksource clk 50
vdd vdd 0 {vdd}
vload vload 0 {vdd}
.include spice/clockgen.spice
xclockgen clk ph1 ph2 ph1e ph2e lclk vdd 0 clockgen

* fifteen kit gate inputs (inv_1: n 0.65 um, p 1 um) and 50 fF of wire
* Gates only, so the load switches no outputs of its own.
.subckt fanout in top
xn 0 in 0 0 sky130_fd_pr__nfet_01v8 w=9.75 l=0.15 ad=2.83 as=2.83 pd=20.08 ps=20.08
xp top in top top sky130_fd_pr__pfet_01v8_hvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
cwire in 0 50f
.ends fanout

* CMFB switches on ph1 and ph2: four NMOS gates and a local inverter
.subckt cmfbload in top mid
x1 mid in mid 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x2 mid in mid 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x3 mid in mid 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x4 mid in mid 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
x5 in 0 0 top top bar sky130_fd_sc_hd__inv_1
.ends cmfbload

vmid mid 0 0.9
xfan1 ph1 vload fanout
xfan2 ph2 vload fanout
xfan3 ph1e vload fanout
xfan4 ph2e vload fanout
xfan5 lclk vload fanout
xcmfb1 ph1 vload mid cmfbload
xcmfb2 ph2 vload mid cmfbload

.control
set num_threads=1
save vdd clk ph1 ph2 ph1e ph2e lclk i(vdd)
echo "running seven clock cycles"
tran 20p 300n
meas tran vfull find v(vdd) at=4n
let vh = vfull / 2

* edges of cycles 3 to 6
let first = 3
let last = 6
let count = last - first + 1
let gap12 = vector(count)
let gap21 = vector(count)
let gap12e = vector(count)
let gap21e = vector(count)
let early1 = vector(count)
let early2 = vector(count)
let lclkgap = vector(count)
let index = 0
let n = first
while n le last
  let tstart = 5n + (n - 1) * 41.667n - 1n
  let tnext = tstart + 41.667n

  * A failed meas keeps the old value, so preset each time to one
  * that makes its figure fail.
  let t2f = 0
  let e2f = 0
  let t1r = 0
  let e1r = 0
  let t1f = 0
  let e1f = 0
  let t2r = 0
  let e2r = 0
  meas tran t2f when v(ph2)=$&vh fall=1 td=$&tstart
  meas tran e2f when v(ph2e)=$&vh fall=1 td=$&tstart
  meas tran t1r when v(ph1)=$&vh rise=1 td=$&tstart
  meas tran e1r when v(ph1e)=$&vh rise=1 td=$&tstart
  meas tran t1f when v(ph1)=$&vh fall=1 td=$&tstart
  meas tran e1f when v(ph1e)=$&vh fall=1 td=$&tstart
  meas tran t2r when v(ph2)=$&vh rise=1 td=$&tstart
  meas tran e2r when v(ph2e)=$&vh rise=1 td=$&tstart
  let lr = e1f
  meas tran lr when v(lclk)=$&vh rise=1 td=$&tstart
  let e2fnext = lr
  let e1rnext = lr
  meas tran e2fnext when v(ph2e)=$&vh fall=1 td=$&tnext
  meas tran e1rnext when v(ph1e)=$&vh rise=1 td=$&tnext
  let gap21[index] = t1r - t2f
  let gap12[index] = t2r - t1f
  let gap21e[index] = e1r - e2f
  let gap12e[index] = e2r - e1f
  let early1[index] = t1f - e1f
  let early2[index] = t2f - e2f
  let da = abs(lr - e1f)
  let db = abs(lr - e2r)
  let dc = abs(lr - e2fnext)
  let dd = abs(lr - e1rnext)
  let dab = (da + db - abs(da - db)) / 2
  let dcd = (dc + dd - abs(dc - dd)) / 2
  let lclkgap[index] = (dab + dcd - abs(dab - dcd)) / 2
  let index = index + 1
  let n = n + 1
end

* smallest and largest over all cycles and pairs
let low = vecmin(gap12)
let other = vecmin(gap21)
let low = (low + other - abs(low - other)) / 2
let other = vecmin(gap12e)
let low = (low + other - abs(low - other)) / 2
let other = vecmin(gap21e)
let low = (low + other - abs(low - other)) / 2
* the non-overlap bound is on the main phases; the early pair's gap adds the lead
let high = vecmax(gap12)
let other = vecmax(gap21)
let high = (high + other + abs(high - other)) / 2
let earlyhigh = vecmax(gap12e)
let other = vecmax(gap21e)
let earlyhigh = (earlyhigh + other + abs(earlyhigh - other)) / 2
let early_gap_max_ns = 1e9 * earlyhigh
let earlylow = vecmin(early1)
let other = vecmin(early2)
let earlylow = (earlylow + other - abs(earlylow - other)) / 2
let nonoverlap_min_ns = 1e9 * low
let nonoverlap_max_ns = 1e9 * high
let early_ns = 1e9 * earlylow
let lclk_gap_min_ns = 1e9 * vecmin(lclkgap)
meas tran iaverage avg i(vdd) from={5n + 2 * 41.667n} to={5n + 6 * 41.667n}
let supply_ua = -1e6 * iaverage
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "early_ns = $&early_ns"
echo "early_gap_max_ns = $&early_gap_max_ns"
echo "lclk_gap_min_ns = $&lclk_gap_min_ns"
echo "supply_ua = $&supply_ua"
.endc
.end
