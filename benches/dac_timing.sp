DAC gates after a +1 to -1 digit change
.include spice/clockgen.spice

* supply and clock
vsup vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 20.7333n 41.6667n)
rclk clk_s clk 50
xclk clk ph1 ph2 ph1e ph2e lclk vdd 0 clockgen

* sequencer outputs for the residue cycles, through its output impedance
vrun run_s 0 {vdd}
rrun run_s run 2k
vlow low_s 0 0
rlow low_s low 2k

* thresholds, stand-in for the decoupled string
vth thp_s 0 {(vrefp + vrefn) / 2 + (vrefp - vrefn) / 8}
rth thp_s thp 5k
cth thp 0 2p
vtl thn_s 0 {(vrefp + vrefn) / 2 - (vrefp - vrefn) / 8}
rtl thn_s thn 5k
ctl thn 0 2p

* residue +0.4 V until clock 2 amplifies it to -0.4 V (150 mV past each threshold)
vcp resp_s 0 pwl(0 {(vrefp + vrefn) / 2 + 0.2} 95n {(vrefp + vrefn) / 2 + 0.2} 97n {(vrefp + vrefn) / 2 - 0.2})
vcn resn_s 0 pwl(0 {(vrefp + vrefn) / 2 - 0.2} 95n {(vrefp + vrefn) / 2 - 0.2} 97n {(vrefp + vrefn) / 2 + 0.2})
rcp resp_s cinp 1k
rcn resn_s cinn 1k
ccp cinp 0 1p
ccn cinn 0 1p

* comparators at +-Vref/4
xcmph cinp cinn thp thn cmpclk qh qhb vdd 0 comparator
xcmpl cinp cinn thn thp cmpclk ql qlb vdd 0 comparator

* decode, loaded as in the MDAC
xdec ph1 ph2 ph1e ph2e run low low low low low qh qhb ql
+ smp smpcal tops amp c1out c2out dacp dacn dacz chtrk chhold orst
+ cmpres cmpresb cmpvin cmpvinb cmpcal cmpcalb cmpclk vdd 0 decode
cdp dacp 0 10f
cdn dacn 0 10f
cdz dacz 0 10f

.control
tran 0.1n 180n 0 0.5n
let half = {vdd} / 2

* clock 2: phase 1 from 93.3 ns; the new decision lands in its phase 2, and the logic clock's
* falling edge in clock 3's phase 1, from 135 ns, stores it
meas tran ph1e_fall when v(ph1e)=half fall=1 td=100n
meas tran ph1_fall when v(ph1)=half fall=1 td=100n
meas tran ph1_next when v(ph1)=half rise=1 td=120n
meas tran qh_fall when v(qh)=half fall=1 td=100n
meas tran dacp_fall when v(dacp)=half fall=1 td=100n
meas tran dacn_rise when v(dacn)=half rise=1 td=100n
meas tran ph2_rise when v(ph2)=half rise=1 td=110n
meas tran strobe_rise when v(cmpclk)=half rise=1 td=110n
meas tran lclk_fall when v(lclk)=half fall=1 td=120n
meas tran strobe_next when v(cmpclk)=half rise=1 td=150n
meas tran quiet_n max v(dacn) from=ph1e_fall to=ph1_next
meas tran quiet_z max v(dacz) from=ph1e_fall to=ph1_next
let quiet = (quiet_n + quiet_z + abs(quiet_n - quiet_z)) / 2
let margin = (ph1_fall - dacp_fall) * 1e9
let decision = (qh_fall - ph1_fall) * 1e9
let late = (dacn_rise - ph1_next) * 1e9
let strobe = (strobe_rise - ph2_rise) * 1e9
let lead = (lclk_fall - qh_fall) * 1e9
let capture = (lclk_fall - ph1_next) * 1e9
let hold = (strobe_next - lclk_fall) * 1e9
echo "strobe_ns = $&strobe"
echo "decision_lead_ns = $&lead"
echo "lclk_fall_into_ph1_ns = $&capture"
echo "capture_to_next_strobe_ns = $&hold"
echo "dac_quiet_v = $&quiet"
echo "dacp_open_before_ph1_ns = $&margin"
echo "decision_after_ph1_ns = $&decision"
echo "dacn_after_next_ph1_ns = $&late"
.endc
.end
