Mirror ratio at 1 uA in

vsupply supply 0 {vdd}

* nfet mirror
iin_n supply in_n 1u
xmirror_n in_n out_n 0 mirror_n
eout_n follow_n 0 in_n 0 1
vsense_n follow_n out_n 0

* pfet mirror
iin_p in_p 0 1u
xmirror_p in_p out_p supply mirror_p
eout_p follow_p 0 in_p 0 1
vsense_p out_p follow_p 0

.control
* solve operating point
op

* print ratios
let ratio_n = i(vsense_n) / 1u
let ratio_p = i(vsense_p) / 1u
echo "ratio_n = $&ratio_n"
echo "ratio_p = $&ratio_p"
.endc

.end
