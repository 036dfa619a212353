Pair offset at 1 uA tail

* common mode and differential input
vcm cm 0 {vcm}
vid diff 0 0
eplus gate1 cm diff 0 0.5
eminus gate2 cm diff 0 -0.5

* nfet pair
xpair_n drain1_n gate1 drain2_n gate2 source_n 0 pair_n
vdrain1_n drain1_n 0 {vdd}
vdrain2_n drain2_n 0 {vdd}
itail_n source_n 0 1u

* pfet pair
vsupply supply 0 {vdd}
xpair_p drain1_p gate1 drain2_p gate2 source_p supply pair_p
vdrain1_p drain1_p 0 0
vdrain2_p drain2_p 0 0
itail_p supply source_p 1u

.control
* sweep differential input
* Sweep 60 mV each way, over 15 sigma of the pfet pair, in 0.1 mV steps, where
* the measure interpolates to within 1e-5 mV. A sample beyond the range finds
* no balance, and the offsets that rest on it then void the run.
dc vid -60m 60m 0.1m

* compare drain currents
let unbalance_n = i(vdrain1_n) - i(vdrain2_n)
let unbalance_p = i(vdrain1_p) - i(vdrain2_p)

* find balance points
meas dc balance_n when unbalance_n=0
meas dc balance_p when unbalance_p=0

* print offsets in mV
let offset_n = balance_n * 1000
let offset_p = balance_p * 1000
echo "offset_n = $&offset_n"
echo "offset_p = $&offset_p"
.endc

.end
