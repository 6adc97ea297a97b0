clamp DC leakage and clamping voltage

* LEAKAGE
Vnormal normal 0 3.3
Xnormal normal normal 0 clamp
Vleak leak 0 4.5
Xleak leak leak 0 clamp

* CLAMPING
Iheavy 0 heavy dc 5m
Xheavy heavy heavy 0 clamp

* OVERDRIVE
* The rectifier at 5.0 V input is taken as 2.35 mA into 2 kOhm, which gives
* 4.7 V unclamped.
Ioverdrive 0 overdrive dc 2.35m
Rload overdrive 0 2k
Xoverdrive overdrive overdrive 0 clamp

.control
op
let normal_ua = -i(vnormal)*1e6
let leak_ua = -i(vleak)*1e6
let heavy_v = v(heavy)
let overdrive_v = v(overdrive)
echo "leakage_3v3_ua = $&normal_ua"
echo "leakage_4v5_ua = $&leak_ua"
echo "vout_5ma_v = $&heavy_v"
echo "vout_overdrive_v = $&overdrive_v"
.endc

.end
