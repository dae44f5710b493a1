* Calibration DAC level ratios under mismatch

* references through the pin resistance
vrp vrps 0 {vrefp}
vrn vrns 0 {vrefn}
rrp vrps vrefp 50
rrn vrns vrefn 50
vddd vddd 0 {vdd}

* selects from the sequencer's output cells, one level at a time
vsp selps 0 0
vsn selns 0 0
vsz selzs 0 0
vsh selhs 0 0
rsp selps selp 100
rsn selns seln 100
rsz selzs selz 100
rsh selhs selh 100

xdut vrefp vrefn selp seln selz selh calp caln thp thn vcm vddd 0 caldac

* comparator threshold gates and C1 on vcm, as in the converter
cthp thp 0 20f
cthn thn 0 20f
cvcm vcm 0 100f

.control
set num_threads=1
let ratio = vector(4)
let ideal = vector(4)
let ideal[0] = 0.25
let ideal[1] = -0.25
let ideal[2] = 0
let ideal[3] = 0.5
let vsupply = 0
op
let vsupply = v(vddd)
destroy

* settle each level at DC and read it against the pins
alter vsp dc = $&vsupply
op
let ratio[0] = (v(calp) - v(caln)) / (v(vrefp) - v(vrefn))
destroy
alter vsp dc = 0
alter vsn dc = $&vsupply
op
let ratio[1] = (v(calp) - v(caln)) / (v(vrefp) - v(vrefn))
destroy
alter vsn dc = 0
alter vsz dc = $&vsupply
op
let ratio[2] = (v(calp) - v(caln)) / (v(vrefp) - v(vrefn))
destroy
alter vsz dc = 0
alter vsh dc = $&vsupply
op
let ratio[3] = (v(calp) - v(caln)) / (v(vrefp) - v(vrefn))
destroy

* errors in percent of each level, the zero level in percent of Vref
let error = 100 * (ratio - ideal) / (abs(ideal) + (ideal eq 0))
let error_pct = vecmax(abs(error))
let error_selp_pct = error[0]
let error_seln_pct = error[1]
let error_selz_pct = error[2]
let error_selh_pct = error[3]
echo "error_pct = $&error_pct"
echo "error_selp_pct = $&error_selp_pct"
echo "error_seln_pct = $&error_seln_pct"
echo "error_selz_pct = $&error_selz_pct"
echo "error_selh_pct = $&error_selh_pct"
.endc
.end
