Capacitance of mim_1p and resistance of res_200k

* capacitor between a source and an ammeter
vtop top 0 dc 0 ac 1
vbot bot 0 dc 0
xcap top bot 0 mim_1p

* resistor fed with 1 uA
ires 0 p dc 1u
vm m 0 dc 0
xres p m 0 res_200k

.control
* resistance end to end
op
let resistance = (v(p) - v(m)) / 1e-6 / 1e3
echo "resistance = $&resistance"

* capacitance at 100 kHz
ac lin 1 1e5 1e5
let capacitance = mag(i(vbot)) / (2 * pi * 1e5) / 1e-12
echo "capacitance = $&capacitance"
.endc

.end
