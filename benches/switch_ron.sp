* Transmission-gate on-resistance
.include spice/mdac.spice

vdd vdd 0 {vdd}

* gate drive through 2 kohm
ven en_s 0 {vdd}
ren en_s en 2k
venb enb_s 0 0
renb enb_s enb 2k

* Hold 1 mV across the gate at every level, so the reading is the small-signal Ron
vin a 0 dc 0.3
efw bm 0 a 0 1
vdel b bm dc 1m
xtg a b en enb vdd 0 mdac_tg

* reference gate, same sweep
efr rm 0 a 0 1
vdr r rm dc 1m
xref a r en enb vdd 0 mdac_tg_ref

.control
set num_threads=1
dc vin 0.3 1.5 0.01
let ron = 1m / abs(i(vdel))
let rref = 1m / abs(i(vdr))
meas dc ron_max_in max ron from=0.4 to=1.4
meas dc ron_low find ron at=0.3
meas dc ron_high find ron at=1.5
meas dc ref_low find rref at=0.4
meas dc ref_high find rref at=1.4
echo "ron_max_ohm = $&ron_max_in"
echo "ron_03_ohm = $&ron_low"
echo "ron_15_ohm = $&ron_high"
echo "ron_ref_04_ohm = $&ref_low"
echo "ron_ref_14_ohm = $&ref_high"
.endc
.end
